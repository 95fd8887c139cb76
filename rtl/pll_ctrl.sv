// PLL control logic, clocked by ref.
// The sequencer starts the bias and preset, searches the band by counting fb, sets the pump
// code from the table and closes the loop. The lock detector then watches 16-cycle windows of
// fb edges and the phase test, and the register block gives the bus access to all of it.
// In vmode the ring's band inputs sit at 15 and the chosen band goes to the regulator on band_reg.
module pll_ctrl (
    // ref is a keyword in SystemVerilog, so the port name is escaped
    input  logic       \ref ,
    input  logic       fb,
    input  logic       up,
    input  logic       dn,
    input  logic       ref_late,
    input  logic       fb_late,
    input  logic       rst_n,
    input  logic [2:0] bus_addr,
    input  logic [7:0] bus_wdata,
    input  logic       bus_we,
    input  logic       bus_re,
    output logic [7:0] bus_rdata,
    output logic       en_bias,
    output logic       bias_fast,
    output logic       en_ring,
    output logic       en_cp,
    output logic       preset,
    output logic [3:0] band,
    output logic [3:0] band_reg,
    output logic       vmode,
    output logic [3:0] icp,
    output logic [2:0] n,
    output logic       lock,
    output logic       cal_fail
);

    localparam int WIDTH = 8;

    logic             rst_sync_n;
    logic [WIDTH-1:0] fb_count;
    logic             phase_error;
    logic             locked;
    logic             lock_run;
    logic             start;
    logic             auto_recal;
    logic             band_override;
    logic             icp_override;
    logic             vmode_value;
    logic [2:0]       div_value;
    logic [3:0]       band_value;
    logic [3:0]       icp_value;
    logic [2:0]       state;
    logic [3:0]       search_band;
    logic             lost;
    logic             edge_band;
    logic             cal_busy;
    logic [3:0]       table_icp;
    logic [3:0]       band_select;

    pll_reset_sync reset_sync (
        .clk      (\ref ),
        .rst_n_in (rst_n),
        .rst_n_out(rst_sync_n)
    );

    pll_fb_counter #(.WIDTH(WIDTH)) fb_counter (
        .fb     (fb),
        .ref_clk(\ref ),
        .rst_n  (rst_sync_n),
        .count  (fb_count)
    );

    pll_phase_check phase_check (
        .ref_clk (\ref ),
        .rst_n   (rst_sync_n),
        .up      (up),
        .dn      (dn),
        .ref_late(ref_late),
        .fb_late (fb_late),
        .error   (phase_error)
    );

    pll_lock_detect #(.WIDTH(WIDTH)) lock_detect (
        .clk        (\ref ),
        .rst_n      (rst_sync_n),
        .run        (lock_run),
        .phase_error(phase_error),
        .fb_count   (fb_count),
        .locked     (locked)
    );

    pll_sequencer #(.WIDTH(WIDTH)) sequencer (
        .clk          (\ref ),
        .rst_n        (rst_sync_n),
        .start        (start),
        .auto_recal   (auto_recal),
        .band_override(band_override),
        .fb_count     (fb_count),
        .locked       (locked),
        .state        (state),
        .band         (search_band),
        .en_bias      (en_bias),
        .bias_fast    (bias_fast),
        .en_ring      (en_ring),
        .en_cp        (en_cp),
        .preset       (preset),
        .lock         (lock),
        .lost         (lost),
        .edge_band    (edge_band),
        .cal_fail     (cal_fail),
        .cal_busy     (cal_busy),
        .lock_run     (lock_run)
    );

    pll_regs regs (
        .clk          (\ref ),
        .rst_n        (rst_sync_n),
        .bus_addr     (bus_addr),
        .bus_wdata    (bus_wdata),
        .bus_we       (bus_we),
        .bus_re       (bus_re),
        .bus_rdata    (bus_rdata),
        .lock         (lock),
        .lost         (lost),
        .cal_busy     (cal_busy),
        .cal_fail     (cal_fail),
        .edge_band    (edge_band),
        .state        (state),
        .band_in_use  (band_reg),
        .icp_in_use   (icp),
        .loop_open    (!en_cp),
        .start        (start),
        .auto_recal   (auto_recal),
        .band_override(band_override),
        .icp_override (icp_override),
        .vmode        (vmode_value),
        .div_value    (div_value),
        .band_value   (band_value),
        .icp_value    (icp_value)
    );

    // The table reads the band before its register, so band and icp change in the same cycle
    assign band_select = band_override ? band_value : search_band;

    pll_icp_table icp_table (
        .mode(vmode_value),
        .band(band_select),
        .n   (n),
        .icp (table_icp)
    );

    // analog codes
    // N follows DIV only at start, so a search that auto_recal starts keeps the N it locked at.
    always_ff @(posedge \ref  or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            band     <= '0;
            band_reg <= '0;
            vmode    <= 1'b0;
            icp      <= '0;
            n        <= '0;
        end else begin
            band     <= vmode_value ? 4'd15 : band_select;
            band_reg <= band_select;
            vmode    <= vmode_value;
            icp      <= icp_override ? icp_value : table_icp;
            if (start) n <= div_value;
        end
    end

endmodule
