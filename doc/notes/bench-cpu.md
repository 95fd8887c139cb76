# Bench CPU: ring, temperature, divider and model benches

`make test` took 320 CPU-minutes against its 180-minute line. A fault reruns its bench at every corner, so the ring bench runs six times (again under `dac_leg_once`) and the model bench six times (again under `lf_resistor_tenth`). This note records where those two benches and the temperature and divider benches spent their CPU, what was cut, and how far each figure moved.

Every ngspice run now leaves `NAME.cpu` beside its log with the CPU-seconds of that run alone (`benches/spicerun.py`), and `tools/bench_cpu.py RUN_FOLDER` lists them with the time points that each log reports. The whole-bench figures below are the user and system time of `signoff sim signoff/pll.toml BENCH --corner X` under `/usr/bin/time`.

All runs were made on the shared eight-core machine with three to four other simulations running, so none of them is unloaded. The CPU of one deck moves a lot with that load. The model bench's impulse-sensitivity run took 155, 243 and 286 CPU-seconds in three runs with the same 36,785 time points, and the ring table took 10.5 to 13 ms a time point. Time points are therefore listed beside the CPU, as the measure of work that does not depend on the load. Where a before and an after run were started together, the table says so.

## Where the CPU went (tt, before)

| Bench | Run | CPU (s) | Time points |
|---|---|---|---|
| ring | table: 34 points, en start, 9 ns skip, 10 periods | 568 | 37,020 |
| ring | headroom search, 4 runs | 83 | 4,812 |
| ring | whole bench | 657 | 41,832 |
| model | fit_pump: 33 operating points | 36 | |
| model | fit_pfd: three PFDs over three 20 ns cycles at 4 ps | 108 | 16,367 |
| model | fit_vmid: 16 bands at vmid | 257 | 17,396 |
| model | fit_shape: 22 points | 363 | 23,799 |
| model | five cold starts and exhaust cases | 39 | 1,081,000 |
| model | jitter: five sensitivity runs | 69 | 18,350 |
| model | jitter: impulse sensitivity | 155 | 36,785 |
| model | jitter: three .noise runs | 5 | |
| model | whole bench (the rest is mostly Python reading the cold-start waves, and the OpenVAF and Verilator builds) | 1088 | |
| temperature | 2 fixed-current decks and 17 chain decks of one or two points | 178 | |
| temperature | whole bench | 181 | |

Each ring run costs about 1.25 CPU-seconds in its operating point (gmin stepping every time) and about 1 s to read the deck and models, on top of its time points. The chain decks of the temperature bench hold one point each, so that overhead is a third of each deck.

## What was cut

