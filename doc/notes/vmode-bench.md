# vmode bench

In vmode the ring's band inputs sit at 15, every source leg is on and vreg drives vgp so that VRING follows its reference. The ring's frequency is then one curve f(VRING), and the band table is a DC question: where vreg puts VRING for each band and vctrl. The vmode bench (`benches/vmode.py`) measures it that way, checks the result against the whole chain running, and fits the vmode oscillator for the model. Every figure below is from the schematic of bias, vi and vreg with the extracted ring, and vreg is `spice/vreg.spice` as taken from its own branch at d2872f4.

## Method

1. **Held ring.** The extracted ring runs at band 15 with VRING held by a bench source and vgp held at vdd, so the legs are off and the source carries the core current. Six or seven runs span the regulated VRING of the compliance range's corners, 10 mV past each end. Between runs, ln f and ln I_core follow a cubic through the four nearest runs. A run in the middle goes first, and the rough curve shifted through it sizes the others (`ring.run_points` with the held deck).
2. **vreg at DC.** bias, vi in vmode, vreg and a copy of the 19 legs form the regulation deck. Four corners (bands 0 and 15 at both ends of vctrl) are closed on a rough resistor load, which gives a straight estimate of VRING and vgp over band and vctrl. The legs' current over vgp is read on a grid. Every point of the table is then run with VRING and vgp held: two VRING values 4 mV either side of the estimate give vreg's output current and its slope, and a third operating point at a few probe points gives its slope in vgp. The regulated point is where vreg's current is zero while the legs carry the ring's own mean current at that VRING, from the held runs.
3. **Table.** f(band, vctrl) is the held curve at the regulated VRING. The rows read every band at 0.45 V, vmid and vdd − 0.5 V.
4. **Whole chain.** Bands 0, 8 and 15 at vmid run as the whole vmode chain: bias, vi, vreg regulating the running extracted ring, buffer and divider, started from the table's VRING and vgp. The frequency is taken over the last half of 12 periods, and VRING's drift between the two halves is printed. shortcut_error_pct is the largest gap to the table.
5. **Held band.** The same DC-plus-held-ring table is made at −40 °C and 125 °C at the corner's process and supply, at vmid in every band and near the vctrl that gives 400 and 750 MHz. The band that the search takes at vmid at one extreme is held at the other, as the temperature bench does for the current mode.
6. **Fit and model.** `model/vmodefit.py` fits the table into the model's oscillator (band frequencies at vmid, a slope for every band, the cubic's curvature fitted in the bands that the search takes for N = 8 and 15 and interpolated between them) and writes `vmode_fit.json` in the run folder. The pump, filter and PFD come from the block fit that the model bench makes, shared between the benches when the bias, pfd, cp and lf netlists are the same. The cold starts run with vmode requested (`req[3]`), with the model's oscillator on vreg's band code (band_reg) and the ring's band pins checked at 15.

Operating points after an `alter` need about 0.25 CPU-s each under the project's ngspice settings, and a DC sweep of vctrl failed to continue at nearly every point, so the regulation deck makes one `op` per point from nodesets of band 8 at vmid. Holding VRING and vgp opens vreg's loop, and those operating points converge in 15 to 90 iterations where the closed loop often fell back to gmin stepping.

## Runs

`signoff sim signoff/pll.toml vmode` on the commits named, schematic with the extracted ring.

