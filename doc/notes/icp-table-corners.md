# Pump table: bandwidth at ff from a table fitted at tt

The pump code table (`rtl/pll_icp_table.sv`, from `model/icp_table.py`) is computed from the model's fit at tt alone. For each band and N it takes κ = Kvco/f_out at the lock voltage and picks the code nearest a 2.1 MHz crossover. A band that locks far from vmid at tt is only chosen at another corner, where it locks near vmid, so the generator takes κ no further than a central span from vmid.

With that span at 0.2 V the sign-off run (an earlier clean-clone `make test`, model fitted to the schematic) gave these crossovers in the bands that the logic chose:

| Corner | N = 8 | N = 15 |
|---|---|---|
| tt | band 2, code 2, 2.06 MHz, 64.7° | band 8, code 3, 2.16 MHz, 64.4° |
| ss | band 4, code 2, 1.89 MHz, 65.0° | band 13, code 3, 2.04 MHz, 64.2° |
| ff | band 0, code 6, 2.82 MHz, 62.0° | band 5, code 7, 3.72 MHz, 58.2° |

At ff band 5 locks near vmid, but at tt it would lock about 0.3 V above vmid, where the fitted curve flattens. The table therefore took κ at vmid + 0.2 V, gave it code 7, and the crossover at ff came out above the specification's 3.5 MHz.

We then recomputed the crossovers offline from the same run's fit files (each corner's `fit.json`, the model's `crossover` function, the bands above), with only the span changed. No simulation was rerun.

| Span | tt, N = 8 / 15 (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| 0.2 V | 2.06 / 2.16 | 1.89 / 2.04 | 2.82 / 3.72 |
| 0.1 V | 2.06 / 2.16 | 1.89 / 1.76 | 2.01 / 2.42 |
| 0.05 V | 2.06 / 2.16 | 1.89 / 1.76 | 1.74 / 2.42 |
| 0 (κ at vmid) | 2.06 / 1.86 | 1.89 / 1.76 | 1.74 / 2.09 |

A span of 0.1 V puts every case between 1.76 and 2.42 MHz with at least 63° of margin, so the generator now uses it and the table was regenerated from the same tt fit (`tests/cases/fit_tt.json`). It also moves the transistor loop's pump code at ff from 7 to 3.

The model bench at ff on the new table (`signoff sim signoff/pll.toml model --corner ff`, model fitted to the schematic) gave band 0 with code 3 at N = 8 (2.01 MHz, 63.9°) and band 5 with code 3 at N = 15 (2.42 MHz, 63.2°), as the offline recompute said. The README's results give the figures of the last whole run.

## After the raised gate line

With the transconductor on the gate line, κ hardly changes from band to band, and the generator run on the model bench's new tt fit (`signoff sim signoff/pll.toml model --corner tt` at 62ff60c) puts code 2 in every entry of the table. That table is right at tt, where it moves N = 15 in band 8 from code 3 (2.30 MHz) to code 2 (about 1.97 MHz). It is wrong for the held-band case at ff, which reads the table at 125 °C, where I_cp is 40% lower. There band 5 at N = 15 locks 0.13 V above vmid and gives 1.595 MHz with code 3 (model bench at ff on 62ff60c). With code 2 it would fall to about 1.37 MHz, below the specification's 1.5 MHz, by the ratio of the two pump currents (12.83 against 14.97 µA at tt). This was estimated from that ratio and not simulated.

We therefore kept the table generated from the earlier fit (`tests/cases/fit_tt.json`). It gives 2.11 and 2.30 MHz at tt, 2.62 and 2.88 MHz at ff, and 1.595 MHz at the held case at ff. It is listed as icp_table_recentre until I_cp keeps its ratio to I_unit over temperature (temperature_icp_ratio), after which the table can be regenerated at 2.1 MHz again.
