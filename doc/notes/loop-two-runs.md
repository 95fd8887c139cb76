# Loop: the settling run and the transistor run

The whole transistor loop took 25 to 30 CPU-minutes a corner on a quiet machine and about 40 under CI's load (`doc/notes/loop-runtime.md`). Because that is over 30 minutes a corner, the specification lets two runs stand in for it: a settling run with a behavioural oscillator and divider fitted at the corner, and at least ten reference cycles on transistors alone, started in lock, which must show the right count and a correction of the right sign. The loop bench (`python3 benches/loop.py loop`, bench `loop`) now makes both runs after its fit, and then runs the model's phase step for the agreement row.

## Transistor run

Every block is transistors (`spice/pll.spice` with the wire loads, 18 ps trap step from `doc/notes/loop-step.md`). The run starts at N = 15 in the band that the fit's search picks, with vctrl and vc1 at the fitted lock voltage by `.ic` and the pump off. A short open run of 111 ns measures f_open from the clk_out edges after 60 ns and finds an fb edge after 70 ns that leaves the PFD idle (`doc/notes/loop-start-phase.md`). The closed run repeats the same deck up to that edge, drops one reference edge, enables the pump, and restarts the reference 0.5 ns ahead of the next fb edge. It then runs 12 reference cycles, so it holds 13 phase errors.

The bench checks two things in this run:

- Count (`tr_count_ok`). Every reference edge after the close has exactly one fb edge within half a reference period, and the mean clk_out period over the last five reference cycles is within 0.1% of T_ref / 15.
- Sign (`tr_sign_ok`). The phase error shrinks at each of the first three edges and ends under half the step, and the mean vctrl over the first three cycles has moved from its mean over the half cycle before the step in the direction that, with the fitted Kvco, removes the error.

At ss a run of 10 cycles failed the count check. Its last five cycles were 0.124% fast, because the phase error was still falling by 16 ps a cycle towards the trough of its undershoot (−150 ps near the 11th edge with the pump code of the new table). With 12 cycles the window sits across the trough and reads −0.039%. The count itself was right in both.

## Settling run

The bias, pfd, cp and lf subcircuits are the ones in `spice/`, connected as in `spice/pll.spice`. The oscillator, buffer and divider are replaced by `model/vco.va` with the fit's cards, and its `scale` is set so that at the lock voltage it runs at the f_open of the transistor run. The VI is replaced too, but its loads stay. The VI's input diode sits on i_vi, and a copy of its transconductor branch (XMgm, XRgm and the fold diode) sits on vctrl, because that gate is most of the capacitance on vctrl besides the filter. The model's fb drives the transistor PFD directly with its sharpness raised to 200 and its output time constant cut to 10 ps. Its rise time from 10% to 90% is then 57 to 60 ps, against 50 to 71 ps for the divider in the transistor run, and the bench stops if it exceeds 100 ps or does not reach the rails within 5%.

The oscillator holds its frequency while the pump is off, so its fb edges are known before the run. One reference edge 0.5 ns ahead of the first fb edge brings the PFD to idle, the pump is enabled half a cycle later, and the reference then runs 0.5 ns ahead of the second fb edge. The run lasts 2.5 µs after the pump is enabled and then ten more reference cycles, and the lock test of the old bench (`lock_figures`) reads its last ten cycles.

This run needs tighter tolerances than the transistor run. At ngspice's default reltol of 1e-3, vctrl converges only to about 1 mV, and 1 mV held for one cycle moves fb by about 16 ps at 595 MHz/V. The first settling runs at tt therefore ended with the error wandering by 7 to 40 ps from cycle to cycle, and a time step of 50 ps, breakpoints every 10 ps around the edges or Gear integration did not help. At reltol 1e-4 and vntol 0.1 µV, with a maximum step of 1 ns, the tail is smooth to about 0.5 ps and follows a run at reltol 1e-5 within 1 ps, in about 40% of its time points. The model deck of `modelfit.phase_step` still runs at the default reltol, which is probably why its tail is not flat (`doc/notes/loop-agreement.md`). We have not tried it there.

## Figures and their runs

| Figure | Run |
|---|---|
| locked | 1 when the settling run passes the lock test and the transistor run passes the count and sign checks |
| spe_ps, spe_slope_ps, wander_ps, period_error_pct, settle_locked | settling run, behavioural oscillator and divider |
| power_mw | transistor run, mean over its last ten reference cycles |
| tr_count_ok, tr_sign_ok, tr_phase_errors_ps, tr_period_error_pct, tr_vctrl_move_mv | transistor run |
| agree_pct | model against the transistor run |
| settle_agree_pct | model against the settling run, printed only |

