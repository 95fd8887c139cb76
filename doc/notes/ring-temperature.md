# ring: frequency against temperature

The ring runs faster when hot at the same core current, because VRING falls with the thresholds. The band search picks a band at vctrl = vmid, and the loop must then hold that band wherever the die temperature goes. We therefore give I_unit a designed negative temperature slope, through the bias block's sum branch, so that the frequency at vmid stays nearly flat from -40 to 125 C. I_CP comes from the same branch and follows it.

All figures below are from the schematic (transistors with junction areas and wire loads), from the temperature bench (`signoff sim signoff/pll.toml temperature --corner CORNER`) and the bias bench, at each corner's process and supply. The temperature bench runs -40 and 125 C at every corner, whatever the corner's own temperature.

## The ring alone at a fixed current

The temperature bench first feeds the ring, buffer and divider from a bench current into a copy of the VI's gate-line diode, in band 10, with the ring on its own supply source so that I_core is measured directly. Two currents at each temperature give the speed-up at one I_core (the geometric mean of the four, 0.75 to 0.77 mA) and alpha = d ln f / d ln I.

| Corner | I_core (mA) | f at -40 C (MHz) | f at 125 C (MHz) | VRING at -40 / 125 C (V) |
|---|---|---|---|---|
| tt, 1.80 V | 0.54 | 380.6 | 460.5 | 1.101 / 0.878 |
| tt, 1.80 V | 1.07 | 699.6 | 800.8 | 1.160 / 0.968 |
| ss, 1.71 V | 0.54 | 356.4 | 424.9 | 1.149 / 0.935 |
| ss, 1.71 V | 1.06 | 653.9 | 741.8 | 1.210 / 1.025 |
| ff, 1.89 V | 0.55 | 416.4 | 501.2 | 1.036 / 0.817 |
| ff, 1.89 V | 1.08 | 763.7 | 863.8 | 1.094 / 0.910 |

| Corner | Speed-up, -40 to 125 C | alpha | I_unit slope that cancels it |
|---|---|---|---|
| tt | 16.0% | 0.85 | -16.0% |
| ss | 14.5% | 0.86 | -14.7% |
| ff | 14.9% | 0.84 | -15.2% |

The speed-up is larger at low current (about 19% near 400 MHz and 13% near 750 MHz at tt), so one slope can only centre both ends roughly. The earlier estimate of about 11% came from a run in which I_unit moved as well.

## The slope

The bias block sums eight quarter copies of its CTAT current and takes away some eighths of its PTAT current (bias-design.md). The figures in this note were taken with two eighths and the earlier VI. The present count of four was set after the VI redesign (retune-vi-bias.md). The bias bench gives I_VI of 27.6, 23.0 and 17.7 uA at -40, 27 and 125 C at tt (-36%), 23.3, 21.2 and 16.5 uA at ss (-29%), and 30.9, 25.7 and 19.6 uA at ff (-37%). I_unit at vmid falls by only about half as much, because the VI's transconductor current at vmid rises with temperature as its threshold falls. From the drift below and the ring's speed-up, I_unit falls by about 19% at tt.

The counts were chosen against the vmid coverage rows as well. A steeper slope or a higher level raises band 0 at vmid at ff (-40 C), and a steeper slope or a lower level lowers band 15 at vmid at ss (125 C). The eight-and-two mix leaves 6% on both (ring bench, at each corner's own temperature).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band 0 at vmid (MHz) | at most 377 | 278.8 | 234.3 | 352.9 |
| Band 15 at vmid (MHz) | at least 795 | 1051.7 | 847.6 | 1363.4 |
| Lowest frequency (MHz) | at most 400 | 225.9 | 187.0 | 287.5 |
| Highest frequency (MHz) | at least 750 | 1270.5 | 1024.7 | 1647.4 |
| Least band overlap (%) | at least 10 | 58.3 | 61.7 | 57.2 |
| VRING at 940 MHz (V) | at most 1.26 at ss | 1.114 | 1.076 | 1.121 |
| Source V_SD - V_DSAT at 940 MHz (V) | at least 0.1 | 0.322 | 0.216 | 0.398 |

Cold, the unit current at the bottom of the compliance range is now about 30% higher than before, so at ff band 15 starts at 1127 MHz and no longer reaches 940 MHz. The ring bench then sets up 940 MHz in the highest band that reaches it (band 11 at ff, where the search stopped at 951 MHz), where each source leg carries more current than it would in band 15.

With the slope, the frequency at vmid moves as follows from -40 to 125 C (temperature bench).

| Corner | Band 2 at vmid | Band 9 at vmid |
|---|---|---|
| tt | +1.8% | -3.7% |
| ss | +6.1% | +1.0% |
| ff | +3.4% | -3.8% |

The first schematic moved by +23.7% in band 10 at tt.

## A band held from one extreme to the other

For N = 8 (400 MHz) and N = 15 (750 MHz) the bench picks the band that the search would choose at vmid at one extreme and finds, by secant steps, the vctrl that gives the target in that band at the other. hold_margin_mv is the least distance of those vctrl values inside 0.45 V to vdd - 0.5 V, and the project's row band_temperature asks for at least 50 mV at every corner.

| Corner | N = 8, chosen cold, held hot | N = 8, chosen hot, held cold | N = 15, chosen cold, held hot | N = 15, chosen hot, held cold | hold_margin_mv |
|---|---|---|---|---|---|
| tt | band 2, 0.853 V | band 2, 0.883 V | band 8, 0.963 V (band 9, 0.857 V) | band 9, 0.772 V | 321.9 |
| ss | band 4, 0.746 V | band 4, 0.808 V (band 3, 1.064 V) | band 12, 0.855 V | band 12, 0.854 V (band 13, 0.750 V) | 145.7 |
| ff | band 1, 0.745 V | band 0, 1.172 V | band 5, 0.984 V (band 6, 0.851 V) | band 5, 0.990 V (band 6, 0.813 V) | 217.7 |

A band in parentheses is the other band of the search's final compare, which the logic may keep because it sits within one count of the same distance (below). The least margin is at ss, where band 3, chosen at 125 C for N = 8, needs 1.064 V at -40 C against the 1.21 V edge. The whole bench took 113, 147 and 168 s at tt, ss and ff on the shared machine.

With the earlier flat bias current, the same bench at tt (then searching 0.15 V past each compliance edge) found band 4 chosen cold for N = 8 needing vctrl below 0.30 V at 125 C, and band 1 chosen hot needing more than 1.45 V at -40 C. Both lay outside the search window, so the bench printed the window edge (hold_margin_mv = -150). The N = 15 cases were 122 and 40 mV inside.

The search counts to a resolution of 1/32. Where the two bands of its final compare sit within one count of the same distance from the target, the logic may keep either, so the bench holds both and takes both into hold_margin_mv (printed as the _alt figures).

## Side effects

I_CP falls with I_VI (36% at tt) while I_unit falls by about 19%, so the loop's crossover, which goes as I_CP/I_unit, is about a fifth lower at 125 C than at -40 C. The pump table over band and N does not see temperature, so the model's bandwidth rows must be read at both extremes once the model exists.

The slope will move when the VI changes, because the VI's transconductor share sets how much of the bias slope reaches I_unit. The knob is the two counts in the sum branch and, twice over, in the fast boost.

The loop bench at tt (benches/loop.py loop with the tt header and the schematic, run outside signoff because its 30-minute limit was reached on the shared machine) still locks with the new bias: band 9, preset 2.95% fast, fb wander 5.0 ps, static phase error 14.5 ps, 3.58 mW, with the same 118,105 closed-loop time points as before.
