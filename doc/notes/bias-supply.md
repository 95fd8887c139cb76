# Bias block: unit currents against the supply

The VI turns I_VI into the fixed share of I_unit, so any supply dependence of I_VI reaches the ring's core current as a fraction. The architecture (section Supply rejection) puts the bias among the causes of the ring's supply sensitivity, and the project row bias_supply_sensitivity holds the bias's own share to 0.05/V at every corner.

## What the bench measures

The bias bench sweeps every supply of the deck together from 1.70 to 1.90 V in 10 mV steps, at the corner's temperature, with en high and fast low. i_vi and i_cp feed copies of the PMOS diodes of vi and cp, so each port follows vdd as it does in the PLL. The slope at each point from 1.71 to 1.89 V is the central difference of ln I over the neighbouring points (that is, vdd ± 10 mV). The bench prints i_vi_supply_per_v and i_cp_supply_per_v at the corner's own supply and supply_slope_per_v, the largest size of either over the range, which is the row's figure. The sweep is a dc analysis, so the figure is a static slope. Because ff is at -40 C, its sweep down to 1.71 V covers the case of finding 26 of the design review on that process.

## Where the slope came from

We split the slope at tt, 1.8 V and 27 C with operating points at vdd ± 10 mV in scratch decks on the schematic, reading each device's current.

| Part | Before (1/V) | After (1/V) |
|---|---|---|
| PTAT core (Mn_1) | 0.121 | 0.121 |
| CTAT current (Mc_x) | 0.037 | 0.030 |
| One quarter | 0.061 | 0.040 |
| Sum diode sd | 0.051 | 0.024 |
| I_VI into the vi diode | 0.097 | 0.030 |

Before the change the sink units added 0.045/V of their own, because the port moves with vdd and a unit's drain conductance is about 0.045 of its current per volt (doubling L to 2 um did not help in this kit, and L = 4 um would have quadrupled the gate load on sd). The cascodes remove nearly all of it. The quarters added 0.024/V over Mc_d through their V_SD, which the cascode mirror holds to 0.010/V with L = 2 quarters. What is left is the PTAT core's own 0.12/V, which reaches the CTAT current through Mc_i (0.03/V) and is partly taken back by the eighths. A further cut would need the beta multiplier's mirror cascoded, which its standard-Vt pfets leave no room for at 1.71 V.

At ss_cold the slope is 0.050/V, on the line. There the reference diode of vi holds i_vi at 0.34 V and the vi cascodes have little drain left, while I_CP, whose port sits higher, moves only 0.038/V. The crossing is outside the sign-off corners, and a vi diode that sits higher (for example a low-Vt one) would give the cascodes their margin back.

## Before and after

Commit bcd82eb is the design before this change, run with the same bench (its quarter probe pointed at the standard-Vt quarter), and 296c847 is the design after it. The figures come from `signoff sim signoff/pll.toml bias --corner C` and `signoff sim crossings/pll.toml bias --corner C` on the schematic.

| Corner | d ln I_VI/d vdd, before | after | Largest over 1.71 to 1.89 V, before | after | Mc_x V_DS - V_DSAT (mV), before | after |
|---|---|---|---|---|---|---|
| tt | 0.097 | 0.030 | 0.132 | 0.034 | 155 | 593 |
| ss | 0.100 | 0.040 | 0.100 | 0.040 | 270 | 679 |
| ff | 0.095 | 0.023 | 1.282 | 0.035 | 108 | 580 |
| ss_cold | 1.555 | 0.050 | 1.555 | 0.050 | -78 | 225 |
| ff_hot_low | 0.100 | 0.033 | 0.100 | 0.033 | 295 | 847 |

The unit currents keep their temperature table at tt and 1.8 V within about 1% (static deck of the same runs, port at vdd - 0.8 V).

| Current | -40 C before (uA) | after | 27 C before | after | 125 C before | after |
|---|---|---|---|---|---|---|
| I_VI | 26.24 | 26.05 (-0.7%) | 21.37 | 21.56 (+0.9%) | 15.69 | 15.52 (-1.1%) |
| I_CP | 13.12 | 13.02 (-0.8%) | 10.69 | 10.78 (+0.8%) | 7.861 | 7.778 (-1.1%) |

The temperature bench at tt (`signoff sim signoff/pll.toml temperature --corner tt`, drawn ring, other blocks schematic) gives band_temperature 292.7 mV before and 283.6 mV after, against at least 50 mV, with the drift at vmid going from -1.34 to -1.72% in band 2 and from -5.92 to -6.30% in band 9.

The old table took part of its curvature from the narrow standard-Vt quarters, whose share of Mc_d fell with temperature. The new mirror's ratio is exact, so Mc_1's width (100 um), Rc (101 kohm) and the eighth count (five) were tuned together. The best three-point fit we found leaves the ends about 1% low and the middle 0.9% high.

## Saturation margins

Scratch operating points at 1.71 V and -40 C, and at 1.71 V and 125 C, on tt, ss, ff, sf and fs give these least margins (V_DS - V_DSAT) for the devices that carry the unit currents.

| Device | Least margin (mV) | Where |
|---|---|---|
| Mc_x | 224 | sf, -40 C |
| quarters | 110 | fs, 125 C |
| Mc_d | 37 | fs, 125 C |
| sink units (vi, cp) | 71, 73 | ss, 125 C |
| vi cascodes | 7 | sf, -40 C |
| pump cascode | 97 | sf, -40 C |
| Mc_dc | -73 | fs, 125 C |

Mc_dc, the cascode on Mc_d, goes into triode hot on the fast pfet processes, because the low-Vt Vsg falls to about 0.3 V there. This only leaves Mc_d at a somewhat larger V_SD than the quarters and does not depend on vdd. The vmid amplifier's tail unit (Utail) is 40 mV short of saturation at fs, -40 C and 1.71 V, as it was before this change. It sets vmid's accuracy there (-6.3 mV at that point) and carries none of the unit currents.
