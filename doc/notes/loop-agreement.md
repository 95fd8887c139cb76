# Loop: starting point from the model's fit, and agreement with the model

The transistor loop bench (`python3 benches/loop.py loop`) now takes its starting point from the model's fit instead of from its own transistor search. It first fits what it needs at the corner (`modelfit.make_search_fit`, see the model document). These are the pump, filter and PFD runs, the ring at vmid in each band that the logic's search for N = 15 asks for, and the tuning curve of the band it ends in. The band is `Fit.search_band(7)`, the start voltage is `Fit.lock_voltage(band, 750 MHz)`, and the pump code comes from the logic's table in `rtl/pll_icp_table.sv` through `modelfit.logic_icp_code`, which is the same path the model bench uses. The open-loop run of 20 reference cycles at that voltage then gives f_open, and the closed run is the 0.5 ns phase step described in `doc/notes/loop-start-phase.md`.

The former stand-in ran the search and a secant on the lock voltage in short open-loop runs of the whole-loop deck. It compared each band's frequency with 750 MHz directly, while the logic compares a rounded count of fb edges with 32. At tt this changes the band. Band 9 runs at 760.65 MHz at vmid, a count of 32.45 that reads 32, so the logic keeps it, and the stand-in moved on to band 10. The time steps in `doc/notes/loop-step.md` were chosen in band 10 at tt.

## Agreement with the model

After the closed run the bench runs `modelfit.phase_step` with the same band, start voltage, f_open, 0.5 ns lead, N = 15, stop time and pump code. The model's first reference edge comes about 5 ns into its run, some 90 ns earlier than in the transistor run, so it has a few more edges. We cut it to the transistor run's number of edges, so that edge k of both is k reference cycles after the step. Each trajectory is then taken from its own mean over its last 10 edges, and agree_pct is the largest gap between the two as a share of the 0.5 ns step (`measure.trajectory_gap_pct`). Both trajectories are saved in the run folder (`phase_error.txt` and `model_phase_error.txt`).

## Results

From `signoff sim signoff/pll.toml loop --corner CORNER`, schematic for the transistor run and the model fitted to the schematic for the model run, one run at each corner, with other simulations sharing the machine. ff has not been run with the fitted starting point.

| Figure | tt | ss |
|---|---|---|
| band, start voltage | 9, 0.85807 V | 11, 0.82763 V |
| pump code | 7 (21.94 µA) | 6 (17.77 µA) |
| f_open error against 750 MHz | 0.018% | 0.136% |
| locked | 1 | 1 |
| fb wander over the last 10 cycles | 0.58 ps | 2.16 ps |
| spe_ps (transistors) | 12.43 | 25.49 |
| slope over the last 10 cycles, transistors | 0.064 ps a cycle | 0.242 ps a cycle |
| model_spe_ps | 7.57 | 12.89 |
| slope over the last 10 cycles, model | 0.64 ps a cycle | −0.14 ps a cycle |
| agree_pct | 12.25 | 11.11 |
| cpu_s (whole bench) | 1714 | 1502 |

At tt the largest gap is at the fifth edge after the step. The transistor loop undershoots to −97 ps there, while the model reaches only −50 ps, two edges later. The transistor PFD's gain near zero offset is 1.22 against the model's 1 (see the model document), which fits a faster and less damped transistor response. From the tenth edge on, the two stay within 11 ps of each other.

At ss the largest gap is again at the fifth edge (56 ps). The transistor loop undershoots to −160 ps and the model to −106 ps, and from the tenth edge on they stay within 20 ps. The transistor run still ends on the tail (0.24 ps a cycle against the 0.1 of the spe_settled row), as in `doc/notes/loop-runtime.md`. The f_open error is larger at ss because the fit's ring runs use the ring bench's deck, and the loop deck's buffer and divider load the ring a little differently. The model starts from the measured f_open, so this does not enter agree_pct.

At tt the model's tail is not flat at the end of the run. Its error rises from −10.1 to −4.4 ps over the last 10 edges, faster towards the end, while the transistor run moves by only 0.6 ps there. At ss the model's last 10 edges scatter between −11.5 and −14.8 ps without a trend. We have not found the cause of either. Its settled value, and so agree_pct, is therefore uncertain by a few picoseconds, about 1% of the step.

## Run time

At tt the bench took 1714 CPU-s (28.6 minutes), over its 25-minute aim. Its closed run took 1353 s (ngspice's elapsed time in its log), the open-loop run 254 s, and the fit, the model build and the model run the remaining 107 s. At ss the bench took 1502 CPU-s, just over the aim (closed run 1115 s, open run 233 s, fit and model 154 s). The fit costs less than the former stand-in's 233 to 311 s (`doc/notes/loop-runtime.md`). The tt closed run is longer than the 1223 s of the earlier ss run at the same settling time, and we have not found why.

The transistor run is now 12 reference cycles long, and agree_pct compares the model with those cycles only, each taken from a settled value given from outside (`doc/notes/loop-two-runs.md`).