agree_pct compares the model's phase step with the transistor run's 13 errors, edge by edge, as a share of the 0.5 ns step (`measure.offset_gap_pct`). Each trajectory is taken from a settled value first. The transistor run is far too short to settle, so its settled value is the mean of the settling run's last ten errors, which comes from the same PFD and pump. The model's is the mean of its own last ten. The largest gap comes at the eighth edge at tt and ss (40 and 48 ps, where the transistor loop's undershoot is deeper than the model's) and at the second edge at ff (49 ps), all well inside the 13 edges, so the row reads the step response and not the settled tail.

## Results

All figures are from `signoff sim signoff/pll.toml loop --corner CORNER` in this worktree, with up to eight other simulations sharing the machine. The transistor run is the schematic, and the settling run is the schematic of bias, pfd, cp and lf with the behavioural oscillator and divider fitted to the schematic at the corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage, pump code | 8, 0.90792 V, 3 (14.63 µA) | 13, 0.82670 V, 2 (8.84 µA) | 5, 0.90659 V, 3 (19.76 µA) |
| f_open against 750 MHz (transistor open run) | −0.0026% | +0.1252% | −0.2223% |
| first ref and fb edges of the open run | 1.116 ns, 18.441 ns | 1.134 ns, 19.493 ns | 1.103 ns, 16.376 ns |
| transistor run: phase errors (ps) | 491.8 395.8 276.2 170.7 83.0 19.6 −24.4 −50.2 −65.4 −73.2 −76.4 −76.2 −74.2 | 490.7 395.3 277.7 164.4 66.3 −10.7 −66.4 −104.6 −127.6 −140.6 −147.3 −149.8 −149.5 | 492.4 416.8 319.9 235.4 167.8 118.3 81.5 55.7 37.5 21.7 12.3 7.8 4.1 |
| tr_count_ok, last five cycles' period | 1, −0.018% | 1, −0.039% | 1, −0.045% |
| tr_sign_ok, vctrl move | 1, +6.8 mV | 1, +4.3 mV | 1, +8.5 mV |
| power_mw (transistor run) | 4.543 | 3.765 | 5.210 |
| locked | 1 | 1 | 1 |
| spe_ps (settling run) | 16.24 | 15.64 | 11.66 |
| spe_slope_ps (settling run) | 0.0003 | 0.0230 | 0.0006 |
| wander over the last ten cycles (settling run) | 0.33 ps | 0.21 ps | 0.06 ps |
| model_spe_ps | 7.43 | 10.43 | 17.01 |
| agree_pct | 8.04 | 9.49 | 9.85 |
| settle_agree_pct | 7.96 | 16.37 | 11.93 |

The ff column comes from a run with a settling time of 1.5 µs, made before the settling time was raised to 2.5 µs. Its tail was already flat (0.0006 ps a cycle), so the longer run would change its figures by a fraction of a picosecond, but it has not been run. The transistor runs, the fit and f_open do not depend on the settling time, and at tt they came out the same in both runs to the last printed digit. With 1.5 µs the tt run gave spe_ps 17.12, a slope of 0.1078 ps a cycle (over the row's 0.1), and agree_pct 8.70, and the ss run gave spe_ps 24.40, a slope of 0.4907 ps a cycle and agree_pct 8.46.

The transistor run and the settling run agree closely over the step itself. At tt the settling run's first eleven errors are 516.6, 407.4, 279.7, 168.0, 80.7, 17.5, −24.9, −49.6, −62.3, −67.9 and −69.8 ps against the transistor run's 491.8 to −76.4 ps above. The settling run's step comes out 17 ps over 0.5 ns, because the model's fb output lags its phase by the time constant of its output, and the transistor run's 8 ps under, because the bench predicts the fb edge after the idle one from f_open. Both are inside the bench's 50 ps check. The settled error of the settling run (−16.2 ps at tt) is close to that of the last whole transistor run at tt (−14.6 ps at the end of 1.5 µs, clean-clone run).

| CPU (s) | tt | ss | ff |
|---|---|---|---|
| fit | 288 | 262 | 391 |
| transistor open run (111 ns) | 163 | 153 | 173 |
| transistor closed run (about 340 ns) | 492 | 400 | 519 |
| settling run | 427 (2.5 µs) | 336 (2.5 µs) | 271 (1.5 µs) |
| model | 4 | 4 | 3 |
| whole bench (cpu_s) | 1374 | 1155 | 1356 |

These are the bench's own figures for each part (CPU of its child processes) with three to eight simulations sharing the machine, so they sit well above what the same runs take alone. The ss run at 1.5 µs took 1072 s in all (fit 242, open 173, closed 409, settling 246). The whole bench is near 19 to 23 CPU-minutes under this load, against 40 for the whole transistor loop under CI's load, and still above the 12-minute aim. The two transistor runs cost 550 to 690 s of it, because the closed run must repeat the open run's first 90 ns, and the settling run of 2.5 µs costs 340 to 430 s. The settling run takes about 11,000 time points a microsecond at reltol 1e-4, against about 57,000 for the transistor runs at their 18 ps step, and each of its points costs a little over half as much.
