# hydrofeed-ring-pll datasheet

hydrofeed-ring-pll is a clock-multiplying PLL for the PHY of a stacked-memory interface on a SKY130 1.8 V die. It multiplies a 50 MHz reference by an integer N from 8 to 15 and gives a full-rail clock of 400 to 750 MHz, for strobes of 0.8 to 1.5 Gb/s per pin, from −40 to 125 °C. The five-stage inverter ring is fed from a large-gate-area PMOS current source instead of a regulated voltage. With its core node free, a slow drift in one device's current is answered by the opposite drift in every other stage, which lowers the ring's flicker-driven close-in jitter (Grözing and Berroth, "Reduction of CMOS Inverter Ring Oscillator Close-In Phase Noise by Current Mode Instead of Voltage Mode Supply", section II.B).

The IP is two parts: an analog macro (`spice/pll.spice`, subcircuit `pll`) and a small synthesised controller (`rtl/`, top `pll_ctrl`) clocked by the reference. C bring-up code (`firmware/`) drives the controller through its register bus.

```
 ref ──┐      up,upb  ┌────┐ vctrl ┌────┐ vgp ┌──────────────────────┐ vring  ┌────────┐ clk_out
       ├─►[pfd]──────►│ cp ├───┬──►│ vi ├────►│ ring_osc             ├───────►│ buffer ├────────►
 fb ───┘   │  up,dn   └────┘  [lf] └────┘     │ source + DAC + ring  │  tap   └───┬────┘
  ▲        │ ref_late,fb_late ▲ icp, preset   └──────▲ band─────────┘            │ clk_div
  │        ▼                  │                      │                           ▼
  │     pll_ctrl (ref domain): sequencer, band search, icp table, lock ◄── registers ◄── bring-up code
  └──── fb ◄──────────────────────────── [div: 3 × div23] ◄─────────────────────────┘
              bias: beta multiplier → unit currents for vi and cp, vmid for the preset
```

## How it works

The phase-frequency detector drives a current-steering charge pump into a second-order passive filter (24 kΩ, 20 pF, 0.5 pF). A V-to-I converter turns the filter voltage vctrl into the gate line of the PMOS source, whose 4 base legs and 4-bit DAC of 1, 2, 4 and 8 legs set the core current to (4 + band) unit currents. Because every band scales the same unit current, the oscillator's gain as a share of its frequency is nearly the same in every band, and the loop's crossover does not depend on N. A table in the controller trims what is left with a 4-bit pump code over band and N.

A level-restoring buffer brings the ring's tap to full rail for clk_out and for the divider, three TSPC 2/3 cells (N = 8 + 4·n2 + 2·n1 + n0). After a start, the controller enables the bias with its filters bypassed and holds vctrl at vmid, searches the band by counting fb against the reference, sets the pump code, closes the loop and reports lock once four 16-cycle windows each hold exactly 16 fb edges with the phase test clean. A loop that can't reach the target in band 0 or 15 raises cal_fail within 500 reference cycles instead of reporting lock.

## Pins

The analog macro `pll` (`spice/pll.spice`):

| Pin | Dir | Connects to | Notes |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V ±5% |
| ref | in | reference clock | 50 MHz, CMOS levels, shared with the controller's ref |
| en_bias, bias_fast, en_ring, en_cp, preset | in | controller | analog enables |
| vmode | in | controller vmode | voltage-fed fallback mode, to vi's vmode and vreg's en |
| r3 to r0 | in | controller band_reg | vreg's band code, r3 the MSB; vreg ignores it while vmode is low |
| b3 to b0 | in | controller band | band code, b3 the MSB |
| icp3 to icp0 | in | controller icp | pump code, I_cp = 8 + 2·icp µA |
| n2 to n0 | in | controller n | N − 8 |
| clk_out | out | PHY clock tree | 400 to 750 MHz into at most 100 fF, the load that the buffer, divider and loop benches use. A larger clock tree needs its own root buffer, because a heavier load slows clk_out's edges and can take the duty cycle outside the duty row's 45 to 55% at ss, 1.71 V and −40 °C |
| fb | out | controller fb | divider output, 50 MHz in lock |
| up, dn | out | controller up, dn | PFD outputs for the phase test |
| ref_late, fb_late | out | controller ref_late, fb_late | ref and fb delayed about 1 ns |

