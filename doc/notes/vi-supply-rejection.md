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