**Ring start.** The ring used to be started through en, and every run skipped the first 9 ns while the gate line came down from vdd. Now en is high in the operating point, so bias, VI and gate line start settled, and ring1 is held at 0 V by .ic to keep the ring off its metastable point. The run leaves out three rising edges and measures whole periods after them (six on the ring bench and in the model's fit, five on the temperature bench). VRING and the source margin are averaged over the same periods. This is `ring.run_points`, which the ring bench, the model's fit, the temperature bench and `make tuning` share.

**Run length.** The rough frequency estimate was off by up to 1.37 times at ff, which gave the top bands about 40 steps a period there. The first run of a bench process now scales the estimate for every later run at the same supply and temperature, and a run that counted too few periods or took fewer than 50 steps a period is run again at its own frequency. The step stays at 1/55 of the expected period and trap is kept.

**Headroom search.** The search for 940 MHz took four runs at tt and did not converge in band 11 at ff. It now solves a quadratic through the bracketing points and the next one, kept inside the bracket, and reports the run nearest 940 MHz. It takes three runs on the recorded curves.

**PFD fit.** The fit's three PFDs ran three 20 ns cycles at 4 ps. The second and third cycles give the same pulse widths to 0.03 ps at tt and 0.07 ps at ss, so the run now ends 3 ns after the second cycle's edge, and the first edge comes at 1 ns instead of 5 ns.

**Cold-start waves.** `read_wave` wrote each deduplicated 70 MB wave back to disk and parsed it again, about 6 s of Python for each of the five runs. It now checks the table in memory with the same checks as `read_wrdata`.

**Divider.** The eight moduli ran as eight transients, each with its own operating point and 15 ns input start. They now run as one transient with the code stepped by PWL between them, and the first two feedback periods after each change are left out as before.

## Tried and left out

- The jitter estimate's sensitivity runs at 50 steps a period instead of 100 gave the supply sensitivity 7% lower and α 2.6% lower (tt, band 8 at 0.9079 V). Started from the settled operating point at 50 steps, they gave 2% and 1.4%. Both would have moved the ripple and current-path jitter, so the jitter runs are as they were.
- `.options noopiter` and `itl1=10` did not shorten the operating point (4.0, 4.2 and 5.1 s for three of them).
- Runs side by side within a bench. The loop bench's closed, settling and model runs, the ring points dealt over three decks, and the model bench's cold starts and sensitivity runs were run in threads, one ngspice process each. At tt the printed figures were identical, and the wall time fell from 304 to 222 s (loop), 276 to 148 s (model) and 109 to 46 s (ring), with the same CPU. It was dropped, because signoff gives a command bench one core and the bench must make its runs one after another. Its extra processes would have taken cores that signoff hands to other benches.

## Results

CPU is user and system time of the whole bench in seconds, and time points are the sum over its ngspice runs. "Paired" means that the before and after runs were started together on the same machine load. The before figures are the clean-clone run's (`/work/ci/main`, the same sources) unless the table says otherwise.

### Ring bench

| Corner | CPU before | CPU after | Time points before | Time points after | Runs |
|---|---|---|---|---|---|
| tt | 657 | 255 | 41,832 | 24,201 | separate, similar load |
| ss | not run | 336 | 40,428 | 24,077 | |
| ff | 877 | 534 | 44,296 | 24,533 | paired |

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_mhz | 209.7 | 209.6 | 164.4 | 164.7 | 279.2 | 278.3 |
| f_high_mhz | 1282.8 | 1282.1 | 1022.2 | 1022.2 | 1684.2 | 1681.8 |
| overlap_pct | 66.5 | 66.5 | 71.8 | 71.6 | 63.1 | 63.3 |
| f0_vmid_mhz | 282.0 | 281.7 | 226.1 | 226.2 | 370.4 | 368.9 |
| f15_vmid_mhz | 1063.1 | 1062.1 | 822.0 | 822.1 | 1419.8 | 1417.3 |
| band_940 | 15 | 15 | 15 | 15 | 11 | 11 |
| f_940_mhz | 941.5 | 939.3 | 944.0 | 939.4 | 957.0 | 937.8 |
| vring_v | 1.116 | 1.115 | 1.076 | 1.075 | 1.122 | 1.119 |
| triode_margin_v | 0.320 | 0.320 | 0.216 | 0.218 | 0.395 | 0.402 |

The ff before column is our own run of the old bench, paired with the after run, because the clean-clone run timed out there; its figures match the ones printed in the README. The tt and ss after runs were made before the headroom search took its present form, with the inverse quadratic that failed at ff, and their table runs are those of the present code.

At tt and ss every frequency moved by 0.18% or less. The overlap at ss moved by 0.28% of its value, because it is a difference of band edges about 2.3 times smaller than the edges themselves, so a 0.1% move in one edge becomes about 0.25% of the overlap. At ff, f_low_mhz and f0_vmid_mhz moved by 0.32% and 0.40%. Most of that is the old bench's time step: its rough estimate was 1.37 times low at ff, so band 0 ran at about 40 steps a period. The old en start at 55 steps a period gives 278.5 and 369.4 MHz for those two points (a dev run, `ring.py` of the clean clone with the step set from the measured frequency), within 0.06% and 0.13% of the new figures. The headroom figures at ff moved because the old search stopped at 957 MHz, 1.8% off 940 MHz, after its four runs.

The paired ff runs put the ring bench at 61% of its CPU and 55% of its time points. The tt runs were not paired, and the before run took 15 ms a time point against 10.5 ms in the after run, so its 39% overstates the cut. By time points the bench is at 58% at tt and 60% at ss. Each of its 37 runs still pays an operating point and about 600 time points, and at ff the top bands now take the 50 steps a period that the old runs skipped.

### Temperature bench

| Corner | CPU before | CPU after | Time points before | Time points after | ngspice runs before | after |
|---|---|---|---|---|---|---|
| tt | 181 | 176 | 17,899 | 12,272 | 19 | 21 |
| ss | not run | 343 | 22,597 | 18,270 | 22 | 25 |

The tt runs were paired. The bench gains little, because most of its decks hold one point, and each deck pays about 2.3 s of deck reading and operating point besides its time points. The first run at each temperature now also costs a deck of its own, and at ss the rough estimate was off enough for those first runs to be run again.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| hold_margin_mv | 342.2 | 342.0 | 263.1 | 261.3 |
| ring_speedup_pct | 16.01 | 16.02 | 14.51 | 14.49 |
| ring_alpha | 0.850 | 0.849 | 0.855 | 0.854 |
| vmid_drift_band2_pct | 0.01 | 0.21 | 11.49 | 11.39 |
| vmid_drift_band9_pct | −5.05 | −5.02 | 6.01 | 6.13 |
| vctrl of the case that sets the margin (V) | 0.9578 | 0.9580 | 0.7131 | 0.7113 |
| largest vctrl move of any case (mV) | | 3.0 | | 2.6 |

hold_margin_mv moved by 0.2 mV at tt and 1.8 mV at ss, inside the 2 mV line. Two cases that do not set the margin moved by 3.0 mV (tt, band 2 chosen at 125 °C and held at −40 °C) and 2.6 mV (ss, band 4 held at −40 °C). Both are low bands at −40 °C, where the period creeps most after either start (`doc/notes/ring-bench-runtime.md`): band 2 at vmid came out at 397.2 MHz with the en start and 396.6 MHz with the settled start, against about 396.8 MHz after 40 ns.

### Divider bench

| Corner | CPU before | CPU after | Time points before | Time points after |
|---|---|---|---|---|
| tt | 149 | 123 | 54,410 | 41,784 |

Every modulus counts right before and after, and the two supply currents print the same (0.698 and 0.167 mA).

### Model bench

The fit first counted four periods a point. At ff that let the saturated exhaust case lock, so fw_exhaust_reported fell to 0 there (below). The fit now counts six periods, as the ring bench does. The CPU and figures below are labelled with the count they were run with.

| Corner | Fit periods | CPU before | CPU after | Runs |
|---|---|---|---|---|
| tt | 4 | 1326 | 980 | paired, heavier load than the profile above |
| tt | 6 | 1088 | 806 | separate, similar load |
| ss | 4 | 1053 | 879 | separate, heavier load |
| ff | 4 | not run | 641 | |
| ff | 6 | not run | 640 | |

| Part (tt, paired, four periods) | CPU before | CPU after | Time points before | Time points after |
|---|---|---|---|---|
| fit_pump | 44 | 43 | 33 operating points | the same |
| fit_pfd | 92 | 46 | 16,367 | 6,061 |
| fit_vmid (16 bands) | 293 | 153 | 17,396 | 8,074 |
| fit_shape (22 points) | 368 | not kept | 23,799 | 11,117 |
| cold starts and exhaust cases | 59 | not kept | 1,081,246 | 1,078,769 |
| jitter sensitivity runs | 123 | 116 | 18,350 | 18,350 |
| jitter impulse sensitivity and .noise | 263 | not kept | 37,094 | 37,094 |

The paired after run's folder was emptied by the next run before its table was kept, so three of its lines are missing. Their time points are those of the earlier after run, which had the same code. With six periods the fit takes 24,732 time points at tt instead of 19,191 (41,195 before).

The fit and the PFD run now cost about half of what they did, but the jitter estimate is unchanged and is about 40% of the bench at tt and ss, so the bench as a whole stays at about three quarters of its CPU there. Its sensitivity runs move by several percent with the step or the start (see above), so they need a study of their own before they are cut. At ff, where the jitter estimate did not run then, the cut was larger. The estimate now runs at ff as well, because the supply-ripple stretch row is printed at every corner.

| Figure | tt before | tt, 6 periods | tt, 4 periods | ff before | ff, 4 periods | ff, 6 periods |
|---|---|---|---|---|---|---|
| bw8_mhz | 2.061 | 2.061 | 2.054 | 2.820 | 2.801 | 2.796 |
| bw15_mhz | 2.159 | 2.153 | 2.153 | 3.722 | 3.717 | 3.750 |
| pm8_deg | 64.73 | 64.72 | 64.75 | 62.03 | 62.10 | 62.12 |
| pm15_deg | 64.37 | 64.40 | 64.40 | 58.22 | 58.25 | 58.09 |
| kvco15_mhz_per_v | 595.20 | 593.42 | 593.27 | 585.84 | 585.04 | 590.55 |
| vlock15_v | 0.9079 | 0.9089 | 0.9090 | 0.9066 | 0.9101 | 0.9103 |
| band8, band15 | 2, 8 | 2, 8 | 2, 8 | 0, 5 | 0, 5 | 0, 5 |
| lock_us | 8.500 | 8.340 | 8.500 | 8.500 | 8.500 | 8.340 |
| fw_locked | 1 | 1 | 1 | 1 | 1 | 1 |
| fw_exhaust_reported | 1 | 1 | 1 | 1 | **0** | 1 |
| rj_ps | 4.888 | 4.867 | 4.868 | | | |
| ripple_jitter_ps | 402.075 | 404.321 | 404.399 | | | |
| pfd_reset_ps | 214.2 | 214.2 | 214.2 | 170.6 | 170.6 | 170.6 |
| shape_residual_pct | 0.022 | 0.051 | 0.048 | 0.056 | 0.085 | 0.099 |

At ss with four periods every figure stayed within the same bounds: bw8_mhz 1.891 to 1.882, bw15_mhz 2.039 to 2.038, pm8_deg 65.01 to 65.05, pm15_deg 64.19 to 64.20, the same bands and pump codes, lock_us 8.340 to 8.020 (one 16-cycle window), fw_locked and fw_exhaust_reported 1, rj_ps 6.657 to 6.654 and ripple_jitter_ps 275.070 to 275.121.

The tt six-period run sized the fit's first point for 1.4 times its estimate, where the present code sizes it on the estimate alone, so band 0 at vmid may differ from it by a few hundredths of a percent.

At tt the fitted gains moved by up to 0.4% and the lock voltages by 1 to 2 mV, from band frequencies that moved by up to about 0.1%. Bandwidth and phase margin moved by at most 0.3% and 0.03°, against margins of about 25% and 14°. lock_us moved by 0.16 µs (8 reference cycles) in the six-period run. The lock test counts in whole windows of the logic, so the cold start's lock time moves in such steps. The jitter code is unchanged, and rj_ps moved by 0.4%, but its ring part moved from 0.704 to 0.557 ps. That part is 1 to 2% of the total. The only inputs of the jitter runs that changed are the lock voltage (1 mV higher) and the fitted gain (0.3% lower), so the ring part of the estimate is that sensitive to its operating point.

At ff with six periods the saturated case is reported again. There the fitted gains moved by about 0.8% (bw15_mhz 3.722 to 3.750, already over its 3.5 MHz line and on the pending list, and bw8_mhz 2.820 to 2.796), more than at tt. The old fit's ring runs took about 40 steps a period at ff, as the old ring bench's did, so part of this is their step, but the split was not measured.

At ff with four periods, band 15's curve, which is extrapolated from the curvature of bands 0 and 5 and one slope point out to vdd − 0.5 V, came out different enough that the model reached 750 MHz in the saturated case (band 15 set 0.5% slow at the top of vctrl by the fit's own curve), so the bring-up code locked where it must report failure. This is the weakness of `model_curve_ends` on the pending list: a 0.5% case on a cubic carried 0.47 V beyond its points turns on the fit's last few hundredths of a percent.