The controller `pll_ctrl` (`rtl/pll_ctrl.sv`) has the macro's control pins as outputs and its status pins as inputs, with the same names (band, icp and n as buses), and these pins of its own:

| Pin | Dir | Bits | Use |
|---|---|---|---|
| rst_n | in | 1 | asynchronous reset, released synchronously to ref |
| bus_addr, bus_wdata, bus_we, bus_re | in | 3, 8, 1, 1 | register bus, ref domain |
| bus_rdata | out | 8 | valid one cycle after bus_re |
| band_reg | out | 4 | the chosen band, to the macro's r3 to r0 (equal to band in current mode) |
| lock, cal_fail | out | 1 each | status, also in STATUS |

Every controller output comes straight from a flip-flop, and every flip-flop is cleared by reset.

## Registers

| Addr | Register | Bits |
|---|---|---|
| 0 | CTRL (rw) | [0] start (write 1; reads 0), [1] auto_recal, [2] band_override, [3] icp_override, [4] vmode (taken only while the loop is open; reads the mode in use) |
| 1 | DIV (rw) | [2:0] n = N − 8, taken into the loop at a start write only |
| 2 | STATUS (ro) | [0] lock, [1] lost (sticky), [2] cal_busy, [3] cal_fail, [4] edge, [7:5] state |
| 3 | BAND (rw) | read: band in use; write: override value [3:0] |
| 4 | ICP (rw) | read: pump code in use; write: override value [3:0] |

edge is set when the loop was closed in band 0 or 15 off its count target. Lock is then shown only after the detector has held it for 2048 cycles, so a band saturated by a few hundredths of a percent is never reported locked. With auto_recal set, a loss of lock outside the edge bands starts a new search. The sequence states and the full register behaviour are in `doc/logic.md`.

## Bring-up

`pll_bringup(n, auto_recal, vmode, &report)` in `firmware/bringup.c` does the whole sequence:

1. refuse N outside 8 to 15 before touching the bus;
2. hold rst_n low for 5 reference cycles, release it and wait 5 more;
3. write DIV with N − 8, then CTRL with start (and auto_recal and vmode when asked), and in vmode read CTRL back;
4. poll STATUS every 8 cycles, at most 512 times, testing cal_fail before lock;
5. read BAND and return `PLL_OK`, `PLL_ERR_CAL_FAIL`, `PLL_ERR_TIMEOUT` or `PLL_ERR_MODE` (the logic did not take vmode).

In the controller's own timing, lock comes 368 reference cycles after the start write at the earliest. The cold start figure in the table below runs from the release of reset with every analog node discharged to the lock bit read by the code.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Reference frequency | | 50 | | MHz |
| N | 8 | | 15 | |
| Output frequency | 400 | | 750 | MHz |
| clk_out load | | | 100 | fF |

The sign-off corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). The crossings that the range allows but no sign-off corner holds are recorded in `doc/crossings.md`.

## Performance

<!-- results table: written by tools/datasheet_table.py -->
Figures of the clean-clone CI run of caf8c90.

