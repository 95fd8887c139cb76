# Behavioural loop model

The model is an ngspice deck that closes the loop on behavioural blocks fitted, at each corner, to transistor runs of the real blocks. It runs a 25 µs cold start in a few seconds because the oscillator never simulates the ring's edges: it integrates its frequency into a phase and divides by N itself, so the only edges in the run are those of ref and fb at 50 MHz. The logic and the bring-up code run inside it as one XSPICE d_cosim instance, so the same deck gives the lock time, the bring-up results and the exhaust cases. `python3 benches/loop.py model` (bench `model`) builds it, fits it and runs it. The code is in `benches/modelfit.py`, the Verilog-A in `model/`.

## Blocks and equations

| Block | Model | Parameters |
|---|---|---|
| Ring, buffer and divider | `model/vco.va`: dφ/dt = f(band, vctrl)/N, fb = vdd/2·(1 + tanh(30·sin 2πφ)) through a 20 ps RC | f(band, vmid) for all 16 bands, slope a1 per band, curvature a2, a3 |
| PFD | XSPICE d_dff pair with a d_and reset, and d_buffer copies of ref and fb for the logic's late inputs | reset delay and the two late-tap delays; every other gate and bridge delay is 1 ps |
| Pump | `model/pump.va`: I_up·up − I_dn·dn into vctrl, preset as 2 kΩ to vmid on vctrl and vc1 | I_cp for each of the 16 codes, UP/DN mismatch, vmid |
| Filter | plain R, C1 and C2 elements | R, C1, C2 as measured |
| Logic and bring-up code | d_cosim of `firmware/pll_cosim.sv` with `rtl/` and the C code, built by `firmware/build_cosim.py` | none |

The tuning curve of each band is

f(band, vctrl) = f_vmid(band)·(1 + a1·Δv + a2·Δv² + a3·Δv³), with Δv = vctrl − vmid,

held flat outside the compliance range (0.45 V to vdd − 0.5 V). Because the current-fed ring is tuned in proportion (I_core = (4 + band)·I_unit), every band has nearly the same shape, and we only measure the whole curve in the two bands that the search picks for N = 8 and N = 15. The other bands get their own slope a1 from one more point at vmid + 80 mV, with a2 and a3 taken linearly between the two fully measured bands. The oscillator has no phase noise and no supply sensitivity.

The pump's currents fade out within 150 mV of either rail, as the real output devices do, so a loop that saturates holds vctrl just inside the supply instead of running away. The preset pulls towards vmid only while en_bias is high, because vmid comes from the bias block.

The bias start-up is left out. The bias block settles within 1 µs of en with fast high (row bias_settled), and the logic waits 64 reference cycles (1.28 µs) before the first count, so it never sets the lock time.

## Fits

Every fit is a transistor run at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so a change to any block's netlist moves the model.

| Parameter | Run | Measured |
|---|---|---|
| vmid, I_cp per code, mismatch | bias, cp and lf, vctrl held at 0.486·vdd, one operating point for UP and one for DN at each code | vmid from the bias block; I_cp as the mean of UP and DN; (I_up − I_dn)/I_dn |
| R, C1, C2 | lf alone, AC at 1 kHz, 1 MHz and 1 GHz at vctrl = vmid | the admittance at vctrl, solved for R, C1 and C2 and checked against C1 + C2 at 1 kHz |
| PFD reset delay, late taps | pfd with its outputs loaded by steering gates and its late taps by 3 fF, edges 0 and ±20 ps apart | the shorter of UP and DN at zero offset; d(UP − DN)/d(offset) is printed as pfd_gain; the rising delay from ref to ref_late and from fb to fb_late |
| f(band, vmid) | `benches/ring.py`'s run_points, all 16 bands at vmid | frequency at the tap |
| shape | the same, in the bands the search picks for N = 8 and 15, at vmid − 0.2, − 0.08, + 0.08 and + 0.2 V | a1, a2, a3 by least squares with the vmid point held; the worst misfit is printed as shape_residual_pct |
| slope of the other bands | the same, at vmid + 0.08 V | a1 |

The fit is written to `$SIGNOFF_DIR/fit.json` in the project's fit format, with the shape coefficients, the PFD gain and the late-tap delays as extra keys.

The transistor loop bench fits only what its operating point uses (`modelfit.make_search_fit`). It makes the same pump, filter and PFD runs, runs the ring at vmid one band at a time as the search for N = 15 asks for them, and then measures the shape of the band the search ends in. Its pump mismatch is the one at the pump code that the logic's table gives there. That fit is marked partial, and `Fit` refuses any band that it does not hold.

The PFD's gain near zero offset is 1.22 in the transistor run (see the PFD note), and the model's is 1. It only shows as a slightly faster phase-step response near lock, and bandwidth and margin are computed without it.

