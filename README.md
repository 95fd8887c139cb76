# hydrofeed-ring-pll

hydrofeed-ring-pll is a clock-multiplying PLL for the PHY of a stacked-memory interface on a SKY130 1.8 V die. It takes a 50 MHz reference and gives 400 to 750 MHz with an integer N from 8 to 15, from −40 to 125 °C. Its five-stage inverter ring is fed by a large-gate-area PMOS current source rather than a regulated voltage. With the core node left free, a slow drift in one device is answered by the opposite drift in every other stage, which lowers the ring's flicker-driven close-in jitter (Grözing and Berroth, "Reduction of CMOS Inverter Ring Oscillator Close-In Phase Noise by Current Mode Instead of Voltage Mode Supply", section II.B).

```
 ref ──┐      up,upb  ┌────┐ vctrl ┌────┐ vgp ┌──────────────────────┐  tap   ┌────────┐ clk_out
       ├─►[pfd]──────►│ cp ├───┬──►│ vi ├────►│ ring_osc             ├───────►│ buffer ├────────►
 fb ───┘   │  up,dn   └────┘  [lf] └────┘  ┌─►│ source + DAC + ring  │        └───┬────┘
  ▲        │ ref_late,fb_late ▲ icp,   │   │  └──▲ band──────┬───────┘            │ clk_div
  │        │                  │ preset │   │vgp  │           │ vring              │
  │        │                  │        └──►┌┴────┴─┐◄────────┘                    │
  │        │                  │    vctrl   │ vreg  │ vmode only: VRING regulated  │
  │        ▼                  │            └───▲───┘ band_reg, vmode              ▼
  │     logic (ref domain): sequencer, band search, icp table, lock ◄── registers ◄── C bring-up
  └──── fb ◄──────────────────────────── [div: 3 × div23] ◄─────────────────────────┘
              bias: beta multiplier → unit currents for vi, cp and vreg, vmid for the preset
```

The loop is a tri-state PFD, a current-steering charge pump with replica bias, and a second-order passive filter (24 kΩ, 20 pF, 0.5 pF). The filter voltage sets the ring's current through a V-to-I converter, and a 4-bit DAC of extra source legs picks one of 16 bands, so the core current is (4 + band) units. A level-restoring buffer brings the ring to full rail, and three TSPC 2/3 cells divide it back to the reference. Synthesisable logic clocked by the reference brings the loop up, searches the band, sets the pump current from a table over band and N, and watches lock with a count and a phase test. C bring-up code drives it through a small register bus. In the voltage-fed fallback mode (CTRL.vmode) the VI parks its sinks, every source leg is on, and vreg holds VRING at a reference picked by the band and moved by vctrl, so the same ring and loop run as a conventional regulated ring PLL (`doc/notes/vreg-design.md`).

The datasheet (`doc/datasheet.md`) gives the pins, registers, bring-up sequence, operating conditions and every row with its figure at each corner. The crossings of the specified ranges that no sign-off corner holds are recorded in `doc/crossings.md`, and the release check in `doc/release.md`.

## Results

