# Behavioural loop model

The model is an ngspice deck that closes the loop on behavioural blocks fitted, at each corner, to transistor runs of the real blocks. It runs a 25 µs cold start in a few seconds because the oscillator never simulates the ring's edges: it integrates its frequency into a phase and divides by N itself, so the only edges in the run are those of ref and fb at 50 MHz. The logic and the bring-up code run inside it as one XSPICE d_cosim instance, so the same deck gives the lock time, the bring-up results and the exhaust cases. `python3 benches/loop.py model` (bench `model`) builds it, fits it and runs it. The fit code (`model/modelfit.py`) and the Verilog-A blocks (`model/*.va`) live together in `model/`.

## Blocks and equations

| Block | Model | Parameters |
|---|---|---|
| Ring, buffer and divider | `model/vco.va`: dφ/dt = f(band, vctrl)/N, fb = vdd/2·(1 + tanh(30·sin 2πφ)) through a 20 ps RC | f(band, vmid) for all 16 bands, slope a1 per band, curvature a2, a3 |
| PFD | XSPICE d_dff pair with a d_and reset, and d_buffer copies of ref and fb for the logic's late inputs | reset delay and the two late-tap delays; every other gate and bridge delay is 1 ps |
| Pump | `model/pump.va`: I_up·s_up(vctrl)·up − I_dn·s_dn(vctrl)·dn into vctrl, preset as 2 kΩ to vmid on vctrl and vc1 | I_cp for each of the 16 codes, UP/DN mismatch, vmid, and the shares s_up and s_dn at 14 vctrl points |
| Filter | `model/filter.va`: series R from vctrl to vc1, C1 from vc1 and C2 from vctrl to ground | R, C1, C2 as measured |
| Logic and bring-up code | d_cosim of `firmware/pll_cosim.sv` with `rtl/` and the C code, built by `firmware/build_cosim.py` | none |

The tuning curve of each band is

f(band, vctrl) = f_vmid(band)·(1 + a1·Δv + a2·Δv² + a3·Δv³), with Δv = vctrl − vmid,

held flat outside the compliance range (0.45 V to vdd − 0.5 V). Because the current-fed ring is tuned in proportion (I_core = (4 + band)·I_unit), every band has nearly the same shape, and we only measure the whole curve in the two bands that the search picks for N = 8 and N = 15. The other bands get their own slope a1 from one more point at vmid + 80 mV, with a2 and a3 taken linearly between the two fully measured bands. The oscillator has no phase noise and no supply sensitivity.

The pump's UP and DN currents follow vctrl as the transistor pump does. The fit measures both sides at code 6 on a grid of 14 vctrl points and stores each as a share of its value at vmid, and the model interpolates linearly between the points and applies the same shares at every code. The grid is denser above vmid (vdd − 0.6, − 0.5, − 0.45, − 0.4, − 0.35, − 0.3, − 0.2, − 0.1 V and vdd) than below it (0, 0.15, 0.3, 0.45 V and vmid), because that is where cp_gm runs out of headroom. At tt (the run under Results) both sides stay within 1.3% of their vmid values up to vdd − 0.4 V, and UP falls to 0.658 at vdd − 0.1 V. A pump whose DN dies above 1.27 V, as in the design review's finding 24 at −40 °C and 1.71 V, will therefore stall the model there too. The same shares also stop a saturated loop just inside the supply. The preset pulls towards vmid only while en_bias is high, because vmid comes from the bias block.