| Row | What | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| range_low | lowest frequency reached, over all bands | ≤ 400 MHz | 209.2 | 166.8 | 265.1 | extracted ring, other blocks schematic (ring bench) |
| range_high | highest frequency reached, over all bands | ≥ 750 MHz | 1432 | 1111 | 1859 | extracted ring, other blocks schematic (ring bench) |
| band_overlap | least overlap of adjacent bands, as a share of a band's span | ≥ 10 % | 75.3 | 76.4 | 75.2 | extracted ring, other blocks schematic (ring bench) |
| jitter | integrated random jitter at 750 MHz, 10 kHz to 25 MHz | ≤ 12 ps | – | 5.967 | – | model fitted at the corner, estimate (model bench) |
| jitter_typical | integrated random jitter at 750 MHz, typical corner | ≤ 10 ps (stretch) | 4.397 | – | – | model fitted at the corner, estimate (model bench) |
| ripple_jitter | jitter for 20 mV of supply ripple at 1 MHz, printed | printed (stretch) | 71.05 | 78.6 | 82.19 | model fitted at the corner, estimate (model bench) |
| power | power at 750 MHz, whole loop in lock | ≤ 14 mW | 4.064 | – | – | transistors, extracted ring (loop bench) |
| spur | reference spur at 750 MHz | ≤ −35 dBc | −105.4 to −92.23 | −100.8 to −90.5 | −108.3 to −94.02 | schematic pump and filter, extracted ring's gain (pump bench) |
| static_phase_error | static phase error at the PFD inputs, magnitude | ≤ 150 ps | 21.94 | 30.23 | 20.34 | loop bench's settling run: transistor bias, pfd, cp and lf with the fitted oscillator and divider |
| bandwidth_n8 | loop bandwidth at N = 8 | 1.5 to 3.5 MHz | 2.144 | 1.908 | 2.664 | model fitted at the corner (model bench) |
| bandwidth_n15 | loop bandwidth at N = 15 | 1.5 to 3.5 MHz | 2.339 | 1.77 | 2.924 | model fitted at the corner (model bench) |
| phase_margin_n8 | phase margin at N = 8 | ≥ 50 deg | 64.43 | 64.92 | 62.55 | model fitted at the corner (model bench) |
| phase_margin_n15 | phase margin at N = 15 | ≥ 50 deg | 63.64 | 65.62 | 61.66 | model fitted at the corner (model bench) |
| cold_start | cold start to lock, driven by the bring-up code | ≤ 25 us | 8.5 | 8.66 | 8.34 | model fitted at the corner (model bench) |
| duty | output duty cycle at 750 MHz | 45 to 55 % | 47.52 to 48.82 | 47.59 to 49.33 | 47.81 to 48.89 | extracted ring, other blocks schematic (buffer bench) |
| lock_typical | whole loop on transistors reaches and holds lock at 750 MHz, typical corner | ≥ 1 | 1 | – | – | transistors, extracted ring (loop bench) |
| lock_corners | whole loop on transistors reaches and holds lock at 750 MHz | ≥ 1 | 1 | 1 | 1 | transistors, extracted ring (loop bench) |
| model_agreement | largest gap between the model's and the transistors' phase-step responses, as a share of the step | ≤ 20 % | 12.73 | 13.35 | 12.7 | transistors, extracted ring (loop bench) |
| firmware_lock | the bring-up code locks the model at N = 8 and N = 15 | ≥ 1 | 1 | 1 | 1 | model fitted at the corner (model bench) |
| firmware_exhaust | the bring-up code reports failure when the band search runs out of codes | ≥ 1 | 1 | 1 | 1 | model fitted at the corner (model bench) |
| logic_bench | failed checks in the logic's self-checking bench, closed around the model | ≤ 0 | 0 | – | – | RTL in Icarus (logic bench) |
| logic_exhaust | the bench's case where calibration can't succeed raises the failure flag | ≥ 1 | 1 | – | – | RTL in Icarus (logic bench) |
| logic_reset | outputs unknown after reset | ≤ 0 | 0 | – | – | RTL in Icarus (logic bench) |
| flow_violations | routing and DRC violations after the stock OpenROAD flow | ≤ 0 | 0 | – | – | stock OpenROAD flow (flow bench) |
| flow_setup | worst setup slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.3084 | – | – | stock OpenROAD flow (flow bench) |
| flow_hold | worst hold slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.0919 | – | – | stock OpenROAD flow (flow bench) |
| flow_derate | on-chip variation derate that the timer reports it applied | ≥ 5 % | 5 | – | – | stock OpenROAD flow (flow bench) |
| vreg_loop_unity | unity-gain frequency of vreg's loop broken at vgp by Tian's two injections, the lower of band 10 at vmid and the point that runs the ring at 400 MHz, with the stopped ring's current taken from its own held-VRING runs | ≥ 20 MHz | 27.04 | 17.32 | 39.64 | schematic, the extracted ring as the load of its own held runs (vreg bench) |
| vreg_loop_margin | phase margin of the same loop, the lower of the two points | ≥ 45 deg | 63.2 | 66 | 61.2 | schematic, the extracted ring as the load of its own held runs (vreg bench) |
| vreg_current | vreg's supply current with its input diode and fast low, the most of bands 0 and 15 at vctrl = 0.45 V and vdd - 0.5 V | ≤ 0.5 mA | 0.377 | 0.268 | 0.491 | schematic, the extracted ring as the load of its own held runs (vreg bench) |
| vreg_settle | error of the band reference 160 ns after a four-band step, band 6 to 10 and back, with fast high, so the search counts on a settled VRING | ≤ 1 mV | 0.117 | 0.176 | 0.067 | schematic, the extracted ring as the load of its own held runs (vreg bench) |
| vreg_noise | noise density at VRING at 1 MHz with the loop closed at band 10 and vmid, every device of bias, vi and vreg counted, for 3 ps of jitter at d ln f/d VRING near 6/V | ≤ 4 nV/sqrt(Hz) | 18.95 | 23.07 | 17.79 | schematic, the extracted ring as the load of its own held runs (vreg bench) |
| vreg_k_ratio | largest over smallest k = dVRING/dvctrl from vmid to 0.45 V and to vdd - 0.5 V at bands 0 and 15; the vmode pump table holds one Kvco a band, and Kvco in vmode is to stay within 1.5 times the current mode's, so k may move no further than that | ≤ 1.5 | 1.325 | 1.471 | 1.216 | schematic, the extracted ring as the load of its own held runs (vreg bench) |
| band0_vmid | band 0 at vctrl = vmid, so the search never needs the compliance edges | ≤ 377 MHz | 281.7 | 229.8 | 353.2 | extracted ring, other blocks schematic (ring bench) |
| band15_vmid | band 15 at vctrl = vmid | ≥ 795 MHz | 1063 | 835.5 | 1356 | extracted ring, other blocks schematic (ring bench) |
| vring_headroom | core node voltage at 940 MHz | ≤ 1.26 V | – | 1.079 | – | extracted ring, other blocks schematic (ring bench) |
| source_saturation | the current source's V_SD - V_DSAT at 940 MHz | ≥ 0.1 V | 0.145 | 0.14 | 0.137 | extracted ring, other blocks schematic (ring bench) |
| vring_load | capacitance that vreg adds on VRING with en low, from the held core node's current at 10 MHz with and without vreg, band 15 at vmid at VRING's mean there | ≤ 0.3 pF | 0.196 | 0.197 | 0.197 | extracted ring, other blocks schematic (ring bench) |
| band_temperature | least distance of vctrl inside 0.45 V to vdd - 0.5 V when the band chosen at vmid at -40 C is held at 125 C and the reverse, at N = 8 and 15 | ≥ 50 mV | 263.7 | 221.2 | 305.7 | extracted ring, other blocks schematic (temperature bench) |
| divider_counts | moduli of 8 to 15 that count wrong at 1.3 times the ring's fastest frequency, from a ring run at the same corner | ≤ 0 | 0 | 0 | 0 | schematic (divider bench) |
| buffer_off_current | the buffer's supply current with en low, from an operating point with tap held low as a stopped ring leaves it | ≤ 10 uA | 0.001701 to 0.002082 | 0.02886 to 0.03401 | 0.0004067 to 0.0004838 | extracted ring, other blocks schematic (buffer bench) |
| preset_settled | vctrl's distance from vmid at the first band count, from every node at 0 V | ≤ 10 mV | 0.0012 | 0.0061 | 0.0001 | schematic (preset bench) |
| pump_match | worst |UP - DN| over their mean from vctrl = 0.45 V to vdd - 0.4 V, at the lowest and highest pump codes of the logic's table, bias block on i_cp | ≤ 5 % | 0.859 to 3.124 | 0.961 to 2.971 | 0.928 to 3.193 | schematic pump and filter, extracted ring's gain (pump bench) |
| bias_settled | the VI's unit current within 1% of its final value after en, with fast high | ≤ 1000 ns | 694.3 | 914.8 | 512 | schematic (bias bench) |
| bias_supply_sensitivity | largest size of d ln I/d vdd of I_VI and I_CP over 1.71 to 1.89 V at the corner's temperature, every supply swept together into the reference diodes of vi and cp | ≤ 0.05 1/V | 0.03374 | 0.04 | 0.03413 | schematic (bias bench) |
| late_tap | ref to ref_late in the pfd block; less the reset pulse, it is the phase test's threshold, which must stay clear of the static phase error | 0.6 to 1.6 ns | 1.001 | 1.297 | 0.76 | schematic (pfd_late bench) |
| late_tap_mismatch | difference between the ref and fb late taps, so the phase test is alike for fb late and early | ≤ 20 ps | 0.1 | 0.2 | 0 | schematic (pfd_late bench) |
| bias_current_noise | fractional I_core noise density at 1 MHz from the bias devices, band 10 at vmid | ≤ 1.2 1e-15/Hz | 0.001 | 0.0038 | 0.0007 | schematic, .noise (noise bench) |
| vi_current_noise | fractional I_core noise density at 1 MHz from the VI and the source legs, band 10 at vmid | ≤ 1.2 1e-15/Hz | 0.5422 | 0.8679 | 0.3805 | schematic, .noise (noise bench) |
| vi_sink_margin | least V_DS - V_DSAT of the VI's gate-line sinks | ≥ 0.1 V | 0.1836 | 0.1759 | 0.2187 | schematic, .noise (noise bench) |
| preset_unit_current | I_unit's distance from its settled value over the first band count, from every node at 0 V | ≤ 1 % | 0.1283 | 0.6898 | 0.0425 | schematic (preset bench) |
| spe_settled | slope of the phase error over the last 10 reference cycles of the settling run, ps per cycle | −0.1 to 0.1 ps | 0.0089 | 0.0543 | −0.0014 | loop bench's settling run |
| supply_sensitivity | d ln f / d vdd at 750 MHz and N = 15 in the band the search picks, from ring runs at vdd - 10 mV and vdd + 10 mV with bias, vi, ring_osc and the buffer free | −0.05 to 0.05 1/V | 0.07 | 0.0594 | 0.1032 | extracted ring, bias, vi and buffer schematic, free-running pair at vdd ± 10 mV (model bench) |
| bandwidth_held | crossover with the least room of the four cases at N = 8 and 15, band chosen at -40 C held at 125 C and the reverse, at the lock voltage found on ring runs there | 1.5 to 3.5 MHz | 1.719 | 1.708 | 1.617 | model fitted at the corner, held lock from ring runs at both temperature extremes (model bench) |
| phase_margin_held | least phase margin of the same four cases | ≥ 50 deg | 63.22 | 63.87 | 61.65 | model fitted at the corner, held lock from ring runs at both temperature extremes (model bench) |
| top_start | the loop at N = 15 in the cold start's band and code, with vctrl and vc1 starting at vdd - 0.4 V and the pump as fitted over vctrl, locks within 10 us | ≥ 1 | 1 | 1 | 1 | model fitted at the corner (model bench) |
| firmware_saturated_0p05 | with band 15 saturated 0.05% slow at N = 15, the bring-up code returns a failure and neither it nor the logic ever shows lock | ≥ 1 | 1 | 1 | 1 | model fitted at the corner (model bench) |
| vmode_range_low | lowest frequency in vmode over all bands at vctrl = 0.45 V, from vreg's regulated VRING at DC and the extracted ring at held VRING | ≤ 400 MHz | 31.9 | 86.8 | 9.8 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_range_high | highest frequency in vmode over all bands at vctrl = vdd - 0.5 V, by the same method | ≥ 750 MHz | 1434 | 1109 | 1836 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_band_overlap | least overlap of adjacent bands in vmode, as a share of a band's span | ≥ 10 % | 75 | 81.8 | 70.8 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_band0_vmid | band 0 at vctrl = vmid in vmode, so the search never needs the compliance edges | ≤ 377 MHz | 68.7 | 149.4 | 25.6 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_band15_vmid | band 15 at vctrl = vmid in vmode | ≥ 795 MHz | 1211 | 910.4 | 1576 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_shortcut | largest gap between the whole chain with vreg regulating the running ring and the table's DC-plus-held-ring figure, bands 0, 8 and 15 at vmid | ≤ 1 % | 0.447 | 0.431 | 0.749 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_band_temperature | least distance of vctrl inside 0.45 V to vdd - 0.5 V when the vmode band chosen at vmid at -40 C is held at 125 C and the reverse, at N = 8 and 15 | ≥ 50 mV | −100 | −100 | −100 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_bandwidth_n8 | loop bandwidth in vmode at N = 8, in the band and pump code that the logic chose in the cold start | 1.5 to 3.5 MHz | 1.862 | 1.532 | 2.902 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_bandwidth_n15 | loop bandwidth in vmode at N = 15 | 1.5 to 3.5 MHz | 2.117 | 2.05 | 2.243 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_phase_margin_n8 | phase margin in vmode at N = 8 | ≥ 50 deg | 65.32 | 66.6 | 61.74 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_phase_margin_n15 | phase margin in vmode at N = 15 | ≥ 50 deg | 64.53 | 64.12 | 63.6 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_cold_start | cold start to lock in vmode at N = 8 and 15, the worse of the two, driven by the bring-up code with vmode requested | ≤ 25 us | 8.86 | 9.02 | 8.7 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_firmware_lock | the bring-up code takes vmode and locks the model at N = 8 and 15, with the ring's band at 15 and the chosen band on band_reg | ≥ 1 | 1 | 1 | 1 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| vmode_firmware_exhaust | in vmode the bring-up code reports failure for a ring out of reach at N = 15, too fast at N = 8 and band 15 saturated 0.5% slow | ≥ 1 | 1 | 1 | 1 | extracted ring at held VRING with schematic vreg at DC, and the model's vmode fit (vmode bench) |
| cosim_lock | with fb aligned to ref, the bring-up code in the d_cosim harness reads lock and returns success | ≥ 1 | 1 | – | – | RTL and bring-up code in ngspice (cosim bench) |
| cosim_exhaust | with fb slow in every band, the bring-up code in the d_cosim harness returns a failure after cal_fail | ≥ 1 | 1 | – | – | RTL and bring-up code in ngspice (cosim bench) |
| gain_bandwidth | loop bandwidth at N = 15 in the band that the search picks, from the model's search fit of the blocks at the corner | 1.5 to 3.5 MHz | 2.334 | 1.769 | 2.486 | model's search fit at the corner (gain bench) |
| gain_margin | phase margin at N = 15 in the band that the search picks, from the model's search fit | ≥ 50 deg | 63.66 | 65.62 | 63.06 | model's search fit at the corner (gain bench) |
| core_span | frequency of band 15 over that of band 0 on the drawn core alone, with its gate line held at one voltage | ≥ 1.875 | 3.81 | 3.575 | 3.947 | extracted ring core alone (ringcore bench) |
<!-- end of results table -->