The figures below come from `signoff run` on both configurations in the clean-clone CI run of 5350487, at the three corners tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, passives high) and ff (1.89 V, −40 °C, passives low). They are the specification's rows, then the project's rows on the current path and the repairs of the design review, and the drawn core's own row. The vmode and vreg rows that follow come from the clean-clone CI run of caf8c90, and the vmode loop from `make loop-vmode` (`doc/notes/loop-vmode.md`). The datasheet holds every row. A figure in bold misses its limit and stands on the pending list. The source column says where a figure comes from: the extracted layout (the drawn ring core's extraction, with the other blocks as schematics), the schematic (transistors with junction areas and estimated wire loads), or the behavioural model fitted at that corner to blocks that include the extracted ring.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.45 V (MHz) | ≤ 400 | 209.4 | 166.9 | 265.3 | extracted layout, ring bench |
| Highest frequency, band 15 at vdd − 0.5 V (MHz) | ≥ 750 | 1432.4 | 1110.7 | 1859.7 | extracted layout, ring bench |
| Least band overlap (%) | ≥ 10 | 75.3 | 76.5 | 75.2 | extracted layout, ring bench |
| Random jitter at 750 MHz, 10 kHz to 25 MHz (ps) | ≤ 12 (ss), stretch ≤ 10 (tt) | 4.371 | 5.959 | – | model, estimate |
| Jitter for 20 mV of ripple at 1 MHz (ps) | printed | 71.45 | 79.41 | 95.92 | model, estimate |
| Power at 750 MHz (mW) | ≤ 14 (tt) | 4.024 | – | – | extracted layout, loop's transistor run |
| Reference spur at 750 MHz, worst of 8 mismatch samples (dBc) | ≤ −35 | −90.85 | −91.93 | −95.66 | extracted layout (Kvco), pump bench |
| Static phase error (ps) | ≤ 150 | 21.92 | 30.14 | 20.32 | schematic, loop's settling run |
| Bandwidth at N = 8 and 15 (MHz) | 1.5 to 3.5 | 2.143, 2.331 | 1.908, 1.769 | 2.663, 2.498 in band 5 | model |
| Phase margin at N = 8 and 15 (°) | ≥ 50 | 64.43, 63.68 | 64.92, 65.62 | 62.55, 63.03 | model |
| Cold start to lock, bring-up code (µs) | ≤ 25 | 8.50 | 8.66 | 8.50 | model |
| clk_out duty cycle at 750 MHz, over 10 mismatch samples (%) | 45 to 55 | 47.57 to 48.54 | 47.66 to 48.93 | 47.77 to 48.63 | extracted layout, buffer bench |
| Loop locked on transistors at 750 MHz, N = 15 | 1 | 1 | 1 | 1 | loop, both runs |
| Model against transistors, phase step (%) | ≤ 20 | 12.33 | 13.95 | 10.96 | model against the loop's transistor run |
| Bring-up code locks at N = 8 and 15, and reports an exhausted search | 1, 1 | 1, 1 | 1, 1 | 1, 1 | model |
| Logic bench failed checks, exhaust flagged, reset unknowns | 0, 1, 0 | 0, 1, 0 | – | – | Icarus |
| Logic after the stock flow: violations, setup and hold slack (ns), derate (%) | 0, ≥ 0, ≥ 0, ≥ 5 | 0, 0.315, 0.086, 5.0 | – | – | OpenROAD flow, its slow and fast corners |
| d ln f/d vdd at 750 MHz, current path and ring free (1/V) | ≤ 0.05 | **0.0701** | **0.0599** | **0.1008** | extracted layout, model bench's pair at vdd ± 10 mV |
| Largest d ln I/d vdd of the bias's unit currents, 1.71 to 1.89 V (1/V) | ≤ 0.05 | 0.0337 | 0.0400 | 0.0341 | schematic, bias bench |
| Fractional I_core noise at 1 MHz, VI and source (1e-15/Hz) | ≤ 1.2 | 0.542 | 0.868 | 0.381 | schematic, noise bench |
| VI sinks' least V_DS − V_DSAT, 0.45 V to vdd − 0.5 V (V) | ≥ 0.1 | 0.184 | 0.176 | 0.219 | schematic, noise bench |
| UP to DN, 0.45 V to vdd − 0.4 V, worst of 8 samples (%) | ≤ 5 | 2.58 | 2.39 | 2.73 | schematic, pump bench |
| Held band: least room of the bandwidth (MHz), least margin (°) | 1.5 to 3.5, ≥ 50 | 1.719, 63.41 | 1.702, 63.25 | 1.616, 61.62 | model, held locks from ring runs at both extremes |
| Loop locks from vctrl at vdd − 0.4 V | 1 | 1 | 1 | 1 | model |
| Buffer current with en low, worst of 10 samples (µA) | ≤ 10 | 0.0021 | 0.034 | 0.0005 | schematic, buffer bench |
| Ring core alone, band 15 over band 0 at one gate voltage | ≥ 1.875 | 3.810 | 3.575 | 3.947 | extracted layout, ringcore bench |
| vmode: lowest and highest frequency (MHz) | ≤ 400, ≥ 750 | 31.9, 1433.9 | 86.8, 1108.6 | 9.8, 1835.6 | extracted ring at held VRING with schematic vreg at DC, vmode bench |
| vmode: least band overlap (%) | ≥ 10 | 75.0 | 81.8 | 70.8 | vmode bench |
| vmode: band 0 and band 15 at vmid (MHz) | ≤ 377, ≥ 795 | 68.7, 1210.6 | 149.4, 910.4 | 25.6, 1575.6 | vmode bench |
| vmode: held band, least room of vctrl (mV) | ≥ 50 | **−100.0** | **−100.0** | **−100.0** | vmode bench, both temperature extremes |
| vmode: bandwidth at N = 8 and 15 (MHz) | 1.5 to 3.5 | 1.862, 2.117 | 1.532, 2.050 | 2.902, 2.243 | model with the vmode fit |
| vmode: phase margin at N = 8 and 15 (°) | ≥ 50 | 65.32, 64.53 | 66.60, 64.12 | 61.74, 63.60 | model with the vmode fit |
| vmode: cold start to lock, bring-up code (µs) | ≤ 25 | 8.86 | 9.02 | 8.70 | model with the vmode fit |
| vreg: regulation loop's unity frequency (MHz) and margin (°) | ≥ 20, ≥ 45 | 27.04, 63.2 | **17.32**, 66.0 | 39.64, 61.2 | schematic, vreg bench |
| vreg: current (mA) | ≤ 0.5 | 0.377 | 0.268 | 0.491 | schematic, vreg bench |
| vreg: noise at VRING at 1 MHz (nV/√Hz) | ≤ 4 | **18.95** | **23.07** | **17.79** | schematic, vreg bench |
| vreg: largest over smallest k | ≤ 1.5 | 1.325 | 1.471 | 1.216 | schematic, vreg bench |
| vreg's load on VRING in the current mode (pF) | ≤ 0.3 | 0.196 | 0.197 | 0.197 | schematic vreg, ring bench |
| vmode loop locked on transistors at 750 MHz, N = 15 | 1 | 1 | – | – | `make loop-vmode` at 2e4b45d, outside CI |

