# Retune of the unit current after the new VI and bias

The redesigned VI (fixed share of 17.8 x I_VI, about 70% of the diode current at vmid, transconductor share about 30%) and the bias block's temperature mix (eight CTAT quarters less two PTAT eighths) were each tuned on their own. Put together, two rows were missed on the schematic:

| Row | Limit | Figure at the merge |
|---|---|---|
| band0_vmid at ff | at most 377 MHz | 382.9 MHz |
| band_temperature at ss | at least 50 mV | -65.6 mV |

I_unit's temperature slope is the fixed share's slope (that of I_VI) weighted by its share, plus the transconductor share's own drift. The transconductor on vctrl rises with temperature as its threshold falls, and at ss it sits closest to its turn-on (vmid is only 0.83 V at 1.71 V, and its degeneration resistor is high), so there it rises most. Estimated from the temperature bench's drift figures and the ring's own speed-up, I_unit at vmid fell by only about 3% from -40 to 125 C at ss, against about 15% at tt and 22% at ff. The frequency at vmid therefore rose by 16% (band 2) at ss, and N = 8 with band 3 chosen at 125 C needed 1.276 V at -40 C.

Both rows pull the same way at ff and ss. Band 0 at ff is read at -40 C and falls with a lower level or a shallower slope. Band 15 at ss is read at 125 C, where it was 865 MHz against at least 795, so the level there could come down by about 8%. A steeper slope helps the hold margin at ss, and a lower level at ss also moves the band chosen hot for N = 8 one band up, which removes most of the cold shortfall.

## Attempts

Figures are from `signoff sim signoff/pll.toml BENCH --corner C` on the schematic, one clone of the branch per bench and corner.

### 1. Four PTAT eighths in the sum branch (eight in the boost)

Two more bias_eighth units on sd, and four more on bx so that the boost still holds twice both counts. The bias bench then gives I_VI of 26.2, 21.4 and 15.7 uA at -40, 27 and 125 C at tt (-40%, was -36%), 22.3, 20.0 and 14.9 uA at ss (-33%, was -29%), and 29.0, 23.4 and 16.8 uA at ff (-42%, was -37%). The level at 27 C falls by 6 to 9%.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_low (MHz) | at most 400 | 209.7 | 164.4 | 279.2 |
| range_high (MHz) | at least 750 | 1282.8 | 1022.2 | 1684.2 |
| band_overlap (%) | at least 10 | 66.5 | 71.8 | 63.1 |
| band0_vmid (MHz) | at most 377 | 282 | 226.1 | 370.4 |
| band15_vmid (MHz) | at least 795 | 1063.1 | 822 | 1419.8 |
| vring_headroom (V) | at most 1.26 at ss | 1.116 | 1.076 | 1.122 |
| source_saturation (V) | at least 0.1 | 0.32 | 0.216 | 0.395 |
| band_temperature (mV) | at least 50 | 342.2 | 263.1 | 326.3 |
| Drift at vmid, band 2 | | +0.0% | +11.5% | -6.2% |
| Drift at vmid, band 9 | | -5.1% | +6.0% | -11.7% |

At ss the search now chooses band 4 for N = 8 at 125 C, which needs 0.926 V at -40 C. The least margin at ss is N = 15, band 14 chosen cold and held hot at 0.778 V. At ff the least margin is N = 8, band 0 chosen cold and held hot at 1.051 V.

### 2. Three PTAT eighths in the sum branch (six in the boost)

Half the step of attempt 1, to see whether a smaller change is enough. Only the two rows that limit it were run.

| Figure | Limit | ss | ff |
|---|---|---|---|
| band0_vmid (MHz) | at most 377 | | 376.7 |
| band_temperature (mV) | at least 50 | -100 | |
| Drift at vmid, band 2 / band 9 | | +13.9% / +8.3% | |

Band 0 at ff is met by only 0.3 MHz. At ss the search for N = 8 at 125 C now sits within one count of the same distance for bands 3 and 4, so the logic may keep band 3, which needs 1.31 V at -40 C (N = 8, band 3 chosen hot, the _alt figure). The bench's search for it ran out of its window, so it printed -100 mV. Attempt 1 is kept.

## The kept design on the other benches

Attempt 1 was also run through the bias, preset and noise benches at tt, ss and ff. Every row is met except vi_current_noise at ss, which was already missed at the merge (1.350 on the same bench before the change).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bias_settled (ns) | at most 1000 | 672.8 | 923.8 | 487.1 |
| preset_settled (mV) | at most 10 | 0.0001 | 0.0058 | 0.0002 |
| preset_unit_current (%) | at most 1 | 0.11 | 0.70 | 0.10 |
| bias_current_noise (1e-15/Hz) | at most 1.2 | 0.0010 | 0.0053 | 0.0003 |
| vi_current_noise (1e-15/Hz) | at most 1.2 | 0.861 | 1.578 | 0.544 |
| I_unit at vmid on the noise bench (uA) | | 87.4 | 64.1 | 117.5 |

The noise bench reads ss at 125 C, where the lower level hurts most. I_unit there fell from 68.4 to 64.1 uA, and the noise rose by 17%, more than the current alone explains. The likely cause, not split out by a run, is that the transconductor share (about half of the noise at ss in vi-noise.md) now carries a larger part of I_unit. The hold margin at ss and this row pull against each other. The hold margin came back because a lower I_unit at ss and 125 C moves the band chosen for N = 8 one band up, while the noise needs a higher I_unit at that same point. The band 0 row at ff leaves no room to raise the level everywhere, so a fix has to lower the VI's own noise at ss and is not a count change.
