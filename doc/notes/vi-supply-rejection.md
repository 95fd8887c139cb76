# vi: cascode bias in the VI and supply rejection

The cascode gate bias of the ring's source legs is now the subcircuit vi_cascode in vi.spice, and vi instantiates it. vi and ring_osc both carry a vcas port, and pll.spice joins them on net vcas. Benches that hold vi take vcas from it. The temperature bench holds the ring without vi, so its fixed-current deck instantiates vi_cascode on its own. In the preset, jitter and noise decks every selected leg copy has its switch gate at vcas, as in the ring.

The temperature bench's fixed-current deck set vgp with four standard-threshold diodes, although the legs are low-threshold since the gate line was raised. Its diodes are now built from the leg's own source device, so the mirror ratio into the ring holds again.

## Sweep results

These runs are on the schematic ring (a scratch configuration without the layout key, because the drawn ring has no vcas pin yet) at 17c4a09.

| Bench, corner | Figures |
|---|---|
| noise, tt | vi_source_noise 0.862, vi_sink_margin_v 0.151, vi_supply_ma 0.928, gate_line_mhz 167.9 |
| preset, tt | i_unit_error_pct 0.170, vctrl_error_mv 0.0007 |
| ring, tt | f15_vmid_mhz 1096.4, f_750_mhz 749.6 at band 12, vring_750_v 1.073, triode_margin_v 0.158 at 940 MHz |

The VI supply now includes the follower's 18 uA, which the noise bench used to leave on the bench supply (0.912 mA before at tt). The preset bench's legs sit at vcas instead of 0 V, which moves i_unit_error_pct at tt from 0.094 to 0.170.

## Supply sensitivity

We split I_core's response to vdd at 1 kHz with VRING held at 1.08 V (band 10, vmid) by giving each group of devices its own supply. Its figures are fractional changes per volt, from the schematic at 17c4a09.

| Group | tt | ss | ss, 1.71 V, -40 C | ff |
|---|---|---|---|---|
| bias | 0.041 | 0.043 | 1.106 | 0.041 |
| input mirror (XMref and the reference units) | 0.069 | 0.065 | 0.117 | 0.071 |
| fold pair (XMfold, XMfoldo) | 0.085 | 0.087 | 0.079 | 0.085 |
| cascode follower | -0.002 | -0.001 | -0.002 | -0.002 |
| gate line, sinks and legs | 0.089 | 0.099 | 0.117 | 0.102 |
| sum | 0.283 | 0.292 | 1.418 | 0.297 |

Of the input mirror's 0.069 at tt, 0.046 is the bias's own I_VI, which moves 0.96 uA/V (of 21 uA) because i_vi follows vdd and the bias's output sinks see it. That part can only be removed in the bias.

Three more attempts were made. None was kept, so d ln f/d vdd stays at the first round's 0.201/V at tt, 0.212/V at ss and 0.270/V at ff (ring bench deck, band 10 at vmid, vdd ± 10 mV, schematic). Each attempt and its result:

1. XMref and XMcopy at W = 32 um, L = 4 um (same W/L). The input mirror fell to 0.046 at tt, which is the bias's part alone. With the fold pair at L = 1 um as well, d ln f/d vdd came out at 0.147/V at tt, 0.153/V at ss and 0.209/V at ff, and at 0.152/V at tt with the fold at L = 0.75 um. The sixteen-fold gate area on i_vi and on the eight boost units slows the fast start, so the preset bench read i_unit_error_pct 14.7 at ss (0.99 at W = 16 um, L = 2 um), against 1%. With the fold at L = 0.75 um it also took the sink margin at ss, -40 C and 1.71 V from 0.052 to 0.033 V.
2. The fold pair at L = 0.75 um, W = 60 um. The fold group fell from 0.085 to about 0.05 (0.033 at L = 1 um, where gate_line_mhz at ss dropped to 101.3). With the input mirror as before, d ln f/d vdd at tt came out at 0.221/V, so the split's gain did not carry over into the free ring.
3. A cascode gate bias with a gain near 1. The follower's body was tied to vcas (in a deep n-well) and its resistor replaced by a sink mirrored from a quarter source unit on vgp. With a fold cascode whose gate sits on vcas, the split sum at tt fell to 0.125. The follower's V_GS then falls from 0.63 V at ss, -40 C to 0.46 V at ff, 1.71 V, 125 C, below the 0.52 V the source margin needs there. The fold cascode also closes a positive loop through vgp, because a cut-off cascode drops the transconductor share and raises vgp and vcas further. One operating point at tt came out with vcas at 1.06 V and I_core at 0.27 mA. Neither part was kept.

A vcas that follows vdd one to one still looks like the largest step for the VI, but it needs a sink that works with vcas near 0.1 V at the cold low-supply corner, and a shift that stays between 0.52 and 0.54 V at both hot corners.

