`timescale 1ns / 1fs
// Self-checking testbench of pll_ctrl closed around the behavioural loop model.
// Every check prints one line, and the run ends with the three figures that benches/logic.py reads.
module pll_ctrl_tb;

    localparam real REF_HALF_NS = 10.0;
    localparam real F_REF = 50e6;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] DIV = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] BAND = 3'd3;
    localparam logic [2:0] ICP = 3'd4;

    localparam logic [7:0] START = 8'h01;
    localparam logic [7:0] AUTO_RECAL = 8'h02;
    localparam logic [7:0] BAND_OVERRIDE = 8'h04;
    localparam logic [7:0] ICP_OVERRIDE = 8'h08;
    localparam logic [7:0] VMODE = 8'h10;

    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] COMPARE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] CONFIRM = 3'd7;

    // start, bias wait, six counts, then the 500-cycle lock limit
    localparam int OUTCOME_CYCLES = 2 + 64 + 6 * 40 + 520;
    // a lock in band 0 or 15 with edge set is reported only after the detector has held it this long
    localparam int HOLD_CYCLES = 2048;
    localparam int EDGE_OUTCOME_CYCLES = OUTCOME_CYCLES + HOLD_CYCLES + 4;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic [2:0] bus_addr;
    logic [7:0] bus_wdata;
    logic       bus_we;
    logic       bus_re;
    logic [7:0] bus_rdata;
    logic       en_bias, bias_fast, en_ring, en_cp, preset;
    logic [3:0] band, band_reg, icp;
    logic [3:0] model_band;
    logic [2:0] n;
    logic       vmode;
    logic       lock, cal_fail;
    logic       fb, up, dn, ref_late, fb_late;

    pll_ctrl dut (
        .\ref     (ref_clk),
        .fb       (fb),
        .up       (up),
        .dn       (dn),
        .ref_late (ref_late),
        .fb_late  (fb_late),
        .rst_n    (rst_n),
        .bus_addr (bus_addr),
        .bus_wdata(bus_wdata),
        .bus_we   (bus_we),
        .bus_re   (bus_re),
        .bus_rdata(bus_rdata),
        .en_bias  (en_bias),
        .bias_fast(bias_fast),
        .en_ring  (en_ring),
        .en_cp    (en_cp),
        .preset   (preset),
        .band     (band),
        .band_reg (band_reg),
        .vmode    (vmode),
        .icp      (icp),
        .n        (n),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    pll_loop_model model (
        .ref_clk (ref_clk),
        .en_bias (en_bias),
        .en_ring (en_ring),
        .en_cp   (en_cp),
        .preset  (preset),
        .band    (model_band),
        .icp     (icp),
        .n       (n),
        .fb      (fb),
        .up      (up),
        .dn      (dn),
        .ref_late(ref_late),
        .fb_late (fb_late)
    );

    // No vmode oscillator is fitted yet. In vmode the regulator's band inputs set VRING's centre, so
    // the model follows band_reg there with the current-mode table as a stand-in.
    assign model_band = vmode === 1'b1 ? band_reg : band;

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // results
    int    failures = 0;
    int    checks = 0;
    int    reset_unknowns = 0;
    int    exhaust_flagged = 0;
    string case_name = "none";

    // monitors
    int         searches = 0;
    int         lock_drops = 0;
    int         lock_rises = 0;
    int         closed_cycles = 0;
    int         closed_at_fail = -1;
    int         closed_at_lock = -1;
    int         detector_rises = 0;
    logic       last_detector = 1'b0;
    logic [2:0] last_state = 3'd0;
    logic       last_lock = 1'b0;

    always @(posedge ref_clk) begin
        if (dut.state == SEARCH && last_state != SEARCH) searches++;
        if (last_lock === 1'b1 && lock === 1'b0) lock_drops++;
        if (last_lock === 1'b0 && lock === 1'b1) lock_rises++;
        closed_cycles = en_cp === 1'b1 ? closed_cycles + 1 : 0;
        if (cal_fail === 1'b1 && closed_at_fail < 0) closed_at_fail = closed_cycles;
        if (lock === 1'b1 && closed_at_lock < 0) closed_at_lock = closed_cycles;
        if (last_detector === 1'b0 && dut.locked === 1'b1) detector_rises++;
        last_state <= dut.state;
        last_lock <= lock;
        last_detector <= dut.locked;
    end

    logic [7:0] saved [0:4];

    wire [30:0] outputs = {bus_rdata, en_bias, bias_fast, en_ring, en_cp, preset, band, band_reg, vmode, icp, n, lock,
                           cal_fail};

    // helpers
    task automatic check(input string what, input bit ok, input string detail);
        checks++;
        if (ok) begin
            $display("check %s/%s: pass", case_name, what);
        end else begin
            failures++;
            $display("check %s/%s: fail (%s)", case_name, what, detail);
        end
    endtask

    function automatic int unknown_bits();
        int count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic reset_check(input string when);
        int unknown;
        unknown = unknown_bits();
        reset_unknowns += unknown;
        check({"reset_known_", when}, unknown == 0, $sformatf("%0d output bits X or Z", unknown));
        check({"reset_zero_", when}, outputs === '0, $sformatf("outputs %b", outputs));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        bus_addr = addr;
        bus_wdata = data;
        bus_we = 1'b1;
        @(negedge ref_clk);
        bus_we = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
        @(negedge ref_clk);
        bus_addr = addr;
        bus_re = 1'b1;
        @(negedge ref_clk);
        bus_re = 1'b0;
        data = bus_rdata;
    endtask

    // reset the logic, discharge the model and set N
    task automatic begin_case(input string name, input int n_total, input real scale);
        case_name = name;
        @(negedge ref_clk);
        rst_n = 1'b0;
        model.restart();
        cycles(3);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(3);
        model.scale = scale;
        write_reg(DIV, 8'(n_total - 8));
        searches = 0;
        lock_drops = 0;
        lock_rises = 0;
        detector_rises = 0;
        closed_at_fail = -1;
        closed_at_lock = -1;
    endtask

    task automatic wait_outcome(input int limit, output int taken);
        taken = 0;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && taken < limit) begin
            @(posedge ref_clk);
            taken++;
        end
    endtask

    // fb count of band b over 32 cycles at vmid
    function automatic real count_at_vmid(input int b, input int n_total);
        return 32.0 * model.scale * model.band_freq(b, model.vmid) / (n_total * F_REF);
    endfunction

    function automatic real distance(input real count);
        return count > 32.0 ? count - 32.0 : 32.0 - count;
    endfunction

    // the chosen band must be within one count of the best band at vmid
    task automatic check_chosen(input int chosen, input int n_total);
        real best = 1e9;
        for (int b = 0; b < 16; b++)
            if (distance(count_at_vmid(b, n_total)) < best) best = distance(count_at_vmid(b, n_total));
        check("band_nearest", distance(count_at_vmid(chosen, n_total)) <= best + 1.0,
              $sformatf("band %0d counts %.2f, best is %.2f from 32", chosen, count_at_vmid(chosen, n_total), best));
    endtask

    task automatic check_band(input int n_total);
        check_chosen(band, n_total);
    endtask

    task automatic check_status(input string what, input logic [7:0] mask, input logic [7:0] expected);
        logic [7:0] status;
        read_reg(STATUS, status);
        check(what, (status & mask) === expected, $sformatf("STATUS %b, expected %b under mask %b", status, expected, mask));
    endtask

    // a normal lock at N, then the lock held for hold cycles
    task automatic lock_case(input string name, input int n_total, input real scale, input int hold);
        int taken;
        begin_case(name, n_total, scale);
        write_reg(CTRL, START);
        wait_outcome(EDGE_OUTCOME_CYCLES, taken);
        $display("# %s: band %0d, icp %0d, edge %b, lock after %0d cycles, %0d after closing", name, band, icp,
                 dut.edge_band, taken, closed_at_lock);
        check("lock", lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b after %0d cycles", lock, cal_fail, taken));
        if (dut.edge_band === 1'b1) begin
            check("lock_time", taken <= OUTCOME_CYCLES + HOLD_CYCLES, $sformatf("%0d cycles", taken));
            check("lock_held_off", closed_at_lock >= HOLD_CYCLES + 64,
                  $sformatf("lock %0d cycles after closing", closed_at_lock));
        end else begin
            check("lock_time", taken <= 2 + 64 + 240 + 500, $sformatf("%0d cycles", taken));
        end
        check("current_mode", vmode === 1'b0 && band_reg === band, $sformatf("vmode %b, band %0d, band_reg %0d",
              vmode, band, band_reg));
        check_band(n_total);
        check("searched_once", searches == 1, $sformatf("%0d searches", searches));
        cycles(hold);
        check("lock_held", lock === 1'b1 && lock_drops == 0, $sformatf("lock %b, %0d drops", lock, lock_drops));
        check_status("status_locked", 8'hEF, {LOCKED, 5'b00001});
    endtask

    // a case that must end in cal_fail with the search at one end of the range
    task automatic fail_case(input string name, input int n_total, input real scale, input logic [7:0] control,
                             input int run, input int expected_band, input bit never_lock, input int fail_limit);
        int fail_cycles;
        begin_case(name, n_total, scale);
        write_reg(CTRL, control);
        fail_cycles = 0;
        while (cal_fail !== 1'b1 && fail_cycles < run) begin
            @(posedge ref_clk);
            fail_cycles++;
        end
        cycles(run - fail_cycles);
        $display("# %s: band %0d, lost %b, lock asserted %0d times, detector locked %0d times, cal_fail %0d cycles after start, %0d after closing",
                 name, band, dut.lost, lock_rises, detector_rises, fail_cycles, closed_at_fail);
        check("cal_fail", cal_fail === 1'b1, $sformatf("cal_fail %b", cal_fail));
        check("no_lock_at_end", lock === 1'b0, $sformatf("lock %b", lock));
        check("band", band == 4'(expected_band), $sformatf("band %0d", band));
        check("searched_once", searches == 1, $sformatf("%0d searches", searches));
        check("cal_fail_in_time", closed_at_fail >= 0 && closed_at_fail <= fail_limit,
              $sformatf("cal_fail %0d cycles after the loop closed", closed_at_fail));
        if (never_lock) check("never_locked", lock_rises == 0, $sformatf("lock asserted %0d times", lock_rises));
        check_status("status_edge_fail", 8'h19, 8'h18);
    endtask

    // fb at a fixed offset from ref, through the same sequence
    task automatic offset_case(input string name, input real offset_ns, input real jitter_ns, input bit expect_lock,
                               input int windows);
        int taken;
        begin_case(name, 12, 1.0);
        model.ideal = 1;
        model.ideal_offset_ns = offset_ns;
        model.ideal_jitter_ns = jitter_ns;
        write_reg(CTRL, START);
        wait_outcome(OUTCOME_CYCLES, taken);
        if (expect_lock) begin
            check("lock", lock === 1'b1, $sformatf("lock %b cal_fail %b after %0d cycles", lock, cal_fail, taken));
            lock_drops = 0;
            cycles(16 * windows);
            check("lock_held", lock === 1'b1 && lock_drops == 0, $sformatf("lock %b, %0d drops", lock, lock_drops));
            check("lost_clear", dut.lost === 1'b0, "lost set");
        end else begin
            check("no_lock", lock === 1'b0 && cal_fail === 1'b1, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        end
    endtask

    // phase step on a locked loop
    task automatic loss_case(input string name, input bit recal);
        int taken;
        int band_before;
        begin_case(name, 12, 1.0);
        write_reg(CTRL, recal ? (START | AUTO_RECAL) : START);
        wait_outcome(OUTCOME_CYCLES, taken);
        check("lock", lock === 1'b1, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        cycles(100);
        band_before = band;
        model.kick(3.0);
        cycles(20);
        check("lock_dropped", lock === 1'b0, $sformatf("lock %b", lock));
        check_status("lost_set", 8'h03, 8'h02);
        wait_outcome(OUTCOME_CYCLES, taken);
        check("relock", lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        check("searches", searches == (recal ? 2 : 1), $sformatf("%0d searches", searches));
        check("band_kept", band == 4'(band_before), $sformatf("band %0d, was %0d", band, band_before));
        check_status("lost_sticky", 8'h0B, 8'h03);
    endtask

    // scale that puts N * f_ref at point, a frequency of the unscaled table
    function automatic real scale_for(input int n_total, input real point);
        return n_total * F_REF / point;
    endfunction

    initial begin
        string table_path;
        int taken;
        bit loaded;
        real f0_low, f0_mid, f1_mid, f15_mid, f15_high;
        logic [7:0] value;
        logic [30:0] outputs_before;
        logic [2:0] address;
        int chosen;

        // reset from time zero with the bus undriven
        rst_n = 1'b0;
        bus_addr = 'x;
        bus_wdata = 'x;
        bus_we = 1'bx;
        bus_re = 1'bx;
        case_name = "power_on";
        #1;
        reset_check("at_once");
        #29;
        bus_addr = '0;
        bus_wdata = '0;
        bus_we = 1'b0;
        bus_re = 1'b0;
        #60;
        reset_check("held");

        if (!$value$plusargs("table=%s", table_path)) begin
            $display("error: no +table=PATH");
            $finish;
        end
        model.load(table_path, loaded);
        if (!loaded) $finish;

        f0_low = model.band_freq(0, model.vctrl_low);
        f0_mid = model.band_freq(0, model.vmid);
        f1_mid = model.band_freq(1, model.vmid);
        f15_mid = model.band_freq(15, model.vmid);
        f15_high = model.band_freq(15, model.vctrl_high);

        // normal lock at both ends of N
        lock_case("lock_n8", 8, 1.0, 300);
        check("edge_clear", dut.edge_band === 1'b0, "edge set");
        lock_case("lock_n15", 15, 1.0, 300);
        check("edge_clear", dut.edge_band === 1'b0, "edge set");

        // target below band 0 at vmid, still inside its reach
        lock_case("below_band0", 8, scale_for(8, $sqrt(f0_low * f0_mid)), 300);
        check("band0", band == 4'd0, $sformatf("band %0d", band));
        check("edge_set", dut.edge_band === 1'b1, "edge clear");

        // target between bands 0 and 1 at vmid
        lock_case("between_band0_band1", 8, scale_for(8, $sqrt(f0_mid * f1_mid)), 300);
        check("band0_or_1", band <= 4'd1, $sformatf("band %0d", band));
        check("edge_clear", dut.edge_band === 1'b0, "edge set");

        // target between band 15 at vmid and at the top of vctrl
        lock_case("band15_above_vmid", 15, scale_for(15, $sqrt(f15_mid * f15_high)), 600);
        check("band15", band == 4'd15, $sformatf("band %0d", band));
        check("edge_set", dut.edge_band === 1'b1, "edge clear");

        // target above band 15's reach
        fail_case("above_reach", 15, scale_for(15, f15_high / 0.9), START, OUTCOME_CYCLES, 15, 1, 502);
        exhaust_flagged = cal_fail === 1'b1;

        // a ring that never starts counts nothing and ends like a target out of reach
        fail_case("no_fb", 12, 0.0, START, OUTCOME_CYCLES, 15, 1, 502);

        // band 15 saturated just short of the target, with auto_recal
        fail_case("saturated_0p5pct", 15, scale_for(15, f15_high / 0.995), START | AUTO_RECAL, 2500, 15, 1, 502);
        // The detector may pass four windows before the phase test sees the drift of 10 ps a cycle,
        // so cal_fail may come up to 200 cycles after the lock limit, but lock must never assert.
        fail_case("saturated_0p05pct", 15, scale_for(15, f15_high / 0.9995), START | AUTO_RECAL, 3000, 15, 1, 700);
        check("detector_passed", detector_rises > 0, "the detector never passed four windows, so the hold was not exercised");

        // fb a few picoseconds from ref, both orders, over 200 windows, with 5 ps of jitter so
        // that edges fall on both sides of ref's
        offset_case("fb_3ps_late", 0.003, 0.005, 1, 200);
        offset_case("fb_3ps_early", -0.003, 0.005, 1, 200);

        // fb 2 ns off at the right frequency must never lock
        offset_case("fb_2ns_late", 2.0, 0.0, 0, 0);
        offset_case("fb_2ns_early", -2.0, 0.0, 0, 0);

        // loss of lock
        loss_case("loss_without_recal", 0);
        loss_case("loss_with_recal", 1);

        // a loss in a band at the end of the range fails instead of searching again
        begin_case("loss_in_edge_band", 15, scale_for(15, $sqrt(f15_mid * f15_high)));
        write_reg(CTRL, START | AUTO_RECAL);
        wait_outcome(EDGE_OUTCOME_CYCLES, taken);
        check("lock", lock === 1'b1 && dut.edge_band === 1'b1, $sformatf("lock %b edge %b", lock, dut.edge_band));
        cycles(100);
        model.kick(3.0);
        cycles(20);
        check("cal_fail", cal_fail === 1'b1 && lock === 1'b0, $sformatf("cal_fail %b lock %b", cal_fail, lock));
        cycles(600);
        check("no_search", searches == 1 && lock === 1'b0, $sformatf("%0d searches, lock %b", searches, lock));
        check_status("status_lost_fail", 8'h1B, 8'h1A);

        // reset in mid-search
        begin_case("reset_mid_search", 10, 1.0);
        write_reg(CTRL, START);
        cycles(150);
        check("in_search", dut.state == SEARCH || dut.state == COMPARE, $sformatf("state %0d", dut.state));
        #3.7;
        rst_n = 1'b0;
        #1;
        reset_check("mid_search");
        cycles(2);
        #3.1;
        rst_n = 1'b1;
        cycles(3);
        check("idle_after_reset", dut.state == 3'd0 && en_bias === 1'b0, $sformatf("state %0d", dut.state));
        read_reg(DIV, value);
        check("div_reset", value === 8'd0, $sformatf("DIV %h", value));
        model.restart();
        write_reg(DIV, 8'd2);
        searches = 0;
        write_reg(CTRL, START);
        wait_outcome(OUTCOME_CYCLES, taken);
        check("lock_after_reset", lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        check_band(10);

        // both overrides, with the band the search would pick at N = 12
        begin_case("overrides", 12, 1.0);
        begin
            chosen = 0;
            for (int b = 1; b < 16; b++)
                if (distance(count_at_vmid(b, 12)) < distance(count_at_vmid(chosen, 12))) chosen = b;
            write_reg(BAND, 8'(chosen));
            write_reg(ICP, 8'd3);
            write_reg(CTRL, START | BAND_OVERRIDE | ICP_OVERRIDE);
            wait_outcome(OUTCOME_CYCLES, taken);
            check("lock", lock === 1'b1, $sformatf("lock %b cal_fail %b", lock, cal_fail));
            check("no_search", searches == 0, $sformatf("%0d searches", searches));
            check("band_override", band == 4'(chosen), $sformatf("band %0d, wrote %0d", band, chosen));
            check("icp_override", icp == 4'd3, $sformatf("icp %0d", icp));
            read_reg(BAND, value);
            check("band_read", value == 8'(chosen), $sformatf("BAND %h", value));
            read_reg(ICP, value);
            check("icp_read", value == 8'd3, $sformatf("ICP %h", value));
            read_reg(CTRL, value);
            check("ctrl_read", value == 8'h0C, $sformatf("CTRL %h", value));
            write_reg(CTRL, BAND_OVERRIDE);
            cycles(3);
            check("icp_from_table", icp == dut.table_icp,
                  $sformatf("icp %0d, table %0d", icp, dut.table_icp));
            check("no_restart", searches == 0 && band == 4'(chosen), $sformatf("%0d searches, band %0d", searches, band));
        end

        // N written while locked is held through a search that auto_recal starts, until the next start
        begin_case("n_while_locked", 8, 1.0);
        write_reg(CTRL, START | AUTO_RECAL);
        wait_outcome(OUTCOME_CYCLES, taken);
        check("lock", lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        write_reg(DIV, 8'd7);
        cycles(100);
        check("n_held", n == 3'd0 && lock === 1'b1, $sformatf("n %0d lock %b", n, lock));
        read_reg(DIV, value);
        check("div_read", value == 8'd7, $sformatf("DIV %h", value));
        model.kick(3.0);
        cycles(20);
        check("lock_dropped", lock === 1'b0, $sformatf("lock %b", lock));
        wait_outcome(OUTCOME_CYCLES, taken);
        check("relock_n8", lock === 1'b1 && cal_fail === 1'b0 && searches == 2,
              $sformatf("lock %b cal_fail %b, %0d searches", lock, cal_fail, searches));
        check("n_kept", n == 3'd0, $sformatf("n %0d", n));
        check_band(8);
        write_reg(CTRL, START | AUTO_RECAL);
        cycles(4);
        check("n_applied", n == 3'd7, $sformatf("n %0d", n));
        wait_outcome(OUTCOME_CYCLES, taken);
        check("relock_n15", lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        check_band(15);

        // vmode is taken only while the loop is open; the ring's band sits at 15 and the search
        // drives band_reg
        begin_case("vmode", 12, 1.0);
        write_reg(CTRL, START | VMODE);
        wait_outcome(OUTCOME_CYCLES, taken);
        $display("# vmode: band_reg %0d, band %0d, icp %0d, lock after %0d cycles", band_reg, band, icp, taken);
        check("lock", lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        check("searched_once", searches == 1, $sformatf("%0d searches", searches));
        check("ring_band_15", vmode === 1'b1 && band == 4'd15, $sformatf("vmode %b band %0d", vmode, band));
        check_chosen(band_reg, 12);
        check("icp_from_vmode_table", icp == dut.table_icp, $sformatf("icp %0d, table %0d", icp, dut.table_icp));
        read_reg(CTRL, value);
        check("ctrl_read", value == 8'h10, $sformatf("CTRL %h", value));
        read_reg(BAND, value);
        check("band_read", value == 8'(band_reg), $sformatf("BAND %h, band_reg %0d", value, band_reg));
        chosen = band_reg;
        write_reg(CTRL, AUTO_RECAL);
        cycles(3);
        read_reg(CTRL, value);
        check("closed_write_kept", value == 8'h12 && vmode === 1'b1 && band == 4'd15 && lock === 1'b1,
              $sformatf("CTRL %h vmode %b band %0d lock %b", value, vmode, band, lock));
        // a start from a closed loop keeps the mode, and a write in the bias wait takes it
        write_reg(CTRL, START);
        cycles(3);
        check("start_keeps_mode", vmode === 1'b1 && en_cp === 1'b0, $sformatf("vmode %b en_cp %b", vmode, en_cp));
        write_reg(CTRL, 8'h00);
        cycles(2);
        check("open_write_taken", vmode === 1'b0 && dut.state == 3'd1, $sformatf("vmode %b state %0d", vmode, dut.state));
        wait_outcome(OUTCOME_CYCLES, taken);
        check("relock_current", lock === 1'b1 && vmode === 1'b0 && band == band_reg && band == 4'(chosen),
              $sformatf("lock %b vmode %b band %0d band_reg %0d, was %0d", lock, vmode, band, band_reg, chosen));

        // writes to unused addresses change nothing
        case_name = "unused_address";
        cycles(50);
        for (int addr = 0; addr < 5; addr++) begin
            address = addr;
            read_reg(address, saved[addr]);
        end
        outputs_before = outputs;
        for (int addr = 5; addr < 8; addr++) begin
            address = addr;
            write_reg(address, 8'hFF);
        end
        for (int addr = 5; addr < 8; addr++) begin
            address = addr;
            read_reg(address, value);
            check($sformatf("reads_zero_%0d", addr), value === 8'd0, $sformatf("%h", value));
        end
        for (int addr = 0; addr < 5; addr++) begin
            address = addr;
            read_reg(address, value);
            check($sformatf("unchanged_%0d", addr), value === saved[addr], $sformatf("%h, was %h", value, saved[addr]));
        end
        read_reg(CTRL, value);
        check("outputs_unchanged", outputs[22:0] === outputs_before[22:0], $sformatf("%b, was %b", outputs, outputs_before));

        // reset while locked
        #2.3;
        rst_n = 1'b0;
        #1;
        reset_check("locked");
        cycles(2);
        reset_check("locked_held");

        $display("failures = %0d", failures);
        $display("exhaust_flagged = %0d", exhaust_flagged);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("checks = %0d", checks);
        $finish;
    end

    // watchdog
    initial begin
        #5ms;
        $display("error: the testbench ran past 5 ms of simulated time");
        $finish;
    end

endmodule
