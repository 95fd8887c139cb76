# vi: transconductor straight onto the gate line

XMgm now sinks its current from the gate line itself, next to XMfix, through the same switch into vgp or the park diode. The low-Vt fold pair (XMfold, XMfoldo) and the 1:1 share mirror (XMgsum, XMgout with XRgss and XRgos) are gone. The fold was needed while vgp sat at 0.4 to 0.55 V, where XMgm's source rose above its drain at the top of vctrl. With the raised gate line the sink node sits near 0.63 V at the top of vctrl even at ss, −40 °C and 1.71 V, where vgp is lowest, and XMgm keeps 0.14 V of V_DS − V_DSAT there.

We also cut the fixed share's degeneration to two thirds (XRfix l = 10.4 um, about 660 ohm, and the reference unit's XR at l = 12 um). XMfix was in triode at ss, −40 °C and 1.71 V, because I_VI is highest and vgp lowest there and 0.47 V of the drain voltage went to XRfix. The noise bench now reads the sink margin of XMfix and XMgm, since XMgout no longer exists.

## Why the noise fell

At ss (125 °C, 1.71 V) the old VI gave 1.346e-15/Hz and the new one gives 0.794 (noise bench at 1824c5e and 9e71777, schematic). The split by device at 1 MHz, in units of 1e-15/Hz, is:

| Devices | Before | After |
|---|---|---|
| six gate-line diodes | 0.346 | 0.344 |
| fourteen source legs | 0.143 | 0.142 |
| fold pair | 0.253 | |
| share mirror and its resistors | 0.323 | |
| XMgm and XRgm | 0.140 | 0.098 |
| XMfix and XRfix | 0.128 | 0.185 |

Every device of the transconductor path carried the same 125 to 133 uA at vmid with 0.2 to 0.3 V of V_eff, so each added about as much as XMgm. Taking four of them out removed more than the degeneration cut put back on XMfix. The diodes and legs are now two thirds of the total, and they are unit copies of the ring's source leg.

## Matching the old tuning curve

XMgm sinking directly had 13% more G_m/I_unit at vmid at tt, because the fold and mirror had lost some gain. XRgm went from l = 1.4 um to 2.2 um (about 1.1 kohm) and XMgm from W = 60 um to 160 um, which puts I_unit and G_m/I_unit at vmid back within 1.5% of the old VI. The curve no longer droops at the top of vctrl, where the old share mirror ran out of headroom. These are dc sweeps of the noise bench's circuit (band 10, schematic), with I_unit in uA and slopes in 1/V.

| Corner | I_unit at vmid, before | after | G_m/I_unit at vmid, before | after | G_m/I_unit at vdd − 0.5 V, before | after |
|---|---|---|---|---|---|---|
| tt | 88.75 | 88.34 | 1.004 | 1.003 | 0.74 | 1.12 |
| ss | 65.63 | 65.85 | 1.119 | 1.102 | 0.79 | 1.23 |
| ff | 116.16 | 114.52 | 0.940 | 0.942 | 0.68 | 1.05 |

I_unit at vmid at tt (band 10, vctrl at 0.486 vdd, core held at 0.6 vdd) is 96.09, 88.34 and 75.74 uA at −40, 27 and 125 °C, against 96.05, 88.75 and 76.73 uA before. The fall over temperature is 21.2% against 20.1%.

The loop and pump benches hold the VI's input branch as a subcircuit read from the VI netlist. It now holds XMref, XMgm and XRgm only, with XMgm's drain on vdd. The gate line is a low-impedance node, so a drain at vdd loads vctrl in the same way.

## Supply

The fold pair gave 0.085/V of the supply split at tt. A static check (operating points at vdd ± 10 mV, vctrl fixed at 0.486 of the nominal supply, core node held at 1.08 V, band 10, schematic) gives d ln I_core/d vdd of 0.146/V at tt, 0.164/V at ss, 0.152/V at ff and 0.208/V at ss, −40 °C and 1.71 V, against 0.240, 0.258, 0.247 and 0.422/V for the VI before. The ring bench's free-running figure was not run, because that bench holds the drawn ring.

## Attempts

All are schematic dc or `.noise` runs of the noise bench's own decks in scratch folders, at ss unless stated.

1. XMgm on the gate line at W = 60 um with the old XRgm. The noise fell to 0.824 at ss, but i_unit_high_ratio rose to 1.53 at tt and G_m/I_unit at vmid by 13%, which would move the loop's crossover.
2. XRgm at l = 1.8 to 2.2 um with XMgm at W = 80 to 130 um. At W = 130 um and l = 2.2 um the slope at vmid matched, but I_unit at vmid was 1.2% low at tt and 2.9% low at 125 °C. W = 160 um brought it back.
3. XRfix at l = 10.4 um against l = 8.8 um. The shorter one gave XMfix 0.174 V at the cold low-supply crossing but raised the ss noise by 0.04, and XMgm at about 0.15 V sets the margin there at either length, so l = 10.4 um is kept. With XMgm at W = 160 um the bench reads XMfix at 0.125 V and XMgm at 0.143 V at that crossing.

## Results

Noise and preset benches on the schematic at 9e71777 (`signoff sim` of each bench and corner in a scratch configuration without the layout key, because the drawn ring has no vcas pin yet). The noise bench holds no drawn ring.

| Figure | tt | ss | ff | ss, 1.71 V, −40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|---|
| vi_source_noise (1e-15/Hz) | 0.485 | 0.794 | 0.333 | 0.503 | 0.654 |
| bias_noise (1e-15/Hz) | 0.0009 | 0.0035 | 0.0006 | 0.0003 | 0.0087 |
| vi_sink_margin_v (V) | 0.184 | 0.176 | 0.219 | 0.125 | 0.216 |
| i_unit_low_ratio | 0.721 | 0.696 | 0.731 | 0.819 | 0.663 |
| i_unit_high_ratio | 1.458 | 1.449 | 1.476 | 1.391 | 1.472 |
| gate_line_mhz | 216.6 | 167.1 | 280.1 | 231.2 | 173.1 |
| i_unit_ua | 88.34 | 65.85 | 114.51 | 82.42 | 78.86 |
| vi_supply_ma | 0.622 | 0.457 | 0.814 | 0.598 | 0.542 |
| i_unit_error_pct, preset bench | 0.127 | 0.402 | 0.042 | 0.649 | 1.457 |

The same benches on main before this change (1824c5e) gave vi_source_noise 0.835, 1.346, 0.592, 0.751 and 1.137, vi_sink_margin_v 0.148, 0.129, 0.190, −0.020 and 0.172, and vi_supply_ma 0.940, 0.714, 1.228, 0.768 and 0.898. The preset bench gave 1.372% at ff, 1.71 V and 125 °C and 0.554% at the cold low-supply crossing before the change, so the hot low-supply crossing was already over 1% with the new bias and moves by 0.09 points here. That crossing is outside the preset row's corners.

The VI draws about 0.3 to 0.4 mA less, because the fold pair's two branches are gone. The noise bench's CPU fell from 2.8 to 2.4 s at tt.
