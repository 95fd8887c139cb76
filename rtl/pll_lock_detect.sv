// Lock detector over 16-cycle windows of fb edges.
// While run is high, every window of 16 ref cycles must hold exactly 16 fb edges and the phase
// test must stay clean. Four such windows in a row assert locked. Any bad window or phase error
// restarts the windows and drops locked at once.
module pll_lock_detect #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic             phase_error,
    input  logic [WIDTH-1:0] fb_count,
    output logic             locked
);

    localparam int WINDOW = 16;

    logic [3:0]       cycle;
    logic [WIDTH-1:0] mark;
    logic [1:0]       good;
    logic [WIDTH-1:0] edges;
    logic             window_end;

    assign edges      = fb_count - mark;
    assign window_end = cycle == 4'(WINDOW - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= '0;
            mark   <= '0;
            good   <= '0;
            locked <= 1'b0;
        end else if (!run || phase_error || (window_end && edges != WIDTH'(WINDOW))) begin
            cycle  <= '0;
            mark   <= fb_count;
            good   <= '0;
            locked <= 1'b0;
        end else if (window_end) begin
            cycle <= '0;
            mark  <= fb_count;
            if (good == 2'd3) locked <= 1'b1;
            else              good   <= good + 1'b1;
        end else begin
            cycle <= cycle + 1'b1;
        end
    end

endmodule