The bandwidth and phase-margin rows (bandwidth_n8, bandwidth_n15, phase_margin_n8, phase_margin_n15, bandwidth_held, phase_margin_held, gain_bandwidth, gain_margin and the vmode ones) are the model's, with a detector gain of 1. The transistor PFD's gain near zero offset is 1.22 to 1.24 over the corners ("PFD reset delay and dead zone"), so the transistor loop crosses over about 1.2 times higher, with about 2° less margin ("Behavioural loop model", Fits). At ff the search for N = 15 keeps band 5 or band 6, depending on where the fb edges fall in its count, and bandwidth_n15 follows the band. It is 2.924 MHz in band 6 in this run and was 2.498 MHz in band 5 in the clean-clone CI run of 5350487. In band 6 the transistor loop's crossover, about 1.2 times 2.924 MHz, is over the specification's 3.5 MHz.

A dash marks a corner where the row is not set. The spur and duty rows give the least and greatest of their mismatch samples, so the spur's worst is the greatest. The random-jitter estimate also runs at ff, where it gave 3.998 ps in the same run, but no row is set there. The crossings of the specified range that no sign-off corner holds are in `doc/crossings.md`, where every row is met except the VI's fast port at ss, −40 °C and 1.71 V and the VI's noise at ff, 1.71 V and 125 °C. At ss, −40 °C and 1.71 V band 15 stops at 938.2 MHz, so the ring's 940 MHz headroom point does not exist there, and the source's headroom holds at 750 MHz instead (VRING 1.224 V, 0.178 V out of triode).

