# Logic through the stock OpenROAD flow

The logic goes through the OpenROAD-flow-scripts flow installed at `$FLOW_HOME`, unchanged, on sky130hd. The project holds only `flow/config.mk` and `flow/pll_ctrl.sdc`, and the flow bench (`benches/flow.py`, bench `flow`, `make flow`) runs it with one make call into `$FLOW_HOME`. DESIGN_CONFIG points at our config, WORK_HOME at `orfs/` in the bench's own folder, and NUM_CORES is 1, so nothing is written under `$FLOW_HOME`.

## Setup

The RTL is read by Yosys's built-in slang front end (`SYNTH_HDL_FRONTEND = slang`), which takes every `rtl/*.sv` in one call and handles the escaped port `\ref `. The flow repairs and times two corners, `CORNERS = slow fast`:

| Corner | Liberty | Why this view |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | the kit's slowest view at a hot temperature; it has none at 1.71 V or 125 °C, and 1.60 V is the pessimistic side of our ss supply |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | −40 °C as in our ff corner, at a supply above its 1.89 V |

The floorplan is set by a core utilisation of 35% with a placement density of 0.6, which gives a die of 140 × 140 µm. The design has 923 cells (141 flip-flops, 25 clock buffers, 44 repair buffers) with 7779 µm² of cell area, 42% of the core. HOLD_SLACK_MARGIN is 0.1 ns, so hold is repaired with some room for the difference between the flow's estimates and its final extraction.

`buffer_ports` picks `clkdlybuf4s15_1`, a delay cell of 0.33 ns at slow, for every port by default. On up and dn that delay adds to the data path of the phase test, so the config gives it `-buffer_cell sky130_fd_sc_hd__buf_2` through BUFFER_PORTS_ARGS.

## Constraints

ref is timed at 50 MHz. fb is 50 MHz in lock, but the band search counts it with vctrl at vmid in every band, and band 15 at vmid reaches 1387 MHz at ff (extracted ring), which is 173 MHz at N = 8. The fb domain and its late tap are therefore timed at 200 MHz. Every input and output is driven by a buf_2 and loaded with 10 fF. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. The on-chip variation derate is `set_timing_derate -early 0.95` and `-late 1.05`, which covers cell and net delays.

| Paths | Constraint | Reason |
|---|---|---|
| bus inputs | input delay 6 ns max, 1 ns min, against ref | the bring-up bus is driven from ref's domain |
| every output | output delay 6 ns max, 0 min, against ref | bus_rdata and status go to the bus, the codes to analog blocks |
| rst_n | max delay 5 ns, no hold | asserts at once and is released by pll_reset_sync, so only its delay to the two flops matters |
| up, dn | max delay 1 ns, no hold | sampled by ref_late and fb_late on purpose; the delay to the sampling flop moves the phase test's threshold |
| fb to ref | max delay 5 ns ignoring clock latency, no hold | the falling-edge synchroniser reads a valid Gray count only if each change reaches it before the next, within one fb period |
| ref_late, fb_late to ref | max delay 5 ns ignoring clock latency, no hold | single-bit samples into a two-flop synchroniser; the short bound leaves the first flop most of its cycle |
| ref to fb, ref_late, fb_late | max delay 5 ns ignoring clock latency, no hold | the synchronised reset clears the fb reset synchroniser and the phase test's flops at once, and a release near their clock edge is resolved by the flops after them |

up is given an input delay of 0 against ref and dn against fb, which launch them, and rst_n against ref. Without an input delay OpenSTA leaves a port unclocked, and a `set_max_delay -from` on it then times nothing.

No clock groups or full false paths are used, so every crossing keeps its bound.

## How the bench reads the design

After the flow, an OpenROAD session loads `6_final.odb` with the flow's `6_final.sdc` and its extracted `6_final.spef` in both corners, with clocks propagated. It prints the worst setup and hold slack of each corner over every path group (recovery and removal included) and the slew and capacitance violations. The DRC count comes from the detailed router's metrics at its last iteration, together with the antenna violations it found.

The derate is read back from the timer. The worst setup and hold paths of each corner are reported at nine digits, the derate is removed, and the same paths are reported again. The delay inside the block, from the launching port to the endpoint with the clock tree included, is compared between the two, and derate_pct is the least of the late excess and the early shortfall. The parsing is tested in `tests/test_flow.py`.

## Results

`signoff sim signoff/pll.toml flow` at 8b6b44f:

| Figure | Slow | Fast | Bench figure | Limit |
|---|---|---|---|---|
| DRC errors after routing | | | 0 | |
| Antenna violations | | | 0 | |
| Slew and capacitance violations | | | 0 | |
| route_violations | | | 0 | 0 max |
| Setup slack (ns) | 0.315 | 0.666 | 0.315 | 0 min |
| Hold slack (ns) | 0.176 | 0.086 | 0.086 | 0 min |
| Derate read back (%) | 5.000 | 5.000 | 5.000 | 5 min |
| check_setup warnings | | | 0 | |

The worst setup path at both corners is dn to its sampling flop under the 1 ns bound. The worst hold is the removal check from the fb reset synchroniser to the fb counter's flops. The Gray crossing has 3.7 ns of slack against its 5 ns bound at slow, with the data at 0.87 ns.

The flow took 206 s and 207 CPU-seconds, and the whole bench 209 s and 210 CPU-seconds on one core. Most of it is the router's pin access, about 55 s, which runs once in global routing and again in detailed routing (104 s in all).

## What the figures leave out

Sign-off doesn't time this layout, because the configuration is of kind models. The figures are the flow's own: its Liberty views, its RCX extraction (one SPEF at nominal RC for both corners), and the SDC as the flow wrote it back.

At slow, dn reaches its flop 0.21 ns after fb_late reaches the flop's clock, and 0.07 ns at fast (up is alike). The phase test's threshold is lower by that much, about 0.8 ns at ss and 0.55 ns at ff instead of the 1.0 and 0.6 ns in "PFD late taps for the phase test" (section Results), and it moves alike for fb late and early. A locked loop's static phase error of tens of picoseconds stays well clear of it.

## Failures on the way

- The first run left up_seen and dn_seen's D pins unconstrained in check_setup, because up, dn and rst_n had no input delay and the max delay from an unclocked port timed nothing. Each now has an input delay against the clock that launches it.
- `report_worst_slack -corner` is not a keyword in this OpenROAD, which works in scenes. The bench uses `find_timing_paths -scenes`.
- `sta::max_fanout_violation_count` stopped OpenROAD with signal 11 in the bench's session, where no fanout limit is set. The bench counts slew and capacitance violations only.
- The first derate read-back took the path's delay from the launching flop's Q pin. For the worst hold path that is a single 2.5 ps wire, and for a Q pin that abuts the next D pin it is zero, so the ratio is now taken from the launching port with the clock tree included.
- The JSON path report rounds times to four digits, which on a 0.3 ns path moves the read-back derate by up to 0.03 points either way, enough to read below 5%. The bench uses the text report at nine digits, which gives 5.000 to within 1e-5 points.