At ff the search for N = 15 keeps band 5 or band 6, depending on where the fb edges fall in its count, so the bandwidth there was 2.498 MHz in band 5 in this run and 2.924 MHz in band 6 in the clean-clone CI run of caf8c90. The datasheet gives what the PFD's gain of about 1.2 near lock does to these model figures on transistors.

The whole transistor loop took about 40 CPU-minutes a corner under CI's load, so the loop bench makes the two runs that the specification allows in its place (`doc/notes/loop-two-runs.md`). The settling run has the transistor bias, pfd, cp and lf with the behavioural oscillator and divider fitted at the corner, and runs 2.5 µs after a 0.5 ns phase step. The transistor run has every block as transistors, starts in lock with the same step, and runs 12 reference cycles, in which it must show one fb edge for each reference edge and a correction of the right sign. The loop counts as locked only when both runs pass. The static phase error comes from the settling run, and the power and the model's agreement from the transistor run.

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench combines the ring's impulse sensitivity from small charge kicks with .noise of the ring devices, the current path (bias, VI and source legs), the pump and the filter resistor, each taken through the fitted loop (`doc/notes/jitter-estimate.md`). The divider and buffers enter as the budget's 2 ps allowance. The supply-ripple figure follows the ring's supply sensitivity, which fell from 0.365/V at tt to 0.0701/V when the gate line was raised, the legs were cascoded and the bias's sinks were cascoded, but still misses the project's 0.05/V (`doc/notes/vi-supply-rejection.md`).

In the clean-clone CI run of 5350487, with an empty HOME, `make test` took 173.2 CPU-minutes and the whole of `.ci/run` 33 min 30 s on 8 cores, against the 180 CPU-minute and 35-minute lines. With vreg and the vmode benches, the clean-clone run of caf8c90 took 212.7 CPU-minutes and 43 min 41 s, on a host shared with two other simulations, so both lines are listed as missed (`ci_budget` in `signoff/pending`). The ring runs start their operating points from nodesets, the ring bench sizes its band table from the DAC bits' measured weights, and the loop, gain and model benches at a corner share one fit of the blocks (`doc/notes/bench-cpu.md`). The filter fault reruns the short gain bench, which reads back the spec stage's ring runs and PFD fit, since neither holds the filter.

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at ss (model, estimate)](doc/img/phase_noise_ss.png)

![Tuning curves at tt, ss and ff on the extracted ring](doc/img/tuning_corners.png)

The rows that are not met yet, and the parts that are not built yet, are listed in `signoff/pending`, which CI prints. Every row of the specification is met at every corner. The open rows are the project's supply sensitivity and, in the fallback mode, vreg's unity frequency at ss, vreg's noise and the vmode band held across temperature. The datasheet's plots section explains each plot and adds phase noise at tt and the cold start.

## Current feed against the fallback mode

