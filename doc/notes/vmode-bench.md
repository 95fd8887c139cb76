# vmode bench

In vmode the ring's band inputs sit at 15, every source leg is on and vreg drives vgp so that VRING follows its reference. The ring's frequency is then one curve f(VRING), and the band table is a DC question: where vreg puts VRING for each band and vctrl. The vmode bench (`benches/vmode.py`) measures it that way, checks the result against the whole chain running, and fits the vmode oscillator for the model. Every figure below is from the schematic of bias, vi and vreg with the extracted ring, and vreg is `spice/vreg.spice` as taken from its own branch at d2872f4.

## Method

1. **Held ring.** The extracted ring runs at band 15 with VRING held by a bench source and vgp held at vdd, so the legs are off and the source carries the core current. Seven to nine runs span the regulated VRING of the compliance range's corners, 10 mV past each end (at the temperature extremes, the bands at vmid and the two targets, 20 mV past). Between runs, ln f and ln I_core follow a cubic through the four nearest runs. A run in the middle goes first, and the rough curve shifted through it sizes the others (`ring.run_points` with the held deck).
2. **vreg at DC.** bias, vi in vmode, vreg and a copy of the 19 legs form the regulation deck. Four corners (bands 0 and 15 at both ends of vctrl) are closed on a rough resistor load, which gives a straight estimate of VRING and vgp over band and vctrl. The legs' current over vgp is read on a grid. Every point of the table is then run with VRING and vgp held: two VRING values 4 mV either side of the estimate give vreg's output current and its slope, and a third operating point at a few probe points gives its slope in vgp. The regulated point is where vreg's current is zero while the legs carry the ring's own mean current at that VRING, from the held runs.
3. **Table.** f(band, vctrl) is the held curve at the regulated VRING. The rows read every band at 0.45 V, vmid and vdd − 0.5 V.
4. **Whole chain.** Bands 0, 8 and 15 at vmid run as the whole vmode chain: bias, vi, vreg regulating the running extracted ring, buffer and divider, started from the table's VRING and vgp. The frequency is taken over the last half of 12 periods, and VRING's drift between the two halves is printed. shortcut_error_pct is the largest gap to the table.
5. **Held band.** The same DC-plus-held-ring table is made at −40 °C and 125 °C at the corner's process and supply, at vmid in every band and near the vctrl that gives 400 and 750 MHz. The band that the search takes at vmid at one extreme is held at the other, as the temperature bench does for the current mode.
6. **Fit and model.** `model/vmodefit.py` fits the table into the model's oscillator (band frequencies at vmid, a slope for every band, the cubic's curvature fitted in the bands that the search takes for N = 8 and 15 and interpolated between them) and writes `vmode_fit.json` in the run folder. The pump, filter and PFD come from the block fit that the model bench makes, shared between the benches when the bias, pfd, cp and lf netlists are the same. The cold starts run with vmode requested (`req[3]`), with the model's oscillator on vreg's band code (band_reg) and the ring's band pins checked at 15.

Operating points after an `alter` need about 0.25 CPU-s each under the project's ngspice settings, and a DC sweep of vctrl failed to continue at nearly every point, so the regulation deck makes one `op` per point from nodesets of band 8 at vmid. Holding VRING and vgp opens vreg's loop, and those operating points converge in 15 to 90 iterations where the closed loop often fell back to gmin stepping.

## Runs

`signoff sim signoff/pll.toml vmode` on the commits named, schematic with the extracted ring.

| Figure | tt (a1ac232) | ss (a1ac232) | ff (ca3dd84) | Row |
|---|---|---|---|---|
| f_low_mhz | 31.9 | 86.8 | 9.8 | ≤ 400 |
| f_high_mhz | 1433.9 | 1108.6 | 1835.6 | ≥ 750 |
| overlap_pct | 75.0 | 81.8 | 70.8 | ≥ 10 |
| f0_vmid_mhz | 68.7 | 149.4 | 25.6 | ≤ 377 |
| f15_vmid_mhz | 1210.6 | 910.4 | 1575.6 | ≥ 795 |
| shortcut_error_pct | 0.447 | 0.431 | 0.749 | ≤ 1 |
| hold_margin_mv | **−100** (at most) | **−100** (at most) | **−100** (at most) | ≥ 50 |
| bw8_mhz, bw15_mhz | 1.862, 2.117 | 1.532, 2.050 | 2.902, 2.243 | 1.5 to 3.5 |
| pm8_deg, pm15_deg | 65.32, 64.53 | 66.60, 64.12 | 61.74, 63.60 | ≥ 50 |
| lock_us | 8.86 | 9.02 | 8.70 | ≤ 25 |
| fw_locked, fw_exhaust_reported | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| fit_residual_pct | 49.5 | 18.0 | 104.0 | printed |
| CPU, user + system (s) | 471.8 | 411.5 | 607.8 | |

