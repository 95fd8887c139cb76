`timescale 1ns / 1fs
// Behavioural analog loop around the logic: PFD, pump, filter, banded oscillator and divider.
// The oscillator phase integrates scale * f(band, vctrl) in fixed steps, and every divider edge
// is placed inside its step by interpolation, so fb lands to a few femtoseconds. The band table,
// pump currents and filter come from the table that model/logic_table.py writes.
module pll_loop_model (
    input  logic       ref_clk,
    input  logic       en_bias,
    input  logic       en_ring,
    input  logic       en_cp,
    input  logic       preset,
    input  logic [3:0] band,
    input  logic [3:0] icp,
    input  logic [2:0] n,
    output logic       fb,
    output logic       up,
    output logic       dn,
    output logic       ref_late,
    output logic       fb_late
);

    localparam int MAX_POINTS = 33;
    localparam real STEP_NS = 0.25;
    localparam real LATE_NS = 1.0;
    localparam real VDD = 1.8;

    // table
    int  points;
    real vctrl_low, vctrl_high, vmid;
    real r_ohm, c1_f, c2_f, reset_s;
    real icp_a [0:15];
    real freq_table [0:16*MAX_POINTS-1];
    bit  loaded = 0;

    // case settings
    real scale = 1.0;
    bit  ideal = 0;
    real ideal_offset_ns = 0.0;
    real ideal_jitter_ns = 0.0;
    int  jitter_seed = 1;

    // state
    real vctrl = 0.0;
    real vc1 = 0.0;
    real phase = 0.0;
    real charge = 0.0;
    real last_pump_ns = 0.0;
    real pump_now = 0.0;
    logic fb_loop = 1'b0;
    logic fb_ideal = 1'b0;
    logic up_q = 1'b0;
    logic dn_q = 1'b0;

    assign fb = ideal ? fb_ideal : fb_loop;
    assign up = up_q;
    assign dn = dn_q;
    assign #(LATE_NS) ref_late = ref_clk;
    assign #(LATE_NS) fb_late = fb;

    // table file
    bit read_ok;

    function automatic real next_number(input int fd);
        real value = 0.0;
        if (read_ok && $fscanf(fd, "%g", value) != 1) read_ok = 0;
        return value;
    endfunction

    task automatic load(input string path, output bit ok);
        int fd;
        real value;
        reg [8*400:1] header;
        ok = 0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open the band table %s", path);
            return;
        end
        if ($fgets(header, fd) == 0) begin
            $display("error: the band table %s is empty", path);
            return;
        end
        read_ok = 1;
        points = int'(next_number(fd));
        if (!read_ok || points < 2 || points > MAX_POINTS) begin
            $display("error: band table: no usable point count");
            ok = 0;
            return;
        end
        vctrl_low = next_number(fd);
        vctrl_high = next_number(fd);
        vmid = next_number(fd);
        r_ohm = next_number(fd);
        c1_f = next_number(fd);
        c2_f = next_number(fd);
        reset_s = next_number(fd);
        for (int code = 0; code < 16; code++) icp_a[code] = next_number(fd);
        for (int index = 0; index < 16 * points; index++) freq_table[index] = next_number(fd);
        value = next_number(fd);
        ok = read_ok;
        if (!ok || value != -1.0) begin
            $display("error: band table %s is short or garbled", path);
            ok = 0;
            return;
        end
        for (int b = 0; b < 16; b++)
            for (int index = 1; index < points; index++)
                if (freq_table[b*points + index] <= freq_table[b*points + index - 1]) begin
                    $display("error: band table: band %0d does not rise with vctrl", b);
                    ok = 0;
                end
        if (!(vctrl_low < vmid && vmid < vctrl_high && r_ohm > 0 && c1_f > 0 && c2_f > 0 && reset_s > 0)) begin
            $display("error: band table: vctrl range, filter or reset delay out of order");
            ok = 0;
        end
        $fclose(fd);
        loaded = ok;
    endtask

    function automatic real band_freq(input int b, input real v);
        real position;
        int  index;
        if (v < vctrl_low) v = vctrl_low;
        if (v > vctrl_high) v = vctrl_high;
        position = (v - vctrl_low) / (vctrl_high - vctrl_low) * (points - 1);
        index = int'($floor(position));
        if (index > points - 2) index = points - 2;
        position = position - index;
        return freq_table[b*points + index] * (1.0 - position) + freq_table[b*points + index + 1] * position;
    endfunction

    // start from every node discharged
    task automatic restart();
        vctrl = 0.0;
        vc1 = 0.0;
        phase = 0.0;
        charge = 0.0;
        pump_now = 0.0;
        last_pump_ns = $realtime;
        fb_loop = 1'b0;
        ideal = 0;
        ideal_jitter_ns = 0.0;
        jitter_seed = 1;
        scale = 1.0;
    endtask

    // phase step of the oscillator, in ns of fb time
    task automatic kick(input real fb_ns);
        phase = phase + fb_ns * 1e-9 * scale * band_freq(band, vctrl);
    endtask

    // PFD with reset delay
    always @(posedge ref_clk) up_q <= 1'b1;
    always @(posedge fb) dn_q <= 1'b1;
    always @(posedge up_q or posedge dn_q) begin
        if (up_q && dn_q) begin
            up_q <= #(reset_s * 1e9) 1'b0;
            dn_q <= #(reset_s * 1e9) 1'b0;
        end
    end

    // pump charge since the last event
    function automatic real pump_current();
        if (!en_cp || !en_bias) return 0.0;
        return icp_a[icp] * ((up_q ? 1.0 : 0.0) - (dn_q ? 1.0 : 0.0));
    endfunction

    always @(up_q or dn_q or en_cp or en_bias or icp) begin
        charge = charge + pump_now * ($realtime - last_pump_ns) * 1e-9;
        last_pump_ns = $realtime;
        pump_now = pump_current();
    end

    // An ideal fb at a fixed offset from ref, for the phase test near zero. A seeded uniform
    // jitter moves each edge so that, near zero offset, it lands on either side of ref's edge.
    always @(posedge ref_clk) begin
        real shift;
        if (ideal) begin
            shift = ideal_offset_ns + ideal_jitter_ns * $dist_uniform(jitter_seed, -1000, 1000) / 1000.0;
            fb_ideal <= #(20.0 + shift) 1'b1;
            fb_ideal <= #(30.0 + shift) 1'b0;
        end
    end

    // filter and oscillator
    initial begin
        real dt;
        real current;
        real freq;
        real half;
        real next_phase;
        real crossing;
        real modulus;
        dt = STEP_NS * 1e-9;
        forever begin
            #(STEP_NS);
            if (loaded) begin
                charge = charge + pump_now * ($realtime - last_pump_ns) * 1e-9;
                last_pump_ns = $realtime;

                if (preset && en_bias) begin
                    vctrl = vmid;
                    vc1 = vmid;
                end else begin
                    current = (vctrl - vc1) / r_ohm;
                    vctrl = vctrl + (charge - current * dt) / c2_f;
                    vc1 = vc1 + current * dt / c1_f;
                    if (vctrl < 0.0) vctrl = 0.0;
                    if (vctrl > VDD) vctrl = VDD;
                end
                charge = 0.0;

                if (en_ring && en_bias) begin
                    freq = scale * band_freq(band, vctrl);
                    modulus = 8.0 + n;
                    half = modulus / 2.0;
                    next_phase = phase + freq * dt;
                    crossing = half * $floor(next_phase / half);
                    if (crossing > phase) begin
                        if (int'(crossing / half) % 2 == 0)
                            fb_loop <= #((crossing - phase) / freq * 1e9) 1'b1;
                        else
                            fb_loop <= #((crossing - phase) / freq * 1e9) 1'b0;
                    end
                    phase = next_phase;
                    if (phase > 1.0e6) phase = phase - 2.0 * half * $floor(1.0e6 / (2.0 * half));
                end
            end
        end
    end

endmodule
