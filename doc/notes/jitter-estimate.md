# Random-jitter estimate and supply ripple

ngspice has no periodic noise analysis, and its devices are silent in transient. Every jitter figure below is therefore an estimate, made from simulated sensitivities and device noise, and none comes from a noisy run. The estimate is `estimate(folder, vdd, temp, loop)` in `benches/jitter.py`, with the arithmetic in `benches/phasenoise.py`. The model bench is meant to call it with its fitted loop. Until then it runs as the bench `jitter` in `signoff/pll.toml`, which looks up the vctrl for 750 MHz in a fixed band and uses the nominal loop (N = 15, Kvco = 440 MHz/V, I_cp = 20 µA, 24 kΩ, 20 pF, 0.5 pF).

## How it is made

**Ring sensitivities.** The deck holds bias, vi and ring_osc with the real current feed, the buffer on the tap, and 20 fF standing for the divider's clock input. VRING is left free, so the current-fed suppression (Grözing and Berroth, "Reduction of CMOS Inverter Ring Oscillator Close-In Phase Noise by Current Mode Instead of Voltage Mode Supply", section II.B) is part of every response. Five short runs give the frequency, I_core and VRING at the operating point, α = d ln f / d ln I_core from vctrl ± 10 mV, and the supply sensitivity from vdd ± 10 mV. I_core is the ring's own supply current, which feeds every source leg.

**Impulse sensitivity.** One transient at the operating point, at 100 steps a cycle, carries 68 kicks of 4 fC (about 1% of the ring node's charge swing), five periods apart:

- 32 kicks of charge into ring3, spread over the cycle;
- 32 kicks that move the same charge from VRING into ring3;
- 4 kicks of twice the charge, each right after a single kick at the same point of the cycle, to check linearity.

The tap's rising edges from two periods after a kick to the next kick lie on a line. Each kick's step comes from one fit of the segments before and after it, with a shared slope and two offsets, so a slow drift of the period does not enter. The sensitivity h is the step over the charge, in s/C.

**Device noise over the cycle.** Stage 3's NMOS and PMOS are copied into a .noise deck and frozen with DC sources at the terminal voltages that the transient had just before each kick, one copy for every kick. We chose the kick points over eight evenly spaced points, because both the sensitivity and the noise change fastest across the edges, and 64 frozen copies still cost a single .noise run with no interpolation between the two. ngspice reports each device's flicker part apart from its thermal and resistor parts, so the two are combined separately:

- white: S_φ = f_out² · mean(h² · S) / f²;
- flicker: S_φ = f_out² · mean(h · √S)² / f², the sensitivity's DC value weighted by the noise.

The NMOS takes the ring-node kicks with the sign turned, because its channel noise leaves the node. The PMOS takes the VRING-to-node kicks, because its channel moves charge from VRING into the node. The five stages are taken as equal, so stage 3's share is multiplied by five (the tap stage's extra buffer load is ignored).