The table does move the fixed-code phase step that the loop bench compares with the transistors. In a scratch run of `modelfit.phase_step` on the tt fit of bcd82eb, with and without the table, the two traces stayed within 0.34 ps of each other (0.07% of the 0.5 ns step, as the table's 0.07% lower I_cp at that lock voltage predicts) at all but 8 of 150 reference edges. At those 8 they parted by more than 1 ps, and by 6.7 ps (1.34% of the step) at one of them. These are one-cycle blips in the numerics of the kind listed as model_phase_step_reltol, not a change of gain. The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`) gave agree_pct = 9.29% at bcd82eb and 9.30% at 7800d70, with settle_agree_pct 8.85 and 8.86% and model_spe_ps 8.96 and 8.69 ps. It was not rerun at ss and ff.

The filter is a Verilog-A block with plain branch contributions (a resistor and two ddt charges), none of the operators that OpenVAF compiles but gets wrong. Against the plain R and C elements it used before, scratch cold-start decks on the tt fit of the bcd82eb model bench run gave the same lock_seen times at N = 8 and 15 (8.180 and 8.660 µs) and vctrl within 0.42 mV of them throughout.

The bias start-up is left out. The bias block settles within 1 µs of en with fast high (row bias_settled), and the logic waits 64 reference cycles (1.28 µs) before the first count, so it never sets the lock time.

## Fits

Every fit is a transistor run at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so a change to any block's netlist moves the model.

| Parameter | Run | Measured |
|---|---|---|
| vmid, I_cp per code, mismatch | bias, cp and lf, vctrl held at 0.486·vdd, one operating point for UP and one for DN at each code | vmid from the bias block; I_cp as the mean of UP and DN; (I_up − I_dn)/I_dn |
| R, C1, C2 | lf alone, AC at 1 kHz, 1 MHz and 1 GHz at vctrl = vmid | the admittance at vctrl, solved for R, C1 and C2 and checked against C1 + C2 at 1 kHz |
| Pump over vctrl | the same deck at code 6, vctrl held at each of the 14 grid points, one operating point for UP and one for DN | each side over its value at vmid, a side that reverses read as 0 |
| PFD reset delay, late taps | pfd with its outputs loaded by steering gates and its late taps by 3 fF, edges 0 and ±20 ps apart | the shorter of UP and DN at zero offset; d(UP − DN)/d(offset) is printed as pfd_gain; the rising delay from ref to ref_late and from fb to fb_late |
| f(band, vmid) | `benches/ring.py`'s run_points, all 16 bands at vmid | frequency at the tap |
| shape | the same, in the bands the search picks for N = 8 and 15, at vmid − 0.2, − 0.08, + 0.08 and + 0.2 V | a1, a2, a3 by least squares with the vmid point held; the worst misfit is printed as shape_residual_pct |
| slope of the other bands | the same, at vmid + 0.08 V | a1 |

The fit is written to `$SIGNOFF_DIR/fit.json` in the project's fit format, with the shape coefficients, the PFD gain and the late-tap delays as extra keys.

The transistor loop bench fits only what its operating point uses (`modelfit.make_search_fit`). It makes the same pump, filter and PFD runs, runs the ring at vmid one band at a time as the search for N = 15 asks for them, and then measures the shape of the band the search ends in. Its pump mismatch is the one at the pump code that the logic's table gives there. That fit is marked partial, and `Fit` refuses any band that it does not hold.

The PFD's gain near zero offset is 1.22 in the transistor run (see the PFD note), and the model's is 1. Bandwidth and margin are computed without it, so the transistor loop crosses over about 1.2 times higher than the model's figures. In the tt example under Bandwidth and margin, a detector gain of 1.22 moves the crossover from 2.119 to 2.561 MHz and the margin from 64.52° to 62.62° (G(s) below with that example's values, in a scratch calculation that is not committed).

## Bandwidth and margin

The open-loop gain is

G(s) = I_cp·K_vco·Z(s)/(N·s)·exp(−s·T_ref/2), with Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sR·C1C2/(C1 + C2))),

with K_vco in Hz/V, which is why there is no 2π. The exponential is the PFD's sampling delay of half a reference period. bw8_mhz and bw15_mhz are the unity-gain frequencies of G, and pm8_deg and pm15_deg are 180° plus its phase there. They are taken at N = 8 and 15 in the band and pump code that the logic chose in the cold start, at the vctrl where the fitted curve gives N·50 MHz. The band is read from the cold start because the logic's counts of fb edges can tie between two bands, and which one wins depends on where the edges fall in the count window.

For example, at tt (the run under Results) the logic chose band 8 for N = 15, where the fit puts the lock at 0.919 V with K_vco = 583.5 MHz/V. With code 3 (14.63 µA), R = 23.99 kΩ, C1 = 20.01 pF and C2 = 0.506 pF, the crossover is 2.119 MHz and the margin 64.52°.

## Band held across temperature

The logic picks the band once, at vmid, and the loop then holds it while the die heats or cools. Because K_vco falls towards both ends of vctrl (the design review, finding 28), the bench also reads bandwidth and margin where such a held band locks. There are four cases at every corner: N = 8 and 15, each with the band chosen at −40 °C and held at 125 °C, and chosen at 125 °C and held at −40 °C. Both temperatures run at the corner's own process and supply.

We run the few transistor points that these cases need rather than stretch the corner's fit. The fitted cubic is measured within 0.2 V of vmid, and a held band can lock further out than that, which is exactly where its slope is in doubt. A temperature slope fitted from vmid points would not see the ends either. The bench does this at each temperature extreme:

1. The pump currents per code, vmid and the filter are fitted there (the same operating-point and AC decks as the fit, without the pump table).
2. The logic's search runs on the 16 bands at vmid. A band is simulated when the search counts it within 3 edges of 32, and the others are taken from the corner's fit scaled by the drift of the nearest simulated bands. The search is repeated until it no longer asks for a band near 32 that has not been simulated.
3. The held band is run at a pair of points 20 mV either side of a guess, and the guess moves by the secant of that pair until it is within 5 mV of the lock. K_vco is the slope of the last pair. The first guess comes from the corner's curve scaled by the band's drift.
4. The crossover and margin use the pump code that the logic's table gives for the band and N, with I_cp, R, C1 and C2 fitted at the held temperature.

A corner whose own temperature is one of the extremes (ss at 125 °C, ff at −40 °C) takes the search and the pump there from its main fit, so only its held locks are run. bw_held_mhz is the crossover of the four with the least room to either end of the specification's 1.5 to 3.5 MHz, taken as a ratio, and pm_held_deg is the least margin. A case whose lock is not found (the guess more than 0.1 V beyond the compliance range, a pair with no positive slope, or five rounds without settling) is printed as a comment and leaves both figures out, so their rows fail as not measured. Where two bands sit within one count of each other at vmid the logic can keep either (see the band-tie note), but the held cases take only the band of `modelfit.search_path`, to keep the ring runs few.

## Runs

Every model run starts from all analog nodes at 0 V and ref starting low. The bring-up code holds the logic in reset, releases it, writes N and start, and polls STATUS. lock_us runs from the release of rst_n to lock_seen, the worse of N = 8 and 15. fw_locked is 1 when the bring-up code returns success at both. The three exhaust cases scale the oscillator so that the search can't succeed:

| Case | N | Oscillator |
|---|---|---|
| slow | 15 | band 15 at vctrl_high reaches 0.8 of 750 MHz |
| fast | 8 | band 0 at vctrl_low runs at 1.25 times 400 MHz |
| saturated | 15 | band 15 at vctrl_high reaches 0.995 of 750 MHz, so the loop saturates 0.5% slow |

fw_exhaust_reported is 1 when the bring-up code returns a failure in all three, with lock_seen never raised.

A fourth case sets band 15 at vctrl_high 0.05% slow, as in the design review's finding 29, where a slip comes only once in about 2,000 cycles. fw_saturated_0p05_reported is 1 when the bring-up code returns a failure there with lock_seen never raised.

The top-start case runs the loop at N = 15 with the band and pump code of the cold start tied, the preset off and the pump on, and vctrl and vc1 starting at vdd − 0.4 V. top_start_locked is 1 when, after 10 µs, every one of the last 10 reference edges has its fb edge and the phase error moves by less than 20 ps over them. The ring starts fast up there, so only the DN side can bring it back.

rj_ps and ripple_jitter_ps come from `benches/jitter.py`'s estimate, called with the fitted loop at N = 15. They are estimates and say so. The same estimate runs the ring with bias, vi and the buffer at the lock voltage with vdd 10 mV either side, and supply_sensitivity_per_v is ln(f_high/f_low)/(20 mV) from that pair. It is a static figure of transistor runs, not an estimate.

The gain bench (`python3 benches/loop.py gain`) makes only the loop bench's search fit, which runs the pump, filter and PFD fits and the ring at vmid in the bands that the search for N = 15 visits, and prints the crossover and margin there. It takes about 70 CPU-s a corner against 600 to 800 for the model bench, and the planted filter fault reruns it instead of the model bench. At tt on 05369f1 it gave 2.341 MHz and 63.63° against the model bench's 2.344 MHz and 63.62°, and with the fault's patch at ss 0.679 MHz and 15.37°.

`modelfit.phase_step(...)` runs the same deck with tied codes for the model-agreement row: the preset off, vctrl and vc1 at a given voltage, the oscillator scaled to a measured open-loop frequency there, and the reference a given time ahead of fb from the first edge. Its docstring gives the arguments. `Fit.lock_voltage(band, f)` and `Fit.search_band(n)` give the fit's lock voltage and the search's band for the transistor loop to start from.

## Results