## The host sets the wall time

The clean-clone runs of 8076bf2 and 85954d2 hold the same benches, and both printed the same figures in every row. The first took 172.5 CPU-minutes and 36.3 minutes on eight cores, the second 66.9 CPU-minutes and about 16 minutes (spec stage 461 s, faults 481 s, 965 s for the whole of `.ci/run`). The loop bench took 937 to 956 CPU-seconds a corner in the run of 4f31075, on the first host, and 324 to 362 in that of 85954d2. Each ngspice run therefore cost about 2.8 times as much CPU on the first host, for the same time points.

The load of the benches themselves does not explain it. Eight copies of the loop's open run side by side on the second host took 34 to 42 CPU-seconds each, against 33 s for one copy alone. On a host like the first one, `make test` stays under 180 CPU-minutes but misses 35 minutes by about a minute, so that case stays on the pending list as ci_time_slow_host.

## After the repairs at −40 °C and 1.71 V

The clean-clone CI run of 1ba1049 took 193.4 CPU-minutes and 40.5 minutes on eight cores, over both lines. The repairs added the pump bench's fourth run and match run (about 6.8 CPU-minutes over three corners of 8 samples), the model bench's held cases, pump table and top start (about 6.5 CPU-minutes), the divider's ring run and the buffer's off run (about 1 CPU-minute), and one vmid operating point in each ring, temperature and buffer deck (about 1.5 CPU-minutes). The largest share was not new, though: the filter fault reran the model bench at every corner, and the model bench had grown to 700 to 775 CPU-s a corner.