## VI noise and sinks

No change to the VI was kept, so vi_current_noise at ss stays at 1.39e-15/Hz and the sink margin at ss, -40 C and 1.71 V stays at 0.052 V. The final figures of the noise and preset benches are in the table below (34337a7, schematic).

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| vi_source_noise (1e-15/Hz) | 0.862 | 1.390 | 0.586 | 0.905 | 1.130 |
| vi_sink_margin_v (V) | 0.151 | 0.131 | 0.189 | 0.052 | 0.172 |
| i_unit_low_ratio | 0.716 | 0.694 | 0.727 | 0.811 | 0.666 |
| i_unit_high_ratio | 1.411 | 1.406 | 1.413 | 1.400 | 1.386 |
| gate_line_mhz | 167.9 | 130.2 | 218.2 | 152.1 | 143.6 |
| i_unit_ua at vmid | 87.1 | 64.5 | 116.9 | 73.5 | 80.1 |
| vi_supply_ma | 0.928 | 0.706 | 1.233 | 0.717 | 0.900 |
| i_unit_error_pct, preset bench | 0.170 | 0.749 | 0.081 | 0.297 | 0.510 |

## Current-sink follower and a longer input mirror

Two changes were kept in this round. The cascode follower XMcas now has its body on its own source (it sits in a deep n-well) and runs on a current sink instead of the 22 kohm resistor. The sink is an NMOS mirror fed by an eighth of a source leg on vgp (XMcas_copy, about 11 uA), so vcas follows vdd with a gain of 0.93 to 0.97 instead of 0.70 to 0.79. The input mirror XMref and every XMcopy went from W = 8 um, L = 1 um to W = 20 um, L = 2 um, which halves the copies' drift as their drain follows vdd. XMcopy is 1% narrower (19.8 um) than XMref, because the longer copy sat closer to the diode's current and raised I_unit by 0.7%. The hand copies of the input diode in the bias, model-fit and jitter benches follow XMref.

### Where the rest comes from

We split d ln I_core/d vdd as before, with each group on its own supply (VRING held at 1.08 V, band 10, vctrl at vmid, 1 kHz, schematic). The follower is counted with the gate line here, because its new copy device hangs on vgp and cannot be moved on its own. Figures are in 1/V, before at a544381 and after at 55ada3e.

| Group | tt before | tt after | ss before | ss after | ff before | ff after | ss_cold before | ss_cold after | ff_hot_low before | ff_hot_low after |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 0.026 | 0.027 | 0.033 | 0.034 | 0.021 | 0.021 | 0.032 | 0.033 | 0.030 | 0.031 |
| input mirror | 0.031 | 0.015 | 0.030 | 0.015 | 0.031 | 0.015 | 0.062 | 0.035 | 0.026 | 0.013 |
| gate line, sinks, legs and follower | 0.088 | 0.043 | 0.100 | 0.061 | 0.100 | 0.057 | 0.113 | 0.054 | 0.145 | 0.097 |
| sum | 0.145 | 0.085 | 0.163 | 0.110 | 0.152 | 0.093 | 0.207 | 0.122 | 0.202 | 0.142 |

At tt the legs alone give about 0.034 even with vcas following vdd exactly, because the band switch's gain is finite and VRING is held. That part sits in the frozen ring. The bias's part is the PTAT core's own drift (see "Bias block: unit currents against the supply"), and the sinks' drain conductance adds about 0.01.

### Free-running ring

The scratch deck holds bias, vi, the schematic ring_osc, the buffer and the divider, with band 10 and vctrl at vmid, and steps vdd by ± 10 mV.

| Corner | f at a544381 (MHz) | d ln f/d vdd at a544381 (1/V) | d ln f/d vdd at 6e63a15 (1/V) | f at 55ada3e (MHz) | d ln f/d vdd at 55ada3e (1/V) |
|---|---|---|---|---|---|
| tt | 865.7 | 0.132 | 0.093 | 866.3 | 0.080 |
| ss | 681.4 | 0.105 | 0.074 | 680.3 | 0.063 |
| ff | 1117.2 | 0.162 | 0.150 | 1117.0 | 0.110 |
| ss_cold | 730.2 | 0.230 | 0.235 | 738.8 | 0.216 |
| ff_hot_low | 905.5 | 0.131 | | 899.7 | 0.097 |

None reaches 0.05/V. Nearer the row's 750 MHz, band 8 at vmid at tt runs at 761.8 MHz with 0.133/V at a544381 and at 762.5 MHz with 0.082/V at 55ada3e. The model bench's figure, which picks the band by search, was not run.

### The follower's shift

The shift vgp − vcas moves with temperature more than before, because the sink's current falls hot with I_unit where the resistor's rose with vcas (static deck, band 10, VRING at 1.08 V).