## Plots

Each plot is drawn by a committed script, and its caption names the run it was drawn from, by its command or make target and its commit. The lock, phase-noise and cold-start plots come from the clean-clone CI run of 1ba1049, and the tuning curves from the tuning bench at tt, ss and ff on 5976c97 (the command that `make tuning` runs), which holds the same ring, VI and bias.

![Tuning curves at tt, ss and ff on the extracted ring](img/tuning_corners.png)

The tuning curves of bands 0, 3, 7, 11 and 15 at the three corners, on the extracted ring with the bias, VI, buffer and divider as schematics (`make tuning`, `benches/tuning_plot.py`). The dotted line is vmid, where the band search decides, and the shaded strip is the 400 to 750 MHz range.

![Lock transient at tt](img/lock_tt.png)

The loop bench at tt (`benches/lock_plot.py`, which `make loop` also runs): a 0.5 ns phase step at N = 15. The line is the settling run (transistor bias, pfd, cp and lf with the oscillator and divider fitted at the corner) and the dots are the cycles of the transistor run (every block as transistors, the ring extracted).

![Phase noise by source at ss](img/phase_noise_ss.png)

![Phase noise by source at tt](img/phase_noise_tt.png)

Phase noise at 750 MHz by source at ss and tt (`benches/phase_noise_plot.py`, which `make phase-noise` also runs). These are estimates from the model bench. ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's impulse sensitivity comes from small charge kicks and the device noise from .noise at bias points across the cycle, each taken through the fitted loop (`doc/notes/jitter-estimate.md`). The divider and buffers enter as a 2 ps allowance and are not drawn.