All figures are from the model, fitted at each corner to the schematic of bias, pfd, cp, lf, vi, buffer and div23 with the extracted ring_osc, except supply_sensitivity_per_v, which comes from ring runs of that same schematic and extraction. They are from the model bench in the clean-clone CI run of 1ba1049, which holds the raised gate line, the cascoded legs and bias sinks, the pump's low-threshold loads and the Verilog-A filter. The filter alone was checked on bcd82eb, where the model bench at tt gave the same bandwidths, margins and lock times to every printed digit with and without it.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bandwidth at N = 8 (MHz) | 1.5 to 3.5 | 2.148 | 1.907 | 2.670 |
| Bandwidth at N = 15 (MHz) | 1.5 to 3.5 | 2.344 | 1.766 | 2.491 |
| Phase margin at N = 8 (°) | ≥ 50 | 64.41 | 64.92 | 62.53 |
| Phase margin at N = 15 (°) | ≥ 50 | 63.62 | 65.63 | 63.05 |
| Cold start to lock_seen, worse of N = 8 and 15 (µs) | ≤ 25 | 8.50 | 8.66 | 8.50 |
| Bring-up code locks at N = 8 and 15 | 1 | 1 | 1 | 1 |
| Bring-up code reports all three exhaust cases | 1 | 1 | 1 | 1 |
| Held band, bandwidth with the least room (MHz) | 1.5 to 3.5 | 1.721 | 1.705 | 1.619 |
| Held band, least phase margin (°) | ≥ 50 | 63.45 | 63.62 | 61.64 |
| Top start locks | 1 | 1 | 1 | 1 |
| d ln f/d vdd at 750 MHz (1/V) | ±0.05 | **0.0705** | **0.0603** | **0.0982** |
| Random jitter at 750 MHz, estimate (ps) | ≤ 12 (ss) | 4.371 | 5.959 | 3.715 |
| Jitter for 20 mV ripple at 1 MHz, estimate (ps) | printed | 71.40 | 80.01 | 93.79 |
| Band and pump code at N = 8 | | 2, code 2 | 4, code 2 | 1, code 3 |
| Band and pump code at N = 15 | | 8, code 3 | 12, code 2 | 5, code 3 |

The held cases behind the two held rows are these (N, the temperature the band is chosen at, then the one it is held at):

| Case | tt | ss | ff |
|---|---|---|---|
| N = 8, −40 to 125 °C: band, lock from vmid (mV), crossover (MHz) | 2, +30.4, 1.721 | 3, +83.4, 1.812 | 1, −55.2, 1.875 |
| N = 8, 125 to −40 °C | 2, −17.4, 2.394 | 4, −114.4, 2.184 | 1, −86.9, 2.690 |
| N = 15, −40 to 125 °C | 8, +104.1, 1.818 | 11, +90.2, 1.705 | 5, +142.1, 1.619 |
| N = 15, 125 to −40 °C | 9, −78.7, 2.360 | 12, −82.0, 2.206 | 6, −65.1, 2.929 |

The supply figure is 1.2 to 2.0 times its line, down from 4.7 to 9.3 times before the current path was repaired. It measures the current path (bias, vi and the source legs) that the design review's finding 23 takes apart, not the model. As a check of the pair, the netlists of the model bench at tt on 05369f1 (which gave the same 0.0705/V) were run again in a scratch deck made by the ring bench's `deck_head`, as three separate runs of 40 periods each at vdd and vdd ± 10 mV (band 8, vctrl 0.9056 V). They gave 0.0773/V. The bench's own deck run 2.5 times longer gives 0.0705/V again, so the 9% gap lies in the difference between the two decks and not in the length of the runs. The ring bench's deck drives its logic inputs at the stepped vdd and carries the whole divider as load, and which of the two sets the gap was not traced.

The held bands lock nearer vmid than the 0.27 to 0.38 V of finding 28. The least room is at ff with the band chosen at −40 °C and held at 125 °C (1.619 MHz), where the band locks 0.14 V above vmid and I_cp at 125 °C is 40% below its value at −40 °C. That case came out at 1.355 MHz on the VI of 52d44ad, before the transconductor was moved onto the gate line.

At the slow and cold crossing (`make crossings` on 05369f1) the top start locks, the held rows give 1.71 MHz and 62.78°, and the supply figure is 0.215/V. Before the pump's repair (4b19e4e) the top start there did not lock, because the fitted DN fell from 0.993 of its vmid value at 1.26 V to 0.004 at 1.31 V and vctrl stayed at 1.391 V.

The extra work costs 91 to 159 CPU-s a corner in the held cases (15 to 20 ring points and a pump and filter fit at each temperature that is not the corner's own, printed as held_cpu_s), about 7 s for the pump table and under 2 s for the top start. The model bench at tt took 584.5 CPU-s in all against 424.4 at bcd82eb, on a machine loaded to about twice its cores, where the unchanged ring fits alone took 27 s more.

## Faults

`tests/faults/lf_resistor_tenth.patch` draws the filter's series resistor a tenth of its length. The AC fit reads the smaller R from the patched netlist, so the crossover falls and the margin collapses. The [[fault]] entry expects bandwidth_n15 to fail.