| Corner | shift before (V) | shift after (V) | source V_SD after (V) |
|---|---|---|---|
| tt | 0.559 | 0.563 | 0.494 |
| ss | 0.529 | 0.525 | 0.505 |
| ff | 0.591 | 0.588 | 0.482 |
| ss_cold | 0.550 | 0.605 | 0.478 |
| ff_hot_low | 0.531 | 0.498 | 0.498 |

At the three sign-off corners the shift is within 4 mV of before. At ff_hot_low it is 33 mV lower, below the 0.523 V that "vi and ring_osc: raised gate line and cascoded source legs" gives for 0.1 V of source margin at 940 MHz, and at ss_cold it is 55 mV higher, which takes V_SD from the band switch. The ring bench holds the drawn ring and was not run, so its triode_margin_v at these points is not known.

### Attempts

All are schematic operating points of the split deck (vdd ± 10 mV, all supplies together) unless stated.

1. Current-sink follower with the body on its source at W = 4, 8 and 16 um (L = 1 um). d ln I_core/d vdd at tt was 0.099, 0.102 and 0.107/V. W = 4 um put vcas at 0.07 V at ss_cold, with the sink in triode, and W = 16 um lowered the shift at ff_hot_low to 0.45 V. W = 8 um was kept.
2. A level shift built from two PMOS devices, a low-Vt source follower up from vgp and a standard-Vt diode down to vcas, so that the shift follows the two thresholds. Its gain was 0.92, but the top copy ran out of V_SD at the hot corners and the shift rose to 0.67 V at ff_hot_low, where d ln I_core/d vdd came out at 0.223/V. Not kept.
3. The body on its source with the resistor load kept (W = 12 um). The gain rose only to 0.85 and tt gave 0.130/V. Half the current from a mirror and half from a resistor of twice the length gave a gain of 0.90 and 0.120/V at tt. The resistor limits the gain to about 1 − 1/(g_m·R), so neither was kept.
4. The input mirror at W = 16 um, L = 2 um. The input mirror's part fell to 0.016 at tt, but i_vi fell by 25 mV (0.493 V at tt, 0.299 V at ss_cold) and the bias's sinks lost compliance, raising the bias's own part at ss_cold. W = 20 um keeps i_vi at 0.523 V and 0.327 V and was kept.
5. A low-Vt PMOS cascode (W = 4 um, L = 1 um, gate on pg) under XMp_a in the bias's beta multiplier. The PTAT core's slope fell only from 0.121 to 0.097/V at tt, I_VI's rose from 0.030 to 0.033/V, and the PTAT current fell 2.7%. Not kept.
6. A low-Vt NMOS cascode (W = 16 um, L = 1 um, gate on nd) over the four Mn_2 units. The PTAT core's slope fell from 0.121 to 0.035/V at tt and the CTAT current's from 0.030 to 0.017/V, but I_VI's stayed at 0.031/V (0.026 against 0.023 at ff), because the eighths no longer took back the quarters' share, and the PTAT current fell 8%. At tt each quarter moves 0.040/V and each eighth 0.118/V, which leaves 0.024/V on the sum diode after the subtraction, and the vi sinks add 0.006/V through vcn, which follows one quarter. Not kept.

### Checks

All on the schematic at 55ada3e (`signoff sim signoff/pll.toml BENCH --corner C`, and `crossings/pll.toml` for the crossings). The drawn ring was made with `make gds` in the worktree, and none of these benches simulates it.

| Figure | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| vi_source_noise (1e-15/Hz) | 0.542 | 0.868 | 0.380 | 0.534 | 0.752 |
| vi_sink_margin_v (V) | 0.184 | 0.176 | 0.219 | 0.121 | 0.216 |
| i_unit_ua | 88.41 | 65.72 | 114.55 | 83.89 | 78.18 |
| i_unit_low_ratio | 0.717 | 0.691 | 0.727 | 0.818 | 0.657 |
| i_unit_high_ratio | 1.471 | 1.461 | 1.489 | 1.395 | 1.488 |
| gate_line_mhz | 217.1 | 168.2 | 279.4 | 236.7 | 167.9 |
| vi_supply_ma | 0.632 | 0.461 | 0.829 | 0.617 | 0.542 |
| i_unit_error_pct, preset bench | 0.106 | 0.655 | 0.040 | 0.722 | 1.383 |
| settle_ns, bias bench | 692 | 913 | 510 | 902 | |
| supply_slope_per_v, bias bench | 0.034 | 0.040 | 0.034 | 0.047 | |

The noise rose by about 0.05 to 0.09 at every corner, most of it with the follower change (0.866 at ss at 6e63a15), because the sink's noise now reaches vcas through the follower's 1/g_m. The bias bench's slope at ss_cold fell from 0.050 to 0.047, because the wider input diode lifts i_vi. The preset bench was already over 1% at ff_hot_low (1.457 before), which is outside the row's corners.