The same extracted ring and loop were run at 750 MHz (N = 15) with the current feed and in the voltage-fed fallback mode, each with its own feed's noise (`make compare` at 9913217, bench `compare` in `studies/pll.toml`, schematic bias, vi, vreg and buffer; `doc/notes/mode-comparison.md`). Every figure is an estimate from the ring's impulse sensitivity and `.noise`, and the difference is printed, not held to a line.

| Figure | tt, current | tt, vmode | ss, current | ss, vmode |
|---|---|---|---|---|
| Random jitter, locked, 10 kHz to 25 MHz (ps) | 4.397 | 19.716 | 5.967 | 21.910 |
| L(100 kHz), free-running (dBc/Hz) | −72.3 | −52.7 | −72.2 | −55.3 |
| L(1 MHz), free-running (dBc/Hz) | −99.5 | −83.5 | −98.2 | −84.1 |
| feed's share at 100 kHz and 1 MHz (%) | 98.7, 93.9 | 99.8, 99.1 | 98.2, 95.2 | 98.6, 97.6 |
| ring's devices alone, L(100 kHz), VRING held in vmode (dBc/Hz) | −91.0 | −76.1 | −89.7 | −75.3 |
| d ln f/d vdd at DC and 1 MHz (1/V) | 0.070, 0.059 | 0.410, 0.340 | 0.059, 0.047 | 0.287, 0.370 |
| ring's own supply term (1/V) | 0.001 | −0.389 | −0.007 | −0.406 |
| Power of bias, vi, vreg, ring and buffer (mW) | 3.83 | 4.50 | 3.27 | 3.72 |

With VRING held exactly, the ring's own devices are about 14.4 to 14.9 dB quieter at 100 kHz when current-fed, more than the 4 to 6 dB that Grözing and Berroth measured with their source's noise included (section IV). The whole-mode gap of about 17 to 20 dB is set by vreg, whose OTA puts 19 to 23 nV/√Hz on VRING at 1 MHz against its 4 nV/√Hz budget (the vreg_noise row is pending), so it describes this regulator rather than one at its budget. The ring's PMOS bodies on vdd give vmode a supply term of about −0.4/V that the current feed does not have.

