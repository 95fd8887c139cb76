# Pump bench: reference spur

The reference spur comes from the ripple that the PFD and pump leave on vctrl at 50 MHz in lock, taken to the output through the ring's gain. For a ripple of amplitude A at f_ref on a control input of gain Kvco, narrow-band FM puts each sideband at

spur = 20·log10(Kvco·A / (2·f_ref)) dBc.

With Kvco = 600 MHz/V, a ripple of 5 µV gives −90.5 dBc, and the specification's −35 dBc would need about 3 mV. The bench (`benches/pump.py`, cells bias, pfd, cp, lf, vi and ring_osc) measures both factors on transistors at the corner and in the sample's mismatch.

## Kvco

The ring runs with the bias and the VI, and a 10 fF capacitor on the tap stands in for the buffer's input. The band is the one that the logic's search picks for N = 15 at vmid (`modelfit.search_path`), with the VI's input wired to the bias's vmid as the preset holds it. Each count of the search is one transient of three periods after the ring's first three. In that band, vctrl is then stepped to a guess and 40 mV either side of it, a quadratic through the three points nearest 750 MHz gives the lock voltage, and its slope there is Kvco.

## Ripple at zero net charge

The transistor PFD, pump and filter run with the VI's input branch on vctrl (the same branch that the loop bench's settling run uses), the pump code from the logic's table for that band and N = 15, and vctrl and vc1 started at the lock voltage. ref and fb come from the bench drivers at 50 MHz. In lock the loop sits at the phase offset where the pump's net charge over a cycle is zero, and the pump's own mismatch sets that offset, so the bench finds it rather than trimming the pump. One transient steps fb through three offsets 15 ps apart (−21, −6 and +9 ps at the source). Each is settled for four cycles (three after a step) and then measured over two whole cycles:

| Quantity | How |
|---|---|
| offset | fb minus ref at vdd/2, at the PFD's inputs, so the drivers' mismatch is included |
| net charge | drift of vc1 in one cycle, from the means of the first and last measured cycle |
| ripple | complex amplitude of vctrl at 50 MHz over the two cycles, with the drift removed |

The drift is fitted as a quadratic in the offset, and its zero is the offset of zero net charge. The bench fails if the charge does not rise as fb moves later, and runs again centred on the zero if it lies more than a quarter of the span outside the three offsets.

The ripple at that offset is a small difference of large ones, because the three points each carry 20 to 80 times more. A quadratic through them can miss it by several dB, and a 1% error in one point moves it by about 6 dB (the design review, finding 32). A fourth transient therefore runs fb at the found offset, settled for four cycles and measured over two, and its ripple is A. The drivers add a skew of their own between the sources and the PFD's inputs, so that run's source offset is the found offset less the mean skew of the three points. The quadratic's ripple at the offset is still printed beside the figure.

## UP and DN match

The same bench checks that DN follows UP over the whole range the loop can reach. The bias block feeds i_cp of the real pump, the VI's input branch loads i_vi, and a source forces vctrl. The filter is left out and vc1 follows on a source of its own, so the current that is read is the pump's alone. At the lowest and highest codes of the logic's table (2 and 4 today), UP is held on while vctrl ramps from 0.40 V to vdd − 0.35 V and back, 4 µs each way, and then DN. The ramps run 50 mV past the range, so the replica loop is tracking wherever a current is read.

The forcing source's current is read every 10 mV from 0.45 V to vdd − 0.4 V. Each reading is the mean of the rising and the falling ramp. The ramp charges the capacitance on vctrl and the replica's Miller capacitor, which moves a single reading by up to 1.5% but in opposite directions on the two ramps. With the old pump at tt, the mean gave a worst mismatch of 0.31% where a DC sweep gave 0.14%. The ramps read high where the replica amplifier hands over between its halves, because its gain and lag change there. In tt sample 5 of a3ceccf the bench read 2.44% at 0.71 V, and operating points of our own deck at the same seed give 1.63% there and 1.55% at 1.2 V. The figure updn_mismatch_pct is the worst |UP − DN| over their mean, across both codes, and the row pump_match holds it to 5% in every sample at tt, ss and ff.

## Figures

| Figure | Meaning |
|---|---|
| band, vctrl_lock_v, kvco_mhz_per_v | the search's band for N = 15, the lock voltage for 750 MHz and Kvco there |
| icp_code, phase_offset_ps, offset_position, pump_runs | the table's code, the offset of zero charge at the PFD, where it lies among the three points (0 to 1) and the runs it took |
| zero_run_offset_ps, zero_run_drift_uv | the offset and the vc1 drift a cycle in the run at the offset |
| ripple_uv, spur_dbc | the ripple of that run and the spur from it |
| ripple_interp_uv, ripple_gap_db | the quadratic's ripple at the offset, and 20·log10 of the measured over it |
| match_code_low, match_code_high, updn_mismatch_pct, updn_worst_v, updn_worst_code | the codes swept, the worst mismatch and where it was |
| ring_cpu_s, zero_run_cpu_s, match_cpu_s, cpu_s | CPU of the ring runs, of the run at the offset, of the match run and of the whole bench |

## Results

Schematic of bias, pfd, cp, lf and vi with the extracted ring, 8 mismatch samples at each corner, from `signoff sim signoff/pll.toml pump --corner CORNER -j 1` on commit a3ceccf. The crossings are nominal runs of `signoff sim crossings/pll.toml pump --corner CORNER --samples 0` on the same commit.

