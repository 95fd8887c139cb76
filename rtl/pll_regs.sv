// Register block on the ref-domain bus
module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] bus_addr,
    // bus_wdata[7:5] is unused by every register
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] bus_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       bus_we,
    input  logic       bus_re,
    output logic [7:0] bus_rdata,

    input  logic       lock,
    input  logic       lost,
    input  logic       cal_busy,
    input  logic       cal_fail,
    input  logic       edge_band,
    input  logic [2:0] state,
    input  logic [3:0] band_in_use,
    input  logic [3:0] icp_in_use,
    input  logic       loop_open,

    output logic       start,
    output logic       auto_recal,
    output logic       band_override,
    output logic       icp_override,
    output logic       vmode,
    output logic [2:0] div_value,
    output logic [3:0] band_value,
    output logic [3:0] icp_value
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] DIV    = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] BAND   = 3'd3;
    localparam logic [2:0] ICP    = 3'd4;

    logic [7:0] read_value;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start         <= 1'b0;
            auto_recal    <= 1'b0;
            band_override <= 1'b0;
            icp_override  <= 1'b0;
            vmode         <= 1'b0;
            div_value     <= '0;
            band_value    <= '0;
            icp_value     <= '0;
        end else begin
            start <= bus_we && bus_addr == CTRL && bus_wdata[0];
            if (bus_we) begin
                case (bus_addr)
                    CTRL: begin
                        auto_recal    <= bus_wdata[1];
                        band_override <= bus_wdata[2];
                        icp_override  <= bus_wdata[3];
                        // the feed changes only while the pump is off
                        if (loop_open) vmode <= bus_wdata[4];
                    end
                    DIV:     div_value  <= bus_wdata[2:0];
                    BAND:    band_value <= bus_wdata[3:0];
                    ICP:     icp_value  <= bus_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (bus_addr)
            CTRL:    read_value = {3'd0, vmode, icp_override, band_override, auto_recal, 1'b0};
            DIV:     read_value = {5'd0, div_value};
            STATUS:  read_value = {state, edge_band, cal_fail, cal_busy, lost, lock};
            BAND:    read_value = {4'd0, band_in_use};
            ICP:     read_value = {4'd0, icp_in_use};
            default: read_value = 8'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      bus_rdata <= '0;
        else if (bus_re) bus_rdata <= read_value;
    end

endmodule
