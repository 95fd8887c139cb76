// Start-up sequencer and band search.
// After start it holds the bias fast and vctrl preset for 64 cycles, then searches the band from
// the MSB: each step waits 8 cycles and counts fb over 32, and clears the trial bit when the
// count is above 32. Two more counts compare the result with the band above and keep the one
// nearer 32. It then closes the loop and waits for lock, raising cal_fail after 500 cycles
// without lock, or when lock is lost in a band at the end of the range. In a band at the end of
// the range lock is reported only after the detector has held it for 2048 cycles.
module pll_sequencer #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             auto_recal,
    input  logic             band_override,
    input  logic [WIDTH-1:0] fb_count,
    input  logic             locked,
    output logic [2:0]       state,
    output logic [3:0]       band,
    output logic             en_bias,
    output logic             bias_fast,
    output logic             en_ring,
    output logic             en_cp,
    output logic             preset,
    output logic             lock,
    output logic             lost,
    output logic             edge_band,
    output logic             cal_fail,
    output logic             cal_busy,
    output logic             lock_run
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] COMPARE = 3'd3;
    localparam logic [2:0] ACQUIRE = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] FAIL    = 3'd6;
    localparam logic [2:0] CONFIRM = 3'd7;

    localparam int BIAS_CYCLES   = 64;
    localparam int SETTLE_CYCLES = 8;
    localparam int COUNT_CYCLES  = 32;
    localparam int LOCK_LIMIT    = 500;
    localparam int TARGET        = 32;
    // longer than one slip period of a loop saturated 0.05% off, so the window count sees the slip
    localparam int HOLD_CYCLES   = 2048;

    logic [8:0]       timer;
    logic [10:0]      hold;
    logic [1:0]       bit_index;
    logic             upper;
    logic [WIDTH-1:0] mark;
    logic [WIDTH-1:0] lower_count;
    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] lower_distance;
    logic [WIDTH-1:0] upper_distance;
    logic             count_done;
    logic             fast;
    logic [3:0]       kept;

    // count of the step that ends now
    assign edges      = fb_count - mark;
    assign count_done = timer == 9'(SETTLE_CYCLES + COUNT_CYCLES - 1);
    assign fast       = edges > WIDTH'(TARGET);
    assign kept       = fast ? band & ~(4'd1 << bit_index) : band;

    assign lower_distance = lower_count > WIDTH'(TARGET) ? lower_count - WIDTH'(TARGET)
                                                         : WIDTH'(TARGET) - lower_count;
    assign upper_distance = edges > WIDTH'(TARGET) ? edges - WIDTH'(TARGET)
                                                   : WIDTH'(TARGET) - edges;

    // state and search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            hold        <= '0;
            band        <= '0;
            bit_index   <= '0;
            upper       <= 1'b0;
            mark        <= '0;
            lower_count <= '0;
            lost        <= 1'b0;
            edge_band   <= 1'b0;
            cal_fail    <= 1'b0;
        end else if (start) begin
            state     <= BIAS;
            timer     <= '0;
            lost      <= 1'b0;
            edge_band <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (timer == 9'(SETTLE_CYCLES - 1)) mark <= fb_count;

            case (state)
                BIAS: begin
                    if (timer == 9'(BIAS_CYCLES - 1)) begin
                        timer <= '0;
                        if (band_override) begin
                            state <= ACQUIRE;
                        end else begin
                            state     <= SEARCH;
                            band      <= 4'b1000;
                            bit_index <= 2'd3;
                        end
                    end
                end

                SEARCH: begin
                    if (count_done) begin
                        timer <= '0;
                        if (bit_index == 2'd0) begin
                            state <= COMPARE;
                            band  <= kept;
                            upper <= 1'b0;
                        end else begin
                            band      <= kept | (4'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                        end
                    end
                end

                // count the result, then the band above, and keep the nearer to 32
                COMPARE: begin
                    if (count_done) begin
                        timer <= '0;
                        if (!upper) begin
                            lower_count <= edges;
                            if (band == 4'd15) begin
                                state     <= ACQUIRE;
                                edge_band <= edges < WIDTH'(TARGET);
                            end else begin
                                band  <= band + 1'b1;
                                upper <= 1'b1;
                            end
                        end else begin
                            state <= ACQUIRE;
                            if (upper_distance < lower_distance) begin
                                edge_band <= band == 4'd15 && edges < WIDTH'(TARGET);
                            end else begin
                                band      <= band - 1'b1;
                                edge_band <= band == 4'd1 && lower_count > WIDTH'(TARGET);
                            end
                        end
                    end
                end

                ACQUIRE: begin
                    hold <= '0;
                    if (locked) begin
                        state <= edge_band ? CONFIRM : LOCKED;
                    end else if (timer == 9'(LOCK_LIMIT - 1)) begin
                        state    <= FAIL;
                        cal_fail <= 1'b1;
                    end
                end

                // A loop saturated by a few hundredths of a percent passes four windows after each
                // slip, so in an end band the detector must hold lock for a whole slip period first.
                CONFIRM: begin
                    timer <= '0;
                    hold  <= hold + 1'b1;
                    if (!locked) begin
                        state    <= FAIL;
                        cal_fail <= 1'b1;
                    end else if (hold == 11'(HOLD_CYCLES - 1)) begin
                        state <= LOCKED;
                    end
                end

                // A loss in a band at the end of the range fails at once, because a loop
                // saturated by a few hundredths of a percent relocks and slips for ever.
                LOCKED: begin
                    timer <= '0;
                    if (!locked) begin
                        lost <= 1'b1;
                        if (edge_band) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end else if (auto_recal) begin
                            state <= BIAS;
                        end else begin
                            state <= ACQUIRE;
                        end
                    end
                end

                default: timer <= '0;
            endcase
        end
    end

    // registered outputs, decoded from the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_bias   <= 1'b0;
            bias_fast <= 1'b0;
            en_ring   <= 1'b0;
            en_cp     <= 1'b0;
            preset    <= 1'b0;
            lock      <= 1'b0;
            cal_busy  <= 1'b0;
            lock_run  <= 1'b0;
        end else begin
            en_bias   <= state != IDLE;
            en_ring   <= state != IDLE;
            bias_fast <= state == BIAS || state == SEARCH || state == COMPARE;
            preset    <= state == BIAS || state == SEARCH || state == COMPARE;
            cal_busy  <= state == BIAS || state == SEARCH || state == COMPARE;
            en_cp     <= state == ACQUIRE || state == CONFIRM || state == LOCKED || state == FAIL;
            lock_run  <= state == ACQUIRE || state == CONFIRM || state == LOCKED;
            lock      <= state == LOCKED && locked;
        end
    end

endmodule