| Corner | spur_dbc, worst | spur_dbc, best | ripple_uv | ripple_gap_db | updn_mismatch_pct | CPU a sample (s) |
|---|---|---|---|---|---|---|
| tt | −90.84 | −114.24 | 0.33 to 4.88 | −2.1 to +1.0 | 0.53 to 2.44 | 60 to 83 |
| ss | −89.95 | −107.16 | 0.67 to 4.74 | −2.3 to +7.4 | 0.52 to 2.30 | 47 to 77 |
| ff | −88.99 | −106.28 | 0.87 to 6.29 | +0.1 to +17.4 | 0.56 to 2.48 | 63 to 80 |
| ss_cold | −100.19 | | 1.75 | −1.1 | 0.42 | 74 |
| ff_hot_low | −93.67 | | 3.03 | 0.0 | 0.51 | 74 |

The run at the offset took 8 to 15 s a sample and the match run 5 to 9 s, together 406 CPU-s over the 24 samples. The machine carried a load of about 15 on 8 cores during these runs, so every CPU figure here is high against the earlier runs of this bench (28 to 36 s a sample on a7eee3a). With all 8 samples of a corner side by side at that load, three ss samples that needed a second pump run passed the bench's 10-minute limit.

In every mismatch sample the worst mismatch lies at 0.59 to 0.94 V, where the replica amplifier hands over from its PMOS to its NMOS half. At ff_hot_low it lies at the top of the range, where the amplifier's output device is in triode. The interpolation is sometimes close and sometimes far off. In ff sample 4 it gave 0.24 µV where the run at the offset measured 1.79 µV.

Note that the run at the offset does not land exactly on zero charge. zero_run_drift_uv stayed within ±0.25 µV a cycle in most samples, but reached −0.77 µV in ff sample 7. Near the zero each µV a cycle of drift comes with about 7.5 µV of ripple, so that sample's 6.29 µV (−88.99 dBc) is mostly the residual charge and overstates the spur. It is still 54 dB inside the line.

## Accuracy

The ripple is some 1e-6 of vctrl's level, so the figure depends on the tolerances and on the fit. Nominal tt, band 8, pump code 3, the ripple at zero charge:

| Run | Ripple (µV) |
|---|---|
| two offsets 12 ps apart, reltol 1e-5, five settling cycles | 1.66 |
| the same, reltol 1e-6 and 200 ps largest step | 1.64 |
| the same, nine and seven settling cycles, three measured | 1.61 |
| two offsets 3 ps apart | 1.56 |
| three offsets 12 ps apart, reltol 3e-5, four settling cycles | 1.77 |

In tt sample 6 (pump code 2), reltol 1e-4, 5e-5, 3e-5, 2e-5 and 1e-5 gave 1.45, 1.28, 1.32, 1.32 and 1.33 µV, and eight and six settling cycles gave 1.32 µV against 1.33 µV with four and three. Three and two settling cycles gave 1.68 µV, so four and three are kept. The figure is therefore good to about 1 dB near −100 dBc. Below about 1 µV the fit's own error took over: tt sample 4 gave 0.27 µV with offsets 12 ps apart and 0.50 µV with 15 ps, −116 against −110 dBc. This is one reason the figure now comes from a run at the offset.

The ring and pump decks are separate ngspice runs, and each draws its own mismatch from the sample's seed, as the loop bench's runs do. Kvco stayed within about ±5% over the tt samples (574 to 638 MHz/V), under 0.5 dB, so the figure does not depend on the two draws being the same die.

## Failures met

**A figure of −59 dBc from a trapezoid sum.** The first Fourier sum used the trapezoid rule on vctrl's time points, and the ripple came out at 224 µV against 37 µV. With steps of up to 1 ns the rule leaves some 1e-4 of the 0.9 V level at 50 MHz. The integral is now exact for the straight lines between time points, after the mean is taken out. A figure within a few tens of dB of the line should be read as this kind of fault first.

**The PFD came out of the operating point with a pulse set.** Both latches of the PFD are bistable with ref and fb low. In tt sample 6 the operating point had UP high, so the pump drove vctrl 36 mV up before the first edges and the dump node fell 110 mV below it. vctrl then took more than five cycles to settle and the drift was not linear in the offset. Samples 2 and 5 started with a jump of the same kind and stopped with the charge falling as fb moved later. Enabling the pump after the first edges avoided that, but the DN sink's drain then kicked the replica loop's gate, which took about ten cycles to settle. The latches now start reset by .ic on upn, u1, dnn and d1, as they are between edges in lock, and the bench fails if UP or DN is high at the first time point. The run then settles within three cycles.

**Ring runs rerun at the same length.** A ring run that took 49.4 steps a period was rerun from the same estimate and failed again (tt samples 3, 4 and 7). The rerun is now sized from the frequency that the first run measured.

**A DC sweep of the match that cost 136 s.** The first match run was a dc sweep of the forced vctrl, and every point of it fell back to gmin stepping. The five dump followers alone were enough to cause it, and so was the replica loop alone. A larger itl2, gmin or rshunt did not help. The ramped transient gives the same currents in about 6 s.

**DN read high on a falling ramp.** At first UP was read on the rising ramp and DN on the falling one, and DN came out 1.6% above UP at tt. rep must follow vctrl down, so the replica DN also carries the Miller capacitor's current (1 pF at 0.24 V/µs), and the main DN copies it. Each side is now read both ways and averaged, and the ramps overrun the range by 50 mV because the reading just after a turn still carries the lag.

## Limits

The buffer's input is a capacitor, the VI is its input branch, and fb comes from a bench driver rather than the divider. The spur is the first sideband from the fundamental of the ripple only, and the ring's supply is ideal, so the supply coupling of the reference is not in it.