![Cold start at tt](img/cold_start_tt.png)

A cold start at tt with N = 15 under the bring-up code, on the model (`benches/cold_start_plot.py`, which `make cold-start` also runs). Every analog node starts discharged. The preset holds vctrl at vmid while the search tries bands 8, 12, 10 and 9 and then compares band 8 with band 9. The loop closes in band 8 at about 6.4 µs, and the bring-up code reads lock 8.66 µs after reset is released.

![ring_osc layout](img/ring_osc_layout.png)

The drawn ring core, 37.5 × 61.6 µm, 2308.5 µm² (`make layout-image`, `layout/plot.py`, from the GDS that `layout/ring_osc.py` draws). DRC is clean, LVS matches, and its extraction is what every bench holding the ring simulates (`doc/notes/ring-layout.md`).

## Open items

The loop's configuration is open on one project row, the supply sensitivity. The ring's frequency moves 0.0705/V with vdd at tt on the free-running pair at 750 MHz (model bench at 05369f1, extracted ring with the bias, VI and buffer as schematics), against the project's 0.05/V, down from 0.365/V before the gate line was raised and the legs were cascoded. The voltage-fed fallback mode misses three rows, the held band at N = 8 (vmode_band_temperature) and vreg's unity frequency and noise (vreg_loop_unity, vreg_noise). Every other row is met at tt, ss and ff on the source that the results table names. `signoff/pending` lists the open rows, the findings of the design reviews whose fixes are not built yet, and the later work of the specification. The ones an integrator should know about are these:

| Item | Effect |
|---|---|
| supply sensitivity | 20 mV of ripple at 1 MHz gives about 71 ps of time deviation at tt (ripple_jitter, estimate), so the supply should still be filtered |
| preset at ff, 125 °C and 1.71 V | I_unit is 1.38% off its settled value at the first band count, against 1% at the sign-off corners (`doc/crossings.md`) |
| divider with the ring off | the buffer parks clk_div low, but the divider chain still draws 41 to 230 µA through floating TSPC nodes |
| pump table | kept from the fit made before the raised gate line, because a table regenerated on the new fit would leave the held band at ff below 1.5 MHz (`doc/notes/icp-table-corners.md`) |
| phase-test threshold after the flow | the port buffers of the placed logic lower the threshold to about 0.8 ns at ss and 0.55 ns at ff, still well clear of the static phase error |
| bandwidth on transistors | the bandwidth, margin and held-band rows are the model's with a detector gain of 1, and the transistor loop crosses over about 1.2 times higher. At ff for N = 15 in band 6, which the search can keep instead of band 5, that is over the specification's 3.5 MHz |
| voltage-fed fallback mode | built, with its transistor loop run only outside CI and at tt alone, and with the three rows above missed |
| quadrature output | later work, not built |