Every run holds the vmode half of the pump table generated from the tt fit. An earlier run on 1230d74, whose vmode half still repeated the current mode's, gave the same table and bw8_mhz 2.738 and bw15_mhz 1.828 at tt, and bw15_mhz 1.395 at ss (pump code 2 at both N), so the generated half is what brings N = 15 at ss back inside the row. At ff the lowest bands run at tens of MHz (band 0 from 9.8 MHz at 0.45 V), where VRING sits near the sum of the ring's thresholds.

The whole chain against the table at vmid (MHz):

| Corner | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| tt | 68.90 / 68.71 | 524.01 / 525.28 | 1205.20 / 1210.62 |
| ss | 149.15 / 149.35 | 485.48 / 487.58 | 907.89 / 910.41 |

VRING agrees within 0.3 mV at every point, and its drift over the measured periods is under 0.5 mV. The rest of the gap is the ring's frequency at a held VRING against a regulated one with its ripple (about 20 mV peak to peak at band 15 at tt) and the held curve's interpolation, which scratch runs of 24 held points at tt put at up to 0.3% with six runs over 0.38 V.

The shortcut was checked once against the whole chain in all 16 bands at vmid, in scratch runs of the bench's own table and `regulated_run` (the same decks, `/work/runs` only, not committed) on 1230d74. The band edges at 0.45 V and vdd − 0.5 V were not run in the whole chain, for time.

| Corner | Largest gap over 16 bands at vmid | Where | Gap at bands 0, 8, 15 | CPU (s) |
|---|---|---|---|---|
| tt | 0.649% | band 13, full chain slower | +0.288, −0.242, −0.447% | 326 |
| ss | 0.449% | band 9, full chain slower | −0.140, −0.438, −0.279% | 336 |
| ff | 1.960% | band 4, full chain faster | +0.750, +0.601, −0.486% | 779 |

At tt the gap runs from +0.54% in the low bands to −0.65% in bands 11 to 14, so the three bands of the bench see most of it but not its largest value. At ff bands 2 to 7 (67 to 431 MHz) miss the 1% line, with the whole chain up to 1.96% faster, while the bench's three bands stay within 0.75%. There the held runs span 9.8 MHz to 1.8 GHz at seven points, and the steepest part of f(VRING) falls between runs, so the held curve's interpolation is the likely cause; denser held runs near the ring's threshold were not tried.

## Failures and fixes

- The first regulation deck swept vctrl with `dc` on a closed loop with the ring as a resistor. Under the project's ngspice settings nearly every sweep point fell back to gmin stepping, about 530 CPU-s at tt for 16 bands, even with the bias alone in the deck. Operating points with vreg's loop held open converge directly, so the table is now solved from held operating points.
- Solving vgp from a straight line through the legs' current put vgp 50 mV low at band 15, and the whole-chain run started with VRING 25 mV high and had not settled after 12 periods (1.06% against the table). The legs' current is now read on a grid over vgp and inverted, and the runs start within 0.5 mV.
- The rough curve that sizes the held runs is off by far more than 10% at −40 °C near the ring's threshold, and a run there counted one period. Such a run now returns its last period, and run_points runs it again at its own frequency.

## Unmet

- **hold_margin_mv** is at most −100 mV at tt and ss: for N = 8 the band taken at vmid at −40 °C (band 8 at tt, 9 at ss) needs vctrl below 0.35 V at 125 °C, and the band taken at 125 °C (4 at tt, 6 at ss) needs vctrl above vdd − 0.4 V at −40 °C. At N = 15 the same band serves both extremes with 325 mV or more to spare. vreg's reference follows the ring's need near 750 MHz but not near 400 MHz, where VRING sits closer to the sum of the thresholds. vreg owns the circuit, so the row is recorded as unmet.
- **fit_residual_pct** is 49.5% at tt and 104% at ff: the cubic fitted in the searched bands does not follow band 0 from vmid down to 0.45 V, where the ring is near its threshold (31.9 and 9.8 MHz). The model's lock points at N = 8 and 15 lie in the bands whose cubic is fitted in full.
- **The shortcut below 450 MHz at ff** misses 1% in six bands of the 16-band check (largest 1.96% at band 4), though shortcut_error_pct, read at bands 0, 8 and 15, is 0.749%.
- **CPU.** The bench took 471.8 CPU-s at tt, 411.5 at ss and 607.8 at ff against the aim of about 300 a corner, so the three corners take about 24.9 CPU-minutes of vmode's 25. The temperature extremes take 76 to 203 CPU-s, the table 67 to 243, the whole-chain runs 51 to 109 and the model part 147 to 178, of which the block fit is about 75 when no other bench at the corner has made it first. The runs were made on the shared machine with other simulations running.
