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

The figures are the model bench's estimate in the clean-clone CI run of 1ba1049, on the extracted ring with the schematic bias, VI (transconductor on the gate line, low-threshold diodes, vcas follower) and buffer, at 750 MHz with N = 15 in the band that the search picks (band 8 at tt, 12 at ss, 5 at ff), through the fitted loop of each corner.

| Source (rms, 10 kHz to 25 MHz) | tt (ps) | ss (ps) | ff (ps) | Budget at ss (ps) |
|---|---|---|---|---|
| Ring, flicker | 0.100 | 0.246 | 0.186 | |
| Ring, white | 0.563 | 0.785 | 0.786 | |
| Ring, together | 0.571 | 0.823 | 0.808 | 5 |
| Bias | 0.204 | 0.368 | 0.166 | 3 |
| VI and source legs | 2.704 | 3.780 | 2.228 | 3 |
| Pump | 1.353 | 2.045 | 0.952 | |
| Filter resistor | 2.365 | 3.497 | 1.804 | |
| Pump and filter | 2.725 | 4.052 | 2.040 | 3 |
| Divider and buffers (allowance) | 2.0 | 2.0 | 2.0 | 2 |
| Total (rss) | 4.371 | 5.959 | 3.715 | 12 (specification) |

The VI and its legs and the pump with the filter resistor now give about the same share, 38 to 46% each, and the divider allowance most of the rest. Before the repairs of the design review's findings 23 to 27 the same bench gave 4.890 ps at tt and 7.061 ps at ss (50145e4). The bias's share fell from a few ps to under 0.4 ps when its sinks were cascoded, and the VI's from about 5.3 ps at ss when the transconductor was moved onto the gate line. α is 0.84 at tt, 0.80 at ss and 0.87 at ff, and R, read as d ln V/d ln I, is 0.12, 0.15 and 0.09.

![Phase noise by source at ss](../img/phase_noise_ss.png)

The plot is drawn by `benches/phase_noise_plot.py` from the `phase_noise.json` of a model bench run at ss (the run is named on the plot), and `make phase-noise` repeats the run and redraws it with its tt twin.

The estimate took 160 CPU-seconds a corner in these runs (170 to 210 in earlier runs with more simulations sharing the machine), plus two or three short runs of the vctrl search. The impulse-sensitivity transient (36,780 time points) is most of it.

## Ring device length

The ring's own flicker is not the largest share. It is the smallest source at every corner (0.10 ps at tt and 0.25 ps at ss), and the whole ring gives under 5% of the variance. The estimate therefore gives no reason to take the ring devices to twice the minimum length, and they stay at the minimum length.

The sensitivity shows why the ring's noise is so small. While ring3 sits high, its sensitivity is close to that of VRING (−770 s/C at tt), because a charge on a node tied to VRING by its PMOS is charge on the core node. While it sits low the sensitivity is within about ±50 s/C of zero, because the NMOS passes the charge to ground. The PMOS sees the node's sensitivity minus VRING's, which is near zero while the node sits high. The flicker of each device follows its drain current, so it is large only on the edge that the device drives, and there the sensitivity that it sees is small: −15 to 80 s/C for the NMOS on the falling edge and −35 to −195 s/C for the PMOS on the rising edge at tt. This is the current-fed suppression of section II.B of the paper cited above, seen point by point over the cycle. The ring's own current law is steep at this point: a 1.5% step of I_core moves VRING by only 1.8 mV at tt, so the paper's reduction factor R = I_D/(g_m·V_DD), read as d ln V / d ln I, is 0.12 at tt and 0.15 at ss (current_mode_r), against 1/2 for a square law.

The total is set by the VI with its legs and by the pump with the filter resistor, at 2 to 4 ps each. The ring stays under 1 ps at every corner, so the length question should be asked again only if a new ring or feed changes the ring's share by an order of magnitude.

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

The run is `make ring-noise` at 7d617c7 (bench `ring_noise`, tt, extracted ring_osc with the low-threshold legs and cascode switches, and the schematic bias, vi and buffer). The model's search picked band 8, with vctrl = 0.9048 V for 750.0 MHz, and I_core = 1.094 mA.