The ngspice CPU of that run, summed from the `.cpu` files and the benches' own cpu_s, was:

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| model | 701 | 706 | 774 |
| pump, 8 samples | 531 | 617 | 694 |
| loop | 494 | 469 | 492 |
| buffer, 10 samples | 357 | 353 | 421 |
| ring | 301 | 404 | 416 |
| temperature | 125 | 130 | 186 |
| divider | 41 | 37 | 45 |
| filter fault, model bench rerun | 540 | 557 | 615 |
| DAC fault, ring bench rerun | 315 | 376 | 388 |

The filter fault now reruns the gain bench instead (`benches/loop.py gain`), which makes only the loop bench's search fit and reads the crossover and margin at N = 15 there, in about 70 CPU-s a corner. It carries its own rows, gain_bandwidth and gain_margin, and the planted resistor takes its bandwidth to 0.679 MHz at ss. That saves about 28 CPU-minutes in the faults stage and costs about 3.5 in the spec stage, and it takes the three longest runs out of the faults stage, whose wall time had been set by the model bench at ff.

## Operating points, the DAC fault's reruns and the shared fits

The clean-clone CI run of 727ebe8 took 179.7 CPU-minutes and 35 min 46 s, and the settling deck's reltol of 1e-5 has since added about 4.7 CPU-minutes. Its ngspice CPU, summed from the `.cpu` files, was:

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| model | 667 | 697 | 747 |
| pump, 8 samples | 576 | 605 | 622 |
| loop | 555 | 509 | 567 |
| buffer, 10 samples | 369 | 331 | 418 |
| ring | 209 | 285 | 293 |
| temperature | 162 | 175 | 255 |
| gain | 91 | 101 | 119 |
| divider | 39 | 56 | 53 |
| DAC fault, ring bench rerun | 465 | 481 | 450 |
| filter fault, gain bench rerun | 95 | 101 | 112 |

Three kinds of work were paid twice or thrown away: the operating point of every ring run, the DAC fault's band table, which ran half its points again, and the search fit, which the loop and gain benches both made.

### Operating points from nodesets

Every transient starts from an operating point, and every `op` after an `alter` starts cold. On the ring decks ngspice's direct Newton fails there and falls back to dynamic gmin stepping, which took 1,022 Newton iterations in a one-point ring deck (tt, band 0 at 0.45 V) against 3,225 for its 736 time points. `spicerun.with_nodesets` now runs one `op` of a deck's circuit, with each `.ic` node held by a source as the transient's own operating point holds it, and gives the deck a `.nodeset` card for every node. The result is cached for the bench process by circuit text, so every later deck with the same circuit reuses it. The same run then took 7 iterations for its operating point, and 17 at band 15 and 1.3 V from the same cards (664 without them). The ring decks (`ring.run_points`, so the ring, model, loop, gain, temperature and divider benches) and the pump fit's 61 operating points use it.

