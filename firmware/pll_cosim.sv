// d_cosim top: the logic and the bus master behind one input and one output
// vector, because vlnggen-style builds reorder separate ports.
module pll_cosim (
    input  logic [9:0]  pins_in,
    output logic [26:0] pins_out
);
    // ref is an SV keyword, so the logic's port is the escaped \ref
    logic       ref_clk, fb, up, dn, ref_late, fb_late;
    // req[3] asks the bring-up code for vmode, req[2:0] is N - 8
    logic [3:0] req;
    assign {ref_clk, fb, up, dn, ref_late, fb_late, req} = pins_in;

    logic       rst_n, bus_we, bus_re;
    logic [2:0] bus_addr;
    logic [7:0] bus_wdata, bus_rdata;
    logic       en_bias, bias_fast, en_ring, en_cp, preset;
    logic [3:0] band, band_reg, icp;
    logic       vmode;
    logic [2:0] n;
    logic       lock, cal_fail;
    logic       fw_done, fw_fail, lock_seen;

    pll_ctrl logic_block (
        .\ref (ref_clk), .fb, .up, .dn, .ref_late, .fb_late, .rst_n,
        .bus_addr, .bus_wdata, .bus_we, .bus_re, .bus_rdata,
        .en_bias, .bias_fast, .en_ring, .en_cp, .preset,
        .band, .band_reg, .vmode, .icp, .n, .lock, .cal_fail
    );

    bus_master master (
        .ref_clk, .req, .bus_rdata, .rst_n,
        .bus_addr, .bus_wdata, .bus_we, .bus_re,
        .fw_done, .fw_fail, .lock_seen
    );

    assign pins_out = {en_bias, bias_fast, en_ring, en_cp, preset, band, icp, n,
                       lock, cal_fail, rst_n, fw_done, fw_fail, lock_seen, vmode, band_reg};
endmodule
