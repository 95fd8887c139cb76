# Pump at the top of vctrl

At −40 °C and 1.71 V (the design review, finding 24) the pump's DN current collapsed a little above 1.27 V of vctrl, well inside the range that the loop must reach (0.45 V to vdd − 0.4 V). UP was unaffected. A loop that a preset release or a saturated band pushes up there can't pull vctrl back, because the only charge left is the UP half of the reset pulse. We mended it in two steps, and the second step came from the new match row failing in the mismatch run.

## Cause

The replica amplifier (xgrep, a cp_gm) sets vbn, the gate of both DN sinks. Its PMOS half is off above about 0.7 V at −40 °C, because the tail then needs vctrl plus 1.1 V of source-gate voltage below vdd. Above that only the NMOS half works. Its standard-threshold diode loads (xmnl1, xmnl2) drop about 1.2 V at −40 °C, so na sits near 0.5 V. The NMOS pair's source follows vctrl, and xmn1 runs out of drain voltage near 1.28 V. The amplifier's gain is then gone, vbn falls and DN dies. The five dump followers are the same cell and lose their NMOS half at the same voltage.

## Fix

1. The loads xmnl1 and xmnl2 of cp_gm are now pfet_01v8_lvt at the same size (W = 2, L = 1). na rises by about 0.45 V (0.52 to 0.96 V at vctrl = 1.0 V), and at ss, −40 °C and 1.71 V xmn1 keeps 0.37 V of saturation margin at vctrl = 1.31 V. The match stays within 5% up to vdd − 0.2 V at every corner, where UP itself starts to fall because its sources leave saturation.
2. With only the loads changed, the match failed in the tt mismatch run (5.65% in sample 5, 0.38 to 5.65% over the 8 samples, flat over vctrl). The cause is the DN sinks (xmdn against xmrdn), which ran at W = 8, L = 1 with about 0.1 V of overdrive. Their current mismatch scales with 1/L, so both sinks are now W = 12, L = 4. At the table codes (2 to 4) they keep 0.21 V of saturation margin at vctrl = 0.45 V with DN on, and 0.08 V at code 15. The higher gate voltage also gives the replica amplifier's output device more room at the top.

## Results

Figures from `signoff sim` of the pump bench (schematic of bias, pfd, cp, lf and vi with the extracted ring). The before column is the bench at 53aa703 with the old pump, the middle one is 2686a53 (loads only) and the last one is a3ceccf. The before column and the crossings are nominal runs (`--samples 0`), and the sign-off corners of the last column are 8 mismatch samples each.

| Corner | updn_mismatch_pct before | loads only | final |
|---|---|---|---|
| tt | 0.313 | 0.384 to 5.647 (8 samples) | 0.534 to 2.437 |
| ss | 0.329 | | 0.518 to 2.295 |
| ff | 2.263 at 1.49 V | | 0.555 to 2.477 |
| ss_cold | 44.529 at 1.28 V | 0.402 | 0.416 |
| ff_hot_low | 0.776 | 0.846 | 0.508 |

The spur row holds at every corner (−88.99 dBc at worst, ff), and the preset bench still gives 0.0001 mV at tt, 0.35 mV at ss_cold and 0.0001 mV at ff_hot_low against 10 mV (a3ceccf). At ss_cold preset_unit_current misses by the same 7.99% that the crossings record puts on the VI's fast port.

A short transient from vctrl and vc1 parked at 1.36 V at ss, −40 °C and 1.71 V, code 3, with fb 1 ns early, shows the recovery. Our own deck built from the bench's `pump_deck` (schematic, nominal) moved vc1 by −0.59 mV a cycle with the final pump, close to the 13 µA for 1 ns into 20.5 pF that we expect. The old pump moved it by +0.63 mV a cycle, away from lock. This case is not a bench figure.

## Headroom of the rest

Operating points of our own decks (schematic, nominal, code 4) at the final pump:

| Device | Condition | ss, −40 °C, 1.71 V | ff, 125 °C, 1.71 V |
|---|---|---|---|
| UP unit (xmuf_1) | UP on, vctrl = 1.31 V | 0.19 V | 0.20 V |
| DN sink (xmdn) | DN on, vctrl = 0.45 V | 0.27 V | 0.21 V |
| cp_gm NMOS pair (xgrep.xmn1) | vctrl = 1.31 V | 0.37 V | 0.71 V |
| replica output device (xgrep.xmn2) | vctrl = 1.31 V | 0.20 V | −0.05 V |

The steering switches only add 20 to 50 mV, and the dump node stays within 10 mV of vctrl over the whole range with both pulses off.

Two weak spots remain, and neither moves the match by more than 1%:

- At ff, 125 °C and 1.71 V the replica's output device enters triode above about 1.2 V, because vbn is only 0.68 V there. rep then sits up to 56 mV under vctrl at 1.31 V, and the match reads 0.5%.
- At ss and −40 °C the PMOS tail of cp_gm is in triode from about 0.5 V, and the NMOS tail does not carry its full current until 0.75 V. In between, each transconductor has 1.3 to 1.5 µA of its 4 µA. A low-threshold PMOS pair closes that gap, but it moves the dump node 15 mV (tt) to 35 mV (ff, 125 °C, 1.71 V) above vctrl at 0.45 V, against 4 mV now, so we did not take it.