The operating point is the same within the Newton tolerance. Against the gmin-stepping one (tt, band 0 at vmid) the node voltages differ by at most 28 uV (the VI's transconductor gate), vgp by 7.7 uV and the supply current by 8 ppm. The pump fit's currents differ by at most 4.7 ppm, which moves the pump mismatch at code 9 from −79.2 to −82.8 ppm, and at every other code by less than 0.01 ppm. The fit's deck went from 22.1 to 13.7 CPU-s (tt, its op deck included), with gmin stepping in 9 of its 61 operating points.

Ring frequencies moved by less than 2e-7, except band 0 at vmid, which went from 281.920 to 282.011 MHz (tt). That point counts only 7 periods at about 55 steps a period, and its time step sequence follows the start. The same run of the old bench with its time step changed by +0.1%, −0.1% and +0.3% gave 281.820, 281.948 and 281.896 MHz, so the move is of the size of the measurement's own discretization scatter. A ring start of 10 uV instead of 0 V gave 281.918 MHz.

### The DAC fault's band table

The first ring run of a bench process used to scale the rough estimate for every later run. Under `dac_leg_once` bands 8 to 15 carry 7 units fewer than the estimate assumes, so those runs ended too early and were run again, as were the headroom runs in band 15. The ring bench's band table (`run_points(..., by_bits=True)`) now runs band 0 at 0.45 V alone, then bands 1, 2, 4 and 8 sized from it, and `ring.band_speeds` turns those five runs into each DAC bit's weight in units and so into a speed for every band. Under the fault only band 8's probe runs again, and every later run is sized right. The fits and the temperature bench keep the one scale of their first run, so their runs are as they were.

A first version ran the five probes in one deck on the rough estimate alone. At ss and ff all five then ran again (3,886 and 4,005 more data rows), because the estimate is about 15% off at those corners before any scale is known, so the probes are now sized from the first run.

### Shared fits

The loop and gain benches both made the same search fit of the blocks at N = 15, and the model bench made the same pump, filter and PFD fit as both. `modelfit.shared_fit` now makes such a fit once for the bench processes that ask for it with the same arguments, netlists (less their comment lines, which name the bench) and project sources. The first process holds a lock in `build/shared_fits/` while it makes the fit and leaves it as JSON, and the others wait and read it. Under `signoff run` the loop and gain benches at a corner therefore share one search fit, and the model bench the block fit. A bench run alone, or under a fault whose patch changes a netlist, makes its own. A JSON float reads back exactly, so the bench that reads the fit prints the same figures as the one that made it. In the ss run below the gain bench, started 20 s after the loop bench, ended 48 s later with 0.1 CPU-s of ngspice. The key holds neither the ngspice nor the PDK version, so after an update of either `build/shared_fits/` must be removed by hand. A fresh clone has none.

## Results

Runs are `signoff sim` of one bench at one corner on 29d9dc8 (the ring bench's runs are those of 35a3cd6, whose ring bench is the same). "Paired" means that the before and after runs were started together. Figures that are not listed printed the same digits before and after.

| Bench and corner | Before (s) | After (s) | Data rows before | after | Runs |
|---|---|---|---|---|---|
| ring, tt (nodesets only) | 238.6 | 182.8 | 23,318 | 23,319 | paired |
| ring, tt | 209 | 147 | 23,318 | 23,296 | CI run, lighter load after |
| ring, ss | 285 | 210 | 24,637 | 24,632 | CI run |
| ring, ff | 293 | 258 | 26,342 | 26,310 | CI run |
| DAC fault, ring bench at ff | 450 | 323 | 42,451 | 26,740 | CI run |
| loop, ss | 555.8 | 494.0 | | | paired against a4be066 |
| loop's fit, ss | 92.6 | 65.2 | 11,819 | 11,819 | the same pair |
| gain, ss, beside the loop bench | 101 | 0.1 | 11,819 | 0 | CI run |
| gain, tt, alone | 71.9 | 60.9 | | | paired, before with a 0.1% finer ring step |
| model, tt | 667 | 506 | | | CI run |
| temperature, tt | 162 | 123 | 15,569 | 15,571 | CI run |

| Figure | Before | After |
|---|---|---|
| ring.f0_vmid_mhz, tt | 281.9 | 282.0 |
| ring.f15_vmid_mhz, ss | 835.5 | 835.6 |
| ring.overlap_pct under the DAC fault, ff | −100.0 | −100.0 |
| loop.spe_slope_ps, ss | 0.0475 | 0.0505 |
| loop.agree_pct, ss | 13.94 | 13.95 |
| ring.f0_vmid_mhz, ff | 353.5 | 353.4 |
| ring.f15_vmid_mhz, ff | 1355.7 | 1355.8 |
| ring.vring_v, ff | 1.119 | 1.118 |
| temperature.hold_margin_mv, tt | 263.4 | 263.3 |
| model.bw8_mhz, tt | 2.140 | 2.143 |
| model.pm8_deg, tt | 64.44 | 64.43 |
| model.bw15_mhz, tt | 2.334 | 2.331 |
| model.pm15_deg, tt | 63.66 | 63.68 |
| model.pm_held_deg, tt | 63.40 | 63.41 |
| model.rj_ps, tt | 4.370 | 4.371 |
| model.ripple_jitter_ps, tt | 71.721 | 71.448 |
| model.supply_sensitivity_per_v, tt | 0.0705 | 0.0701 |

Every other row of the ring bench at tt and ss and of the gain bench at ss printed the same digits, and so did loop.spe_ps (30.14 ps), loop.locked and loop.power_mw at ss. The DAC fault still fails band_overlap, its frequencies moved by at most 0.2 MHz, and its VRING and source margin printed the same. spe_slope_ps follows the fit's last digits (here the pump mismatch's 1.1 ppm and f_preset's 2.4 ppm): the settling-tail note gives 0.040 for the same deck and corner on an earlier fit, so 0.003 is inside that scatter.

The model bench's figures move because its fit's ring runs now start from a slightly different operating point, and a fitted gain is a difference of two ring frequencies 80 mV apart, so 1e-4 of scatter in a frequency becomes about 0.15% in Kvco. kvco15_mhz_per_v went from 631.14 to 630.42 MHz/V at tt, and the crossovers and margins followed it. To size that scatter, the gain bench (the same search fit) was run at tt on the old code with every ring step made 0.1% finer, against its CI figures, and on the new code alone:

| Gain bench, tt | Old code (CI) | Old code, step 0.1% finer | New code |
|---|---|---|---|
| kvco_mhz_per_v | 631.06 | 633.26 | 630.55 |
| vctrl_lock_v | 0.90547 | 0.90530 | 0.90550 |
| bw15_mhz | 2.333 | 2.341 | 2.332 |
| pm15_deg | 63.67 | 63.63 | 63.67 |

The new code's move is a quarter of what a 0.1% change in the ring step gives, so it is well inside the fit's own scatter. The jitter runs are not changed, but they run at the lock voltage, which moved by 0.1 mV. supply_sensitivity_per_v is the log ratio of two ring runs 20 mV of supply apart, so its move of 0.0004/V is 8 ppm between two frequencies, far below the 1e-4 shown above, and ripple_jitter_ps follows it. lock_us, fw_locked, fw_exhaust_reported, top_start_locked and bw_held_mhz printed the same.

### Saving per bench and corner

The seconds below are estimates for a CI run on the load of 727ebe8's, taken from the CI figures and the cuts measured above (about 23% of a ring run's CPU from the nodesets, the DAC fault's time points, and the fits that are no longer made twice).

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ring | −48 | −65 | −67 |
| DAC fault, ring bench | −255 | −240 | −200 |
| gain, beside the loop bench | −91 | −101 | −119 |
| filter fault, gain bench | −25 | −27 | −30 |
| loop | −27 | −27 | −30 |
| model (its ring runs, pump fits and one block fit of the three) | −110 | −115 | −120 |
| temperature | −15 | −15 | −25 |
| divider (its one ring run now also pays the op deck) | +1.5 | +1.5 | +1.5 |

That is about 1,550 CPU-s, or 26 CPU-minutes, of the 184 that `make test` would take with the settling deck at 1e-5, so it should take about 158. The faults stage's longest run, the DAC fault's ring bench at ff, falls from 42,451 to 26,740 data rows. The pump and buffer benches were left as they were, because their decks change their circuit text from run to run, so each would need its own op deck, and their mismatch samples were not rerun.

## Tried and left out (nodesets and sharing)

- Nodesets for the jitter estimate's sensitivity runs. The supply sensitivity is a difference of 8 ppm between two runs, so any move in their start would show in the row, and their five operating points are about 3% of the run.
- Sharing the model bench's full fit with the loop and gain benches. The loop's search fit holds the same points, but the model runs them in other decks with other steps, so the figures would have moved by the fit's scatter in every bench.


### In CI

The clean-clone CI run of 5350487, which holds these cuts and the settling deck's reltol of 1e-5, took 173.2 CPU-minutes for `make test` and 33 min 30 s for the whole of `.ci/run` on 8 cores (spec stage 1404 s, faults stage 562 s). The machine also carried other simulations during part of that run, so the CPU figure is above the 158 estimated from single-bench runs. Every figure of the run is in the README's results table.

The clean-clone CI run of 91d18a2, which adds the logic's vmode and end-band hold and the vmode hooks in vi, bias and ring_osc (about 1 CPU-minute by the single-bench runs), took 233.9 CPU-minutes and 41 min 59 s (spec stage 1907 s, faults stage 552 s). Every deck took longer. The ring bench's band-table deck at tt, unchanged by those commits, took 113.1 CPU-s in the run of 5350487 and 183.2 in that of 91d18a2, and the same deck of 5350487 run alone afterwards took 146.2 CPU-s with about half of the cores busy. The flow, whose logic grew by one state, took 244 and 426 CPU-s. The host's speed therefore moved by up to 1.6 times between runs of the same decks, and the budget holds on the host of the first run but not of the second (pending ci_budget).

## Single-bench runs of 35fe090 and the whole CI

Every bench of signoff/pll.toml was run once at tt on 35fe090 with `signoff sim -j 1 signoff/pll.toml BENCH --corner tt` under `/usr/bin/time`, one or two side by side, on the shared eight-core machine while other simulations ran beside them. The CPU column is user and system time of the whole `signoff sim`. The CPU of one deck moved by up to 1.5 times between runs (the pump's gain deck of 1,857 time points took 9.7 to 14.9 CPU-s in different samples and runs), so the data rows, the number of ngspice decks and the number of decks whose operating point fell back to gmin stepping are listed beside it. Those three do not depend on the load.

| Bench | CPU at tt (s) | Data rows | ngspice decks | Decks with a cold operating point |
|---|---|---|---|---|
| model | 1126.0 | 1,460,065 (1,365,000 of them the behavioural cold starts) | 34 | 12 |
| loop | 1076.6 | 221,834 | 10 | 4 |
| pump, 8 samples | 960.8 | 93,973 | 66 | 56 |
| buffer, 10 samples | 709.6 | 51,741 | 58 | 49 |
| ring | 308.1 | 23,295 | 10 | 2 |
| temperature | 268.6 | 15,570 | 28 | 6 |
| gain, alone | 108.5 | 11,103 | 10 | 3 |
| divider | 59.9 | 42,332 | 3 | 2 |
| preset | 22.5 | 2,178 | 2 | 1 |
| pfd_late | 18.9 | 32,086 | 1 | 0 |
| noise | 16.7 | 473 | 3 | 3 |
| bias | 11.8 | 6,324 | 3 | 3 |
| logic (no corners) | 20.7 | | | |
| cosim (no corners) | 19.8 | | | |
| flow (no corners) | 419.0 | | | |
| pytest (`make check`) | 35.9 | | | |

The four long benches hold 84% of a corner, and in each of them the time is in transient device evaluation. In the loop's open run, for example, the matrix load took 96 of its 136 analysis seconds. A deck read (netlist loading, subckt expansion and parsing) costs about 1.7 s, and a cold operating point 0.6 s on the buffer's deck and 1.5 s on the ring bench's, both measured on a quiet moment from the same deck with and without its nodesets. The largest single runs are the loop's settling run (422 CPU-s, 48,903 time points at reltol 1e-5, about 340 a reference cycle even when settled, most of them at the PFD and pump edges), its closed transistor run (400 CPU-s, 18,833 points at the 18 ps step) and the model's impulse-sensitivity run (313 CPU-s, 36,779 points).

Under `signoff run` the gain bench reads the loop bench's search fit, so it costs about 1 CPU-s in the spec stage, and the loop bench reads the model bench's block fit. The whole CI, estimated from these runs as tt three times over, plus the faults' reruns at every corner (the ring bench three times for dac_leg_once, the gain bench alone three times for lf_resistor_tenth and the logic bench once for band_search_inverted), the corner-free benches, pytest and `make gds`, comes to:

| Part | CPU (s) |
|---|---|
| benches with corners, 3 × 4,581 | 13,743 |
| logic, cosim and flow | 459 |
| dac_leg_once, ring bench × 3 | 924 |
| lf_resistor_tenth, gain bench × 3 | 326 |
| band_search_inverted, logic bench | 21 |
| pytest and `make gds` | 37 |
| whole of signoff/pll.toml and the tests | 15,510, or 258.5 CPU-minutes |

signoff/ring_osc.toml (DRC, LVS, extraction, the ringcore bench and the layout_via fault's LVS) was not run, because its checks only run under `signoff run`. The estimate is above both clean-clone runs (173.2 and 233.9 CPU-minutes), because this machine was loaded and slower a time point than either host. Its shares are what the cuts below are scaled by.

## Cuts on 35fe090

The before runs are those of the table above, on 35fe090. The after runs are `signoff sim` of the same bench and corner on 66ad6f2 (the buffer bench's on a8fe7f5, whose buffer, ring and spicerun code is the same), under the same kind of load.

**The filter fault's gain bench.** Under lf_resistor_tenth the gain bench made its whole search fit again, because the shared fits were keyed on the whole netlist and every spice file. The search fit's ring runs and the PFD's fit hold no filter, so they are now shared under a key of the cells that their decks hold and those cells' children (`modelfit.shared_key(..., cells=...)`, RING_CELLS and PFD_CELLS), with vmid in the key to the 0.1 mV that every ring deck sets. The fault's copy of the build holds the spec stage's shared fits, so the fault reruns only the pump and filter fits. The ring runs of a ring fault, or the PFD fit of a PFD change, are made again, as before. The pump fit keeps the whole netlist in its key, since its deck holds the filter.

| lf_resistor_tenth's gain bench, tt | Before | After |
|---|---|---|
| CPU (s) | 75.8 (119.8 in a second, loaded run) | 16.3 |
| data rows | 11,103 | 65 |
| ngspice decks | 10 | 3 |
| kvco_mhz_per_v | 630.25 | 630.25 |
| r_kohm | 2.900 | 2.900 |
| bw15_mhz (limit 1.5 to 3.5) | 0.904 | 0.904 |
| pm15_deg (limit 50) | 14.53 | 14.53 |

The after run is a copy of the worktree with the patch applied and the build/shared_fits of a clean gain run at tt, as the faults stage copies the project and its build. That clean run printed the same figures as before to the last digit (band 8, vctrl_lock_v 0.90552, kvco 630.25, bw15_mhz 2.331, pm15_deg 63.68). At ff, where the gain bench costs most, the fault's run went from 130.8 to 36.5 CPU-s (11,948 against 65 data rows, 11 against 3 decks) and printed the same figures before and after: band 5, vctrl_lock_v 0.96153, kvco 610.98, r_kohm 2.440, bw15_mhz 1.077 and pm15_deg 11.97. The clean gain run at ff that left the shared fits printed bw15_mhz 2.490 and pm15_deg 63.05. The saving is about 60 CPU-s a corner at tt and 94 at ff here, some 4 CPU-minutes in all.

**The buffer bench's operating points.** Every run of a buffer sample (the vmid run, the short runs and the final runs) started from a cold operating point, because each deck's vctrl, band and tap start differ. One op of the buffer's own deck now gives vmid and the nodesets of every run of the sample (`spicerun.with_nodesets(..., key=...)`), and a node that a run holds by .ic takes that run's value. Over the 10 samples at tt the decks with a cold operating point fell from 49 to 17 (the op runs and the off decks) with the same 58 decks and 51,741 against 51,738 data rows, and the CPU from 709.6 to 531.1 s. Most of that CPU difference is load. A cold op of this deck costs about 0.6 s, and the op deck (2.3 to 3.2 s) takes the place of the vmid deck (3.1 to 5.5 s), so the saving is about 3 CPU-s a sample, or 30 a corner.

| Buffer, tt | Before | After |
|---|---|---|
| duty_pct, least and greatest of 10 (limit 45 to 55) | 47.54, 48.87 | 47.54, 48.87 |
| duty_pct, largest move of a sample | | 0.01 (samples 4, 5 and 9) |
| f_out_mhz, largest move | | 0.22 (sample 8, 747.95 to 748.17) |
| vctrl_v, largest move (V) | | 0.0003 |
| div_duty_pct, off_current_ua, div_off_current_ua, band | | the same in every sample |

At ff, with two samples (`--samples 2`, the first two of the row's ten), every deck still fell back to gmin stepping before and after: at −40 °C Newton does not converge from the nodesets either, so there the cut saves only the difference between the vmid deck and the op deck. Sample 1 moved from 748.73 to 748.79 MHz and from 0.8805 to 0.8806 V, and every other figure of both samples printed the same digits (duty_pct 48.87 and 48.43, div_duty_pct 49.83 and 49.31, off_current_ua 0.0004783 and 0.0004209).

Four samples at tt printed the same digits. In the others the short runs moved by some 1e-4 in frequency with the new start, as every ring run does (see the nodesets above), and the search's next vctrl followed. The final run stops anywhere within 0.5% of 750 MHz, so f_out_mhz moves inside its own tolerance, and the duty moved by at most 0.01 points against 0.0127 for 0.5% of the least sample's margin of 2.54 points.

**vmid from the ring deck's nodeset op.** The ring, temperature and buffer benches read vmid from an op deck of their own and then ran a second op of the same circuit for the ring runs' nodesets. `ring.bias_vmid` now reads vmid from that second op. The ring bench runs 9 decks instead of 10 and the temperature bench 26 instead of 28 at tt, and every figure of both printed the same digits (ring: f_low_mhz 209.4, f_high_mhz 1432.4, overlap_pct 75.3, f0_vmid_mhz 281.9, f15_vmid_mhz 1063.5, vring_v 1.114, triode_margin_v 0.145 and the rest; temperature: hold_margin_mv 263.3, ring_speedup_pct 15.14 and every case's vctrl). The decks left out took 3.1 s (ring) and 3.8 and 7.8 s (temperature) at tt. At ff, the costliest corner of both, the ring bench ran 13 decks instead of 14 and the temperature bench 31 instead of 33, and again every figure printed the same digits (ring: f_low_mhz 265.2, f_high_mhz 1859.7, overlap_pct 75.2, band_940 12, f_940_mhz 939.0, vring_v 1.118, triode_margin_v 0.137; temperature: hold_margin_mv 305.5 and every case's band and vctrl).

**The held temperatures' pump.** The model bench's two held temperatures ran the pump deck at all 16 codes, 33 operating points each, of which the held cases use one or two codes, and at −40 °C all 32 code points fell back to gmin stepping. Each now runs one op for vmid, which the search needs first, and then the pump at the codes its cases use. At tt held_m40c/fit_pump and held_125c/fit_pump took 20.7 and 8.5 CPU-s before, and 1.2 + 2.1 and 1.2 + 2.2 CPU-s after (3 and 5 operating points in the code runs). All 79 figures of the model bench printed the same digits, among them bw_held_mhz 1.719, pm_held_deg 63.30, rj_ps 4.372, ripple_jitter_ps 71.426, supply_sensitivity_per_v 0.0701 and lock_us 8.500. The whole bench took 1126.0 CPU-s before and 794.2 after, most of the difference being load. At ff, where the bench costs most, the held case at −40 °C uses the corner's own fit, and held_125c/fit_pump went from 4.3 CPU-s (33 points) to 0.9 + 1.4 (1 and 3). All 79 figures printed the same digits again, among them bw_held_mhz 1.617, pm_held_deg 61.63, rj_ps 3.713, ripple_jitter_ps 95.802, supply_sensitivity_per_v 0.1007 and fw_exhaust_reported 1, and the bench took 844.2 and 851.8 CPU-s in two runs side by side.

## Tried and left out on 35fe090

- Nodesets for the pump bench's ring decks, with the vctrl source at a fixed level so that the decks of each kind share one circuit. The two op decks cost as much as the cold operating points they replaced (ring_cpu_s 32.3 and 28.1 before, 33.9 and 31.4 after in the first two samples), and kvco_mhz_per_v moved from 641.32 to 641.70 (6e-4) and ripple_uv from 0.8720 to 0.8722 (2.3e-4, against the pump runs' reltol of 3e-5). The change was reverted.
- `.options bypass=1` on a ring deck gave no gain (7.9 and 8.6 s for bypass 0 and 1) and 736 instead of 740 time points.
- Moving dac_leg_once to the gain bench. Under the fault band 15 holds 12 units, as band 8 does in the good ring, so at N = 15 the search ends in band 15 near the same vctrl, with pump code 2 instead of 3, and the crossover would sit near 2.0 MHz, inside its row. The temperature bench would fail at ss, where band 15 no longer reaches 750 MHz at −40 °C, but it costs about as much as the ring bench there. The fault stays on band_overlap.
- A shorter settling window on the buffer's final runs. Read over 16 periods, the duty still rose by 0.003 to 0.01 points from the window after 28 periods to the one after 32 in every sample.
- Skipping the random-jitter runs at ff, where no jitter row is set (313 CPU-s of impulse-sensitivity run at tt). The crossings configuration reads the jitter rows at ss_cold, so the bench can't tell from its corner whether the estimate is needed, and the datasheet prints the ff estimate.
- Decks that two benches both compute. Hashing every run of the single-bench runs (circuit and analysis, with the run folder and output names left out) found only the loop and gain benches' search fit and the model and gain benches' PFD fit, which `signoff run` already shares.

## What this leaves

On the shares above the cuts save about 4 CPU-minutes in the faults stage (the filter fault) and about 3 in the spec stage (buffer 30, ring and temperature 4 to 6, model 22 CPU-s a corner), some 7 CPU-minutes of the 258.5 estimated here, or about 5 of the fast host's 173.2. That is far short of the 30 CPU-minutes the fallback mode and the quadrature DLL need. What remains is transient device evaluation of runs whose length and step are set by what they measure: the mismatch samples of the pump and buffer benches (8 and 10, set by their rows), the loop's settling run at reltol 1e-5 and its closed run at the 18 ps step, the open run whose first 90 ns the closed run repeats, and the jitter estimate's runs, which the notes above keep as they are because their figures move with the step and the start.