**Current path.** A .noise of bias, vi and the 4 + band source legs (the ring's own `ring_osc_leg` subcircuit) into VRING held at its operating voltage gives the noise of the held source's current. Divided by I_core squared, this is the fractional noise S_I, which is split by device into bias and vi with the source legs. It reaches the output as S_φ = (α · f_out)² · S_I / f². A dedicated current-path function can take the place of `current_path_noise` through the `path_noise` argument of `estimate`, as long as it returns the same keys (frequency grid, I_core, its supply response and S_I by group).

**Pump, filter and divider.** A .noise of the pump with its bias, with UP and DN both on (as during the PFD's reset pulse) and vctrl held at the operating point, gives the output current noise. The white part is scaled by the reset pulse's share of the reference period and the flicker part by its square, because flicker is slow against the pulse train. The filter resistor adds 4kTR in series with R. Both reach the output through the closed loop, whose open-loop gain includes the PFD's half-period sampling delay. Every ring and current-path spectrum goes through the loop's error transfer 1/(1 + G). The divider and buffers are not simulated for noise, and their 2 ps line of the budget is carried into the total as an allowance.

Spectra are integrated from 10 kHz to 25 MHz at 750 MHz, each segment between .noise points as an exact power law.

## Checks in every run

| Check | tt | ss |
|---|---|---|
| VRING's sensitivity (node kicks minus pair kicks, DC value), s/C | −770 | −731 |
| The same from −α / I_core, s/C | −773 | −735 |
| Doubled kick over twice the single kick | 1.013 | 1.016 |
| rms residual of the edge fits, ps | 0.016 | 0.014 |

A steady current into VRING is a change of I_core, so its sensitivity must equal −α / I_core. The two agree within 0.7% at both corners, which ties the kick measurement to the two frequency runs. The per-device noise must also add up to ngspice's total within 2%, or the run fails.

## Results

The runs are `signoff sim signoff/pll.toml jitter --corner tt` and `--corner ss` on the schematic (estimate, no model fit), with band 10 at vctrl = 0.839 V at tt and band 11 at 0.853 V at ss. The reset pulse is 215 ps at tt and 272 ps at ss, from the PFD note.

| Source (rms, 10 kHz to 25 MHz) | tt (ps) | ss (ps) | Budget at ss (ps) |
|---|---|---|---|
| Ring, flicker | 0.093 | 0.18 | |
| Ring, white | 0.75 | 0.76 | |
| Ring, together | 0.75 | 0.78 | 5 |
| Bias | 8.65 | 9.01 | 3 |
| VI and source legs | 33.4 | 30.3 | 3 |
| Pump | 1.18 | 1.40 | |
| Filter resistor | 1.69 | 1.95 | |
| Pump and filter | 2.06 | 2.40 | 3 |
| Divider and buffers (allowance) | 2.0 | 2.0 | 2 |
| Total (rss) | 34.7 | 31.7 | 12 (specification) |

A run at ff (band 7 at vctrl = 0.952 V) gave 33.7 ps in all, with 32.9 ps from vi and the legs, 6.9 ps from the bias and 0.87 ps from the ring.

The fractional I_core noise at 1 MHz is 4.6e-15/Hz from the bias and 9.5e-14/Hz from vi and the legs at tt (5.5e-15 and 8.2e-14/Hz at ss). The VI's sum-mirror input device gives 7.7e-14/Hz of it at tt, as finding 22 of the design review of the architecture found. The four I_VI sink units in the bias give 5.7e-16/Hz each. α is 0.84 at tt and 0.80 at ss.

![Phase noise by source at ss](../img/phase_noise_ss.png)

The plot is no longer that of the run in the tables above. It is drawn by `benches/phase_noise_plot.py` from the `phase_noise.json` of the model bench at ss on 39bd66e, with the extracted ring and the present VI and bias (model, estimate, 7.06 ps in all), and `make phase-noise` repeats the run and redraws it with its tt twin.

The estimate took 160 CPU-seconds a corner in these runs (170 to 210 in earlier runs with more simulations sharing the machine), plus two or three short runs of the vctrl search. The impulse-sensitivity transient (36,780 time points) is most of it.

## Ring device length

The ring's own flicker is not the largest share. It is the smallest source at both corners (0.09 ps at tt and 0.18 ps at ss), and the whole ring gives under 0.1% of the variance. The estimate therefore gives no reason to take the ring devices to twice the minimum length, and they stay at the minimum length.

The sensitivity shows why the ring's noise is so small. While ring3 sits high, its sensitivity is close to that of VRING (−770 s/C at tt), because a charge on a node tied to VRING by its PMOS is charge on the core node. While it sits low the sensitivity is within about ±50 s/C of zero, because the NMOS passes the charge to ground. The PMOS sees the node's sensitivity minus VRING's, which is near zero while the node sits high. The flicker of each device follows its drain current, so it is large only on the edge that the device drives, and there the sensitivity that it sees is small: −15 to 80 s/C for the NMOS on the falling edge and −35 to −195 s/C for the PMOS on the rising edge at tt. This is the current-fed suppression of section II.B of the paper cited above, seen point by point over the cycle. The ring's own current law is steep at this point: a 1.5% step of I_core moves VRING by only 1.8 mV at tt, so the paper's reduction factor R = I_D/(g_m·V_DD), read as d ln V / d ln I, is 0.12 at tt and 0.15 at ss (current_mode_r), against 1/2 for a square law.

The total is set by the current path. Should the VI meet its 1.2e-15/Hz line with its spectrum keeping its shape, its share would fall to about 4 ps, and the bias (8.6 to 9.0 ps, against its 3 ps line) would lead. The ring would still be under 1 ps, so the length question should be asked again only if a new ring or feed changes the ring's share by an order of magnitude.

## Transient cross-check of the ring term

The ring term is the one part of the estimate that no simulator run had checked. It comes from stage 3 frozen at its bias points, weighted by the kick sensitivities and multiplied by five, and it implies a figure of merit near −166 dB for the ring core, which is as good as rings get, so `make ring-noise` (`benches/ring_noise.py`, bench `ring_noise` in `signoff/pll.toml`) puts the same device noise into a transient of the whole ring and measures the phase noise from the edges.

The deck is `ring_deck` of `benches/jitter.py` at tt: bias, vi, the extracted ring_osc and the buffer on the tap. The band and vctrl are found as the model finds them. The band search for N = 15 runs at the bias's own vmid, and a few short runs then set vctrl for 750 MHz in that band. `make ring-noise BAND=8 VCTRL=0.9176` skips both, and `PERIODS=` sets the record length.

The run goes like this:

1. A noiseless transient of 300 periods at 64 steps a period gives the frequency, I_core, the node voltages over one cycle and the numerical floor of the period jitter.
2. The estimate's ring term is computed at the same point with the functions of `benches/jitter.py` (the kick transient and the frozen stage 3), times five and without the loop.
3. Each stage's NMOS and PMOS are frozen at 64 points of that stage's own cycle in one .noise run per stage, which gives a white and a flicker density for each of the ten devices at every point.
4. Each device gets one noise current, from its drain node to ground for the NMOS and from VRING to its drain for the PMOS. It is a unit white sequence times the square root of the device's white density, plus a unit flicker sequence times that of its flicker density, each density looked up at the ring's present phase.
5. A transient of 2000 periods carries the ten currents. The rising tap edges give the period deviations, and from them the phase noise and the period jitter.

The phase used in step 4 must be the ring's own, not a clock's, because the noisy ring drifts away from any fixed time base. We take the angle of the phasor Σ (v_k − c_k)·e^(j·1.2π·k) over the five stage nodes, where node k lags tap by 0.6 k periods. One node alone sits flat for a fifth of the cycle and its angle against its neighbour then runs backwards, but the phasor turned strictly forwards at every time point of the noiseless run, with |z| within 1.62 to 1.72 V. The phasor is formed by two B-sources that only read the nodes, and each noise current is a B-source whose levels are `pwl()` tables over that angle.

The sequences are seeded Gaussian samples made in Python (`white_sequence`, `flicker_sequence`), the white one at the time step (20.8 ps) and the flicker one, shaped to 1/f^0.92 as the frozen devices give it, at 0.25 ns. They reach ngspice through XSPICE `filesource` tables rather than PWL sources, because ngspice searches a PWL source's points from the start at every time point. A single PWL source of 200,000 points took 85 s on its own against 1 s for the same samples through `filesource`. The white samples, interpolated linearly, keep 96% of their density at five times the ring frequency.

Note that the noise is raised by 10 dB in the noisy run and the results are scaled back. The numerical floor is then 0.02% of the measured period variance, and the jitter is still a small fraction of an edge, so the ring stays linear in the noise.

We read the phase noise in two ways. The bins within a factor of two of each offset, each scaled to the offset as 1/f², give a direct mean. A fit of S_φ·f² = a + b/f over 0.3 to 30 MHz uses every bin and gives the figures below. The ± figures are approximate 90% half-widths from the bins' own scatter. With 2000 periods the bins are 375 kHz apart, so 1 MHz rests on few of them. The period jitter is the rms period deviation less the noiseless floor, and the estimate's is √(K/(2 f0³)) of its white level K = S_φ·f².

### Result

The run is `make ring-noise` at 6b4f7e4 (bench `ring_noise`, tt, extracted ring_osc with the schematic bias, vi and buffer). An earlier run at 12b1395 printed the same figures to the last digit, so the seeds fix the result. The model's search picked band 8, with vctrl = 0.9176 V for 750.1 MHz at the bias's vmid of 0.8742 V, and I_core = 1.094 mA.

| Figure | Transient | Estimate's ring term | Transient over estimate |
|---|---|---|---|
| Phase noise at 1 MHz, fit (dBc/Hz) | −111.1 ± 2.1 | −111.5 | +0.3 dB |
| Phase noise at 3 MHz, fit (dBc/Hz) | −122.7 ± 1.1 | −121.5 | −1.2 dB |
| Phase noise at 1 MHz, bins from 0.5 to 2 MHz (dBc/Hz) | −112.7 ± 2.6 | −111.5 | −1.2 dB |
| Phase noise at 3 MHz, bins from 1.5 to 6 MHz (dBc/Hz) | −122.4 ± 1.7 | −121.5 | −0.9 dB |
| Period jitter (fs rms) | 119.8 | 117.7 (white part) | +0.15 dB |
| Figure of merit at 1 MHz on I_core·vdd (dB) | −165.7 | −166.0 | |

The two agree within the run's spread at both offsets, and the period jitter, which 2000 periods fix to about ±0.2 dB, agrees within 2%. The estimate's ring term therefore stands, and with it the figure of merit near −166 dB. The estimate's split at 1 MHz is −112.3 dBc/Hz white and −118.9 dBc/Hz flicker, with the flicker corner near 180 kHz. The fit cannot separate the two from 2000 periods. Its white level alone gives 90.2 fs of period jitter, 2.3 dB under the estimate, and its flicker term takes up the rest.

What this run checks is the ring arithmetic: the kick sensitivities, stage 3 standing for five stages (the tap stage's own trajectory is in its tables here), the white and flicker sums over the cycle and VRING's share through the PMOS. It does not check the kit's noise models, which both sides take from the same .noise, nor the current path, because the source legs, vi and bias are silent in the transient. The noise densities follow the bias instantly in both.

The bench took 1055 CPU-seconds at tt (1133 in the earlier run), 797 of them in the noisy transient (190,361 time points, 32,042 of them rejected) and 116 in the estimate's kick transient. The noiseless run of 300 periods took 91 s for 21,218 time points. The bench is outside CI. The measurement code has quick tests in `tests/test_ring_noise.py`.

## Supply ripple

The ring's frequency moves 300 MHz/V with vdd at tt and 258 MHz/V at ss (the two runs at vdd ± 10 mV, with the whole current path). Nearly all of it comes through I_core, which rises 0.47% for 10 mV at tt while the frequency rises 0.40%. The cause was the VI's sinks, not the source legs: the gate line sat at 0.27 to 0.57 V, so XMfix was at the edge of triode and its drain conductance and gate-drain capacitance put vdd into I_core. With the raised gate line and the cascoded legs (vi-gate-line-raise.md) the schematic ring moves 0.20/V at tt and 0.21/V at ss, and the rest comes from the VI's input mirror, the legs' cascode bias and, at -40 C and 1.71 V, the bias. An .ac of the held current path at 1 MHz, with every filter in place, gives 269 and 242 MHz/V, so the static pair is not inflated by a slow path. A sine of 20 mV amplitude at 1 MHz, through the error transfer |1/(1 + G)| = 0.48 of the nominal loop, gives 437 ps rms of time deviation at tt and 376 ps at ss. This is the stretch row ripple_jitter_ps, which is printed and gates nothing.

## What the estimate leaves out

- The divider and buffers are an allowance, not a simulation.
- With VRING held, the whole noise current of the path is counted. In the ring, a small part of it returns through the legs' output resistance, which is at least 2 kΩ (from the 1 MHz supply run) against the ring's own 117 Ω at VRING (from the vctrl pair), so the path figures are high by at most about 5%.
- The frozen devices give channel thermal, flicker and body-resistance noise as the kit's model has them, and follow the bias instantly. The tap stage's extra load is not counted.
- With 32 points a period the ring's own figures carry about 25% of sampling error. Runs at tt whose kicks fell on slightly different points of the edges gave 0.65 and 0.75 ps for the ring, and a development run at 200 steps a cycle gave 0.83 ps, with the sensitivity's DC and rms values within 1% of each other.
- Outside the reset pulse the pump steers its currents into the dump node, and that noise is taken not to reach vctrl.
- The loop is the nominal one, not the model's fit, and the ripple figure uses the static supply sensitivity.

## After the VI redesign

The figures above were taken with the first VI. An earlier clean-clone `make test` run, made before the pump table's span moved to 0.1 V, ran the same estimate inside the model bench, with the redesigned VI, the bias temperature mix and the fitted loop (band 8 at tt and band 13 at ss for N = 15, pump codes from the logic's table). Schematic plus estimate:

| Source (rms, 10 kHz to 25 MHz) | tt (ps) | ss (ps) |
|---|---|---|
| ring | 0.70 | 0.86 |
| bias | 0.19 | 0.35 |
| vi and source legs | 3.47 | 4.89 |
| pump and filter resistor | 2.70 | 3.95 |
| divider and buffers (allowance) | 2.0 | 2.0 |
| total | 4.89 | 6.66 |

The VI with its source legs is still the largest share, and the pump and resistor come next now that the loop runs at a lower pump current. The ring's own share stays under 1 ps, so the ring devices stay at the minimum length.