![Phase noise by source in both modes](doc/img/mode_phase_noise.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| bias | `spice/bias.spice` | vdd vss en fast i_vi i_cp i_reg vmid |
| pfd | `spice/pfd.spice` | vdd vss ref fb up upb dn dnb ref_late fb_late |
| cp | `spice/cp.spice` | vdd vss en preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 |
| lf | `spice/lf.spice` | vctrl vc1 vss |
| vi | `spice/vi.spice` | vdd vss en fast vmode i_vi vctrl vgp vcas |
| ring_osc | `spice/ring_osc.spice` | vdd vss en b3 b2 b1 b0 vgp vcas vring tap |
| buffer | `spice/buffer.spice` | vdd vss en in clk_out clk_div |
| div23 | `spice/div23.spice` | vdd vss clk p modin modout out |
| vreg | `spice/vreg.spice` | vdd vss en fast b3 b2 b1 b0 i_ref vctrl vring vgp |

`spice/div.spice` chains the three 2/3 cells (N = 8 + 4·n2 + 2·n1 + n0) and `spice/pll.spice` is the whole analog loop. Both are included by the benches and are not cells of their own. The pfd's late taps are ref and fb delayed about 1 ns, for the logic's phase test, and pll brings them out with up, dn and fb for the logic (its pins are in the datasheet).

The logic is in `rtl/` (top `pll_ctrl`, described in `doc/logic.md`), the bring-up code and its co-simulation harness in `firmware/` (`doc/firmware.md`), and the behavioural model, its fit code and its Verilog-A, in `model/` (`doc/model.md`).

## Benches

| Bench | Script | What it prints |
|---|---|---|
| ring | `benches/ring.py` | f_low_mhz, f_high_mhz, overlap_pct over 16 bands at vctrl 0.45 V and vdd − 0.5 V; f0_vmid_mhz, f15_vmid_mhz; vring_v and triode_margin_v at 940 MHz, and vring_750_v and triode_margin_750_v at 750 MHz |
| temperature | `benches/temperature.py` | the ring's speed-up at a fixed current from −40 to 125 °C, and hold_margin_mv for a band chosen at vmid at one temperature extreme and held at the other, at N = 8 and 15 |
| noise | `benches/pathnoise.py` | fractional I_core noise at 1 MHz from the bias and from the VI with the source legs (.noise), the largest device, I_unit's span over the compliance range, the gate-line pole, and vi_sink_margin_v, the VI sinks' least V_DS − V_DSAT from 0.45 V to vdd − 0.5 V |
| buffer | `benches/duty.py` | duty_pct of clk_out at 750 MHz (N = 15) in the band that the search picks, found by a vctrl search, with f_out_mhz, band, vctrl_v, div_duty_pct for clk_div, off_current_ua of the buffer with en low, and cpu_s |
| divider | `benches/divider.py` | miscounts over N = 8 to 15 at 1.3 times the ring's fastest frequency, f_high_mhz from a ring run at the same corner |
| preset | `benches/preset.py` | vctrl_error_mv and i_unit_error_pct at the first band count, from every node at 0 V |
| bias | `benches/bias.py` | settle_ns after en with fast high, the unit currents over temperature, vmid, and the largest d ln I/d vdd of the unit currents over 1.71 to 1.89 V |
| pfd_late | `benches/pfd_late.py` | the late taps' delay and their mismatch |
| model | `benches/loop.py model` | bandwidth and phase margin at N = 8 and 15, and at the lock voltage of a band chosen at one temperature extreme and held at the other (bw_held_mhz, pm_held_deg), lock_us from a cold start under the bring-up code, fw_locked, fw_exhaust_reported, fw_saturated_0p05_reported (band 15 saturated 0.05% slow), top_start_locked from vctrl at vdd − 0.4 V, the jitter estimate by source, ripple_jitter_ps and supply_sensitivity_per_v (d ln f/d vdd at 750 MHz) |
| gain | `benches/loop.py gain` | bw15_mhz and pm15_deg at N = 15 in the band that the search picks, from the model's search fit alone (the fit of the loop bench), with the fitted R, C1 and C2; the short bench that the filter fault reruns |
| loop | `benches/loop.py loop` | a phase step at N = 15 in two runs: locked from both, spe_ps and spe_slope_ps from the settling run (behavioural oscillator and divider), power_mw and agree_pct (against the model's run of the same step) from the transistor run |
| pump | `benches/pump.py` | spur_dbc over 8 mismatch samples from kvco_mhz_per_v (in the band that the search picks for N = 15) and ripple_uv from a run at phase_offset_ps, where the pump's net charge is zero, beside the interpolated ripple; updn_mismatch_pct, the worst UP to DN gap from 0.45 V to vdd − 0.4 V; cpu_s |
| compare | `benches/compare.py` | the current feed against the fallback mode at 750 MHz, by source, with L(100 kHz), L(1 MHz), d ln f/d vdd and power in each mode; in `studies/pll.toml`, never part of the sign-off run (`make compare`, `doc/notes/mode-comparison.md`) |
| logic | `benches/logic.py` | failures, exhaust_flagged and reset_unknowns from the logic's self-checking testbench in Icarus |
| cosim | `firmware/cosim_smoke.py` | the bring-up code in its d_cosim harness with digital stimuli, logic only |
| flow | `benches/flow.py` | route_violations, setup_slack_ns, hold_slack_ns and derate_pct of the logic after the stock OpenROAD flow on sky130hd, at its slow and fast corners (`doc/notes/logic-flow.md`) |
| tuning | `benches/tuning_plot.py bench` | the tuning curves of bands 0, 3, 7, 11 and 15 for the datasheet plot; no row uses it, so `signoff run` leaves it out |
| vreg | `benches/vreg.py` | the fallback mode's regulation loop broken at vgp (loop_unity_mhz, loop_margin_deg, the worse of band 10 at vmid and the 400 MHz point), current_ma over bands 0 and 15 at both ends of vctrl, current_fast_ma, off_leak_ua into vgp with en low, settle_mv of the band reference 160 ns after a four-band step with fast high, noise_1mhz_nv and noise_100khz_nv at VRING, and k_ratio of dVRING/dvctrl (`doc/notes/vreg-design.md`) |
| vmode | `benches/vmode.py` | the voltage-fed mode: f_low_mhz, f_high_mhz, overlap_pct, f0_vmid_mhz and f15_vmid_mhz from vreg's regulated VRING at DC and the ring run at held VRING; shortcut_error_pct against the whole chain with vreg regulating the running ring (bands 0, 8 and 15 at vmid); hold_margin_mv for a band held across temperature; the vmode fit (`vmode_fit.json`) and the model's bw8_mhz, bw15_mhz, pm8_deg, pm15_deg, lock_us, fw_locked and fw_exhaust_reported in vmode (`doc/notes/vmode-bench.md`) |
| ringcore | `benches/ringcore.py` | span_ratio of band 15 over band 0 on the extracted ring core alone, vgp held at the voltage of one source leg at 80 uA, with f0_mhz, f15_mhz and vgp_v (`signoff/ring_osc.toml`) |

Every bench simulates the blocks at the corner through the netlists that signoff hands it, so the model's fit moves with any change to a block. Each command bench exits non-zero when a simulation fails or a figure can't be read.

## Running it

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45, Icarus Verilog, Verilator, OpenVAF, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module, a C compiler and the SKY130 PDK under `$PDK_ROOT`.

```
make loop     # the loop bench at tt: lock figures, and doc/img/lock_tt.png
make test     # measurement tests, the GDS, then signoff run on every configuration in signoff/, with the CPU time it took
```

`make loop` always draws the plot when the run left its files, and then exits non-zero, naming the rows, if any row was missed or not measured. Both install the Python packages of `requirements.txt` first. `.ci/run` calls `make test`. Single benches run with `make ring`, `make temperature`, `make noise`, `make buffer`, `make divider`, `make preset`, `make bias`, `make model` and `make pump` (typical corner), `make flow`, or `signoff sim signoff/pll.toml BENCH --corner ss`.

These targets are run outside CI and their results are recorded in the documents:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specified ranges (`doc/crossings.md`) |
| `make tuning` | the tuning bench at tt, ss and ff, and `doc/img/tuning_corners.png` |
| `make phase-noise` | the model bench at tt and ss, and the phase-noise plots by source |
| `make cold-start` | the model bench at tt, and the cold-start plot |
| `make datasheet-plots` | the three above from one model run at tt and ss and one tuning run |
| `make layout-image` | the GDS, and `doc/img/ring_osc_layout.png` |
| `make loopstep` | the open-loop time-step runs of `doc/notes/loop-step.md` |
| `make cosim` | the d_cosim harness in `build/cosim`, and its smoke decks |
| `make ring-noise` | the ring at tt with seeded device noise, against the jitter estimate's ring term (`doc/notes/jitter-estimate.md`) |
| `make loop-vmode` | the loop bench's settling and transistor runs in vmode at tt, or at `CORNER=ss` and the others (`doc/notes/loop-vmode.md`) |

Each plot names the make target and the commit it was drawn at.

## Layout

ring_osc is the one drawn block. `make gds` draws it into `build/gds/ring_osc.gds` from `layout/ring_osc.py`, and `signoff run signoff/ring_osc.toml` (after `make gds`) runs DRC, LVS and extraction on it and the ringcore bench on the extracted core. The drawing, its results and the failures met on the way are in `doc/notes/ring-layout.md`.

The loop configuration simulates the extracted ring in every bench that holds it. The drawn core carries low-threshold source legs and 48 µm cascode switches in two fingers, and its vcas pin comes from the VI. Its frequency over the wire-loaded schematic's, on the core alone at the same vgp and vcas (scratch decks at fea43c1, `doc/notes/ring-extracted.md`):

| Corner | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| tt | 0.957 | 0.958 | 0.959 |
| ss | 0.963 | 0.964 | 0.965 |
| ff | 0.944 | 0.944 | 0.944 |

The ring bench at ss gives the same 0.963 to 0.965 on f_low, f_high and the vmid figures. Benches that need a source leg alone take it from the ring's schematic, because the extraction is flat.

![ring_osc layout](doc/img/ring_osc_layout.png)

## Development deck

`dev/behavioural_loop.cir` is a development deck, not part of the product. It closes the same loop on behavioural stand-ins and was used before any transistor existed, to check the loop's polarity, the preset at vmid and the lock test.

## Documents

- `doc/datasheet.md` is the IP's datasheet, with every row's figure at each corner and the plots.
- `doc/crossings.md` records the crossings runs, and `doc/release.md` the release check.
- `doc/design_review.rst` keeps the findings of the reviews of the plan and what covers each.
- `doc/logic.md`, `doc/firmware.md` and `doc/model.md` describe the logic, the bring-up code and the model, and `doc/notes/logic-flow.md` the logic's flow.
- `doc/notes/` holds a short note for each design failure met so far, with its cause and fix, and the records of the runs behind the design choices.
