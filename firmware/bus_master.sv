// Register-bus master that runs the bring-up code as a coroutine, one step
// per rising edge of the reference, so every bus access lines up with a ref cycle.
// It drives the logic's reset as the code asks and flags when the code has
// read lock, returned, and returned a failure.
module bus_master #(
    parameter bit AUTO_RECAL = 1'b1
) (
    input  logic       ref_clk,
    input  logic [3:0] req,
    input  logic [7:0] bus_rdata,
    output logic       rst_n,
    output logic [2:0] bus_addr,
    output logic [7:0] bus_wdata,
    output logic       bus_we,
    output logic       bus_re,
    output logic       fw_done,
    output logic       fw_fail,
    output logic       lock_seen
);
    import "DPI-C" function void fw_init();
    import "DPI-C" function void fw_step(
        input int req, input int auto_recal, input int rdata,
        output int rst_n, output int addr, output int wdata,
        output int we, output int re, output int done, output int fail,
        output int lock_seen);

    int step_rst_n, step_addr, step_wdata, step_we, step_re, step_done, step_fail, step_lock_seen;

    initial begin
        fw_init();
        rst_n = 1'b0;
        bus_addr = '0;
        bus_wdata = '0;
        bus_we = 1'b0;
        bus_re = 1'b0;
        fw_done = 1'b0;
        fw_fail = 1'b0;
        lock_seen = 1'b0;
    end

    always_ff @(posedge ref_clk) begin
        fw_step({28'd0, req}, {31'd0, AUTO_RECAL}, {24'd0, bus_rdata},
                step_rst_n, step_addr, step_wdata, step_we, step_re, step_done, step_fail,
                step_lock_seen);
        rst_n <= step_rst_n[0];
        bus_addr <= step_addr[2:0];
        bus_wdata <= step_wdata[7:0];
        bus_we <= step_we[0];
        bus_re <= step_re[0];
        fw_done <= step_done[0];
        fw_fail <= step_fail[0];
        lock_seen <= step_lock_seen[0];
    end
endmodule