| Figure | tt (1230d74) | ss (1230d74) | ff | Row |
|---|---|---|---|---|
| f_low_mhz | 31.9 | 86.8 | FF_LOW | ≤ 400 |
| f_high_mhz | 1433.9 | 1108.6 | FF_HIGH | ≥ 750 |
| overlap_pct | 75.0 | 81.8 | FF_OVERLAP | ≥ 10 |
| f0_vmid_mhz | 68.7 | 149.4 | FF_F0 | ≤ 377 |
| f15_vmid_mhz | 1210.6 | 910.4 | FF_F15 | ≥ 795 |
| shortcut_error_pct | 0.447 | 0.431 | FF_SHORT | ≤ 1 |
| hold_margin_mv | −100 (at most) | −100 (at most) | FF_HOLD | ≥ 50 |
| bw8_mhz, bw15_mhz | 2.738, 1.828 | 2.250, **1.395** | FF_BW | 1.5 to 3.5 |
| pm8_deg, pm15_deg | 61.73, 65.40 | 62.91, 66.98 | FF_PM | ≥ 50 |
| lock_us | 8.86 | 8.86 | FF_LOCK | ≤ 25 |
| fw_locked, fw_exhaust_reported | 1, 1 | 1, 1 | FF_FW | 1, 1 |
| fit_residual_pct | 49.5 | 18.0 | FF_RES | printed |
| CPU (user + system, s) | 541.7 | 412.8 | FF_CPU | |

The tt and ss runs used the pump table whose vmode half still repeated the current mode's. The vmode half is now generated from the tt run's fit (`tests/cases/vmode_fit_tt.json`), and the ff run used it.

The whole chain against the table at vmid (MHz):

| Corner | Band 0 | Band 8 | Band 15 |
|---|---|---|---|
| tt | 68.90 / 68.71 | 524.01 / 525.28 | 1205.20 / 1210.62 |
| ss | 149.15 / 149.35 | 485.48 / 487.58 | 907.89 / 910.41 |

VRING agrees within 0.3 mV at every point, and its drift over the measured periods is under 0.5 mV. The rest of the gap is the ring's frequency at a held VRING against a regulated one with its ripple (about 20 mV peak to peak at band 15 at tt) and the held curve's interpolation, which scratch runs of 24 held points at tt put at up to 0.3% with six runs over 0.38 V.

FULLCHECK

## Failures and fixes

- The first regulation deck swept vctrl with `dc` on a closed loop with the ring as a resistor. Under the project's ngspice settings nearly every sweep point fell back to gmin stepping, about 530 CPU-s at tt for 16 bands, even with the bias alone in the deck. Operating points with vreg's loop held open converge directly, so the table is now solved from held operating points.
- Solving vgp from a straight line through the legs' current put vgp 50 mV low at band 15, and the whole-chain run started with VRING 25 mV high and had not settled after 12 periods (1.06% against the table). The legs' current is now read on a grid over vgp and inverted, and the runs start within 0.5 mV.
- The rough curve that sizes the held runs is off by far more than 10% at −40 °C near the ring's threshold, and a run there counted one period. Such a run now returns its last period, and run_points runs it again at its own frequency.

## Unmet

- **hold_margin_mv** is at most −100 mV at tt and ss: for N = 8 the band taken at vmid at −40 °C (band 8 at tt, 9 at ss) needs vctrl below 0.35 V at 125 °C, and the band taken at 125 °C (4 at tt, 6 at ss) needs vctrl above vdd − 0.4 V at −40 °C. At N = 15 the same band serves both extremes with 325 mV or more to spare. vreg's reference follows the ring's need near 750 MHz but not near 400 MHz, where VRING sits closer to the sum of the thresholds. vreg owns the circuit, so the row is recorded as unmet.
- **bw15_mhz at ss** is 1.395 MHz with the pump table whose vmode half repeated the current mode's. The generated vmode half is not yet measured at ss.
- **fit_residual_pct** is 49.5% at tt: the cubic fitted in the searched bands does not follow band 0 from vmid down to 0.45 V, where the ring is near its threshold (31.9 MHz). The model's lock points at N = 8 and 15 lie in the fitted bands.
- **CPU.** The bench took 541.7 CPU-s at tt and 412.8 at ss against the aim of about 300 a corner. The temperature extremes take 107 to 221 CPU-s, the table 68 to 139, the whole-chain runs about 63 and the model part 100 to 176, of which the block fit is about 75 when no other bench has made it.