| Figure | Transient | Estimate's ring term | Transient over estimate |
|---|---|---|---|
| Phase noise at 1 MHz, fit (dBc/Hz) | −113.3 ± 1.7 | −111.7 | −1.7 dB |
| Phase noise at 3 MHz, fit (dBc/Hz) | −122.9 ± 0.8 | −121.4 | −1.5 dB |
| Phase noise at 1 MHz, bins from 0.5 to 2 MHz (dBc/Hz) | −112.0 ± 2.6 | −111.7 | −0.3 dB |
| Phase noise at 3 MHz, bins from 1.5 to 6 MHz (dBc/Hz) | −122.5 ± 1.7 | −121.4 | −1.1 dB |
| Period jitter (fs rms) | 122.5 | 123.0 (white part) | −0.04 dB |
| Figure of merit at 1 MHz on I_core·vdd (dB) | −167.9 | −166.2 | |

The two agree within the run's spread or just outside it at both offsets, with the transient up to 1.7 dB under the estimate, and the period jitter agrees within 0.5%. The estimate's ring term is therefore, if anything, slightly pessimistic, and the figure of merit near −166 dB stands. The same bench on the earlier ring (6b4f7e4, standard-threshold legs and 12 µm switches, vctrl 0.9176 V) gave −111.1 and −122.7 dBc/Hz against the estimate's −111.5 and −121.5, and 119.8 fs against 117.7 fs. The fit cannot separate white from flicker noise in 2000 periods, so its white level alone (104.8 fs of period jitter here) sits under the estimate and its flicker term takes up the rest.

What this run checks is the ring arithmetic: the kick sensitivities, stage 3 standing for five stages (the tap stage's own trajectory is in its tables here), the white and flicker sums over the cycle and VRING's share through the PMOS. It does not check the kit's noise models, which both sides take from the same .noise, nor the current path, because the source legs, vi and bias are silent in the transient. The noise densities follow the bias instantly in both.

The bench took 1249 CPU-seconds at tt on 7d617c7 and 1055 on 6b4f7e4, where 797 went to the noisy transient (190,361 time points, 32,042 of them rejected) and 116 to the estimate's kick transient. The noiseless run of 300 periods took 91 s for 21,218 time points. The bench is outside CI. The measurement code has quick tests in `tests/test_ring_noise.py`.

## Supply ripple

The ring's frequency moves 52.9 MHz/V with vdd at tt, 45.3 at ss and 73.6 at ff (the two runs at vdd ± 10 mV, with the whole current path free), which is d ln f/d vdd of 0.0705, 0.0603 and 0.0982/V against the project's 0.05/V. Before the repairs it was 300 MHz/V at tt and 258 MHz/V at ss. The cause then was the VI's sinks, not the source legs: the gate line sat at 0.27 to 0.57 V, so XMfix was at the edge of triode and its drain conductance and gate-drain capacitance put vdd into I_core. The raised gate line, the cascoded legs with a vcas that follows vdd, the cascoded bias sinks and the longer VI input mirror took most of it out (`doc/notes/vi-supply-rejection.md`). With VRING held at 1.08 V on the schematic ring, what is left at tt is about 0.027/V of I_core from the bias's own drift, 0.015/V from the VI's input mirror and 0.043/V from the gate line, the sinks and the legs' finite cascode gain. An .ac of the held current path at 1 MHz, with every filter in place, gives 43.3, 40.4 and 53.5 MHz/V, so the static pair is not hiding a larger response at the ripple frequency. A sine of 20 mV amplitude at 1 MHz, through the error transfer of each corner's loop, gives 71.4 ps rms of time deviation at tt, 80.0 ps at ss and 93.8 ps at ff. This is the stretch row ripple_jitter_ps, which is printed and gates nothing.

## What the estimate leaves out

- The divider and buffers are an allowance, not a simulation.
- With VRING held, the whole noise current of the path is counted. In the ring, a small part of it returns through the legs' output resistance, which is at least 2 kΩ (from the 1 MHz supply run) against the ring's own 117 Ω at VRING (from the vctrl pair), so the path figures are high by at most about 5%.
- The frozen devices give channel thermal, flicker and body-resistance noise as the kit's model has them, and follow the bias instantly. The tap stage's extra load is not counted.
- With 32 points a period the ring's own figures carry about 25% of sampling error. Runs at tt whose kicks fell on slightly different points of the edges gave 0.65 and 0.75 ps for the ring, and a development run at 200 steps a cycle gave 0.83 ps, with the sensitivity's DC and rms values within 1% of each other.
- Outside the reset pulse the pump steers its currents into the dump node, and that noise is taken not to reach vctrl.
- The ripple figure uses the static supply sensitivity.