## Bandwidth and margin

The open-loop gain is

G(s) = I_cp·K_vco·Z(s)/(N·s)·exp(−s·T_ref/2), with Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sR·C1C2/(C1 + C2))),

with K_vco in Hz/V, which is why there is no 2π. The exponential is the PFD's sampling delay of half a reference period. bw8_mhz and bw15_mhz are the unity-gain frequencies of G, and pm8_deg and pm15_deg are 180° plus its phase there. They are taken at N = 8 and 15 in the band and pump code that the logic chose in the cold start, at the vctrl where the fitted curve gives N·50 MHz. The band is read from the cold start because the logic's counts of fb edges can tie between two bands, and which one wins depends on where the edges fall in the count window.

For example, at tt (run below) the logic chose band 10 for N = 15, where the fit puts the lock at 0.843 V with K_vco = 467 MHz/V. With code 6 (19.9 µA), R = 24.0 kΩ, C1 = 20.0 pF and C2 = 0.51 pF, the crossover is 2.30 MHz and the margin 63.8°.

## Runs

Every model run starts from all analog nodes at 0 V and ref starting low. The bring-up code holds the logic in reset, releases it, writes N and start, and polls STATUS. lock_us runs from the release of rst_n to lock_seen, the worse of N = 8 and 15. fw_locked is 1 when the bring-up code returns success at both. The three exhaust cases scale the oscillator so that the search can't succeed:

| Case | N | Oscillator |
|---|---|---|
| slow | 15 | band 15 at vctrl_high reaches 0.8 of 750 MHz |
| fast | 8 | band 0 at vctrl_low runs at 1.25 times 400 MHz |
| saturated | 15 | band 15 at vctrl_high reaches 0.995 of 750 MHz, so the loop saturates 0.5% slow |

fw_exhaust_reported is 1 when the bring-up code returns a failure in all three, with lock_seen never raised.

rj_ps and ripple_jitter_ps come from `benches/jitter.py`'s estimate, called with the fitted loop at N = 15. They are estimates and say so.

`modelfit.phase_step(...)` runs the same deck with tied codes for the model-agreement row: the preset off, vctrl and vc1 at a given voltage, the oscillator scaled to a measured open-loop frequency there, and the reference a given time ahead of fb from the first edge. Its docstring gives the arguments. `Fit.lock_voltage(band, f)` and `Fit.search_band(n)` give the fit's lock voltage and the search's band for the transistor loop to start from.

## Results

All figures are from the model (behavioural loop fitted to the schematic), from the model bench in an earlier clean-clone `make test` run, made before the pump table's span moved to 0.1 V (the README gives the present figures), with the redesigned VI, the bias temperature mix and the pump table fitted at tt.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bandwidth at N = 8 (MHz) | 1.5 to 3.5 | 2.061 | 1.891 | 2.820 |
| Bandwidth at N = 15 (MHz) | 1.5 to 3.5 | 2.159 | 2.039 | **3.722** |
| Phase margin at N = 8 (°) | ≥ 50 | 64.73 | 65.01 | 62.03 |
| Phase margin at N = 15 (°) | ≥ 50 | 64.37 | 64.19 | 58.22 |
| Cold start to lock_seen, worse of N = 8 and 15 (µs) | ≤ 25 | 8.50 | 8.34 | 8.50 |
| Bring-up code locks at N = 8 and 15 | 1 | 1 | 1 | 1 |
| Bring-up code reports all three exhaust cases | 1 | 1 | 1 | 1 |
| Random jitter at 750 MHz, estimate (ps) | ≤ 12 (ss) | 4.89 | 6.66 | not run |
| Jitter for 20 mV ripple at 1 MHz, estimate (ps) | printed | 402.1 | 275.1 | not run |
| Band and pump code at N = 8 | | 2, code 2 | 4, code 2 | 0, code 6 |
| Band and pump code at N = 15 | | 8, code 3 | 13, code 3 | 5, code 7 |

The crossover at ff for N = 15 is over the limit, because the table fitted at tt gives band 5 code 7 (`doc/notes/icp-table-corners.md`). The jitter estimate runs at every corner, because the supply-ripple stretch row is printed at every corner, although the random-jitter rows are set at ss and tt alone (3.998 ps of random jitter and 472.9 ps of ripple jitter at ff in the release run of 50145e4, `doc/release.md`). An earlier set of runs with the first VI gave 29.9 to 33.8 ps of jitter, nearly all from the VI's sum mirror (finding 22 of the design review of the architecture).

## Faults

`tests/faults/lf_resistor_tenth.patch` draws the filter's series resistor a tenth of its length. The AC fit reads the smaller R from the patched netlist, so the crossover falls and the margin collapses. The [[fault]] entry expects bandwidth_n15 to fail.
