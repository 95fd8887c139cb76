# vmode hooks in vi, bias and ring_osc

The voltage-fed fallback mode needs three things from the existing blocks before vreg can be placed: a gate line that vreg's OTA can drive, a unit current for vreg's reference ladder, and a pin on the ring's core node. In current mode none of them may move a figure. Every run below is a schematic of bias and vi with the extracted ring core where a bench holds it, made with `signoff sim` in this worktree on the commit named (or in a scratch folder where the note says so).

## Ports

| Block | Ports | New |
|---|---|---|
| vi | vdd vss en fast vmode i_vi vctrl vgp vcas | vmode, high in the fallback mode |
| bias | vdd vss en fast i_vi i_cp i_reg vmid | i_reg, a unit sink for vreg |
| ring_osc | vdd vss en b3 b2 b1 b0 vgp vcas vring tap | vring, the core node |

Every deck and netlist that holds these blocks ties vmode to 0 and ends i_reg on a PMOS diode from vdd of XMref's size (`stimulus.reg_load`), which is the load that vreg's input mirror will present. spice/pll.spice has a top-level vmode pin on the vi instance and holds the same diode on i_reg until vreg is added. The loop bench ties vmode low.

## vi in vmode

With vmode high, the sink switch XMsw opens and XMpark_sw closes whatever en does, so both sinks run into the park diode and keep their drain voltage. XMoff has a second PMOS in series, gated by vmode, so vgp is never pulled to vdd under vreg even if en falls. The six gate-line diode units keep their gates on vgp and close the diode from their common drain (node diode) to vgp through one low-Vt NMOS (XMclose) gated by the inverse of vmode. XMsw takes its current from that drain node. The switch carries only vgp's charging current, so there is no DC drop in the current path, and in vmode the diodes' drains float up to vdd while vgp sees only their gates.

vi_cascode is untouched and keeps following vgp in vmode, so the legs stay cascoded.

With vmode high, en high, every leg on and vgp held by a source swept from 0.35 V to vdd − 0.5 V, the largest current drawn from vgp is printed by the noise bench as vmode_vgp_load_ua. On 03c81e8 it is below 1 nA at tt, ss, ff and ss_cold and 9 nA at ff_hot_low, against the 0.63 to 0.73 mA that XMoff and the diodes drew with en low. The deck costs about 1.5 CPU-seconds a corner.

## Current mode against main (727ebe8)

Noise bench (schematic), main against this branch on 03c81e8:

| Corner | vi_source_noise (1e-15/Hz) | bias_noise (1e-15/Hz) | i_unit_ua | gate_line_mhz |
|---|---|---|---|---|
| tt | 0.5421 / 0.5422 | 0.0010 / 0.0010 | 88.35 / 88.35 | 217.1 / 229.9 |
| ss | 0.8676 / 0.8679 | 0.0037 / 0.0038 | 65.72 / 65.72 | 168.2 / 193.3 |
| ff | 0.3805 / 0.3805 | 0.0007 / 0.0007 | 114.44 / 114.44 | 279.4 / 287.2 |
| ss_cold | 0.5370 / 0.5371 | 0.0003 / 0.0004 | 83.55 / 83.55 | 236.6 / 246.9 |
| ff_hot_low | 0.7519 / 0.7525 | 0.0095 / 0.0098 | 78.20 / 78.20 | 167.9 / 181.0 |

The sink margin, the tuning span and the filter corner print the same digits. The gate-line bandwidth rises because the six diode drains and XMsw's drain no longer sit on vgp. The switch's resistance and the drain node's capacitance put a second pole above 5 GHz, and the response from vctrl to I_core falls smoothly with no peaking (scratch AC deck, tt).

The supply sensitivity of I_core (band 10, vctrl at vmid, core node held at 0.6 vdd, scratch decks in /work/runs/h-ports/scratch from the noise bench's netlists, main's vi swapped in for the first figure) did not move:

| Corner | d ln I/d vdd at DC (1/V) | at 1 MHz (1/V) |
|---|---|---|
| tt | 0.0857 / 0.0857 | 0.0697 / 0.0698 |
| ss | 0.0868 / 0.0869 | 0.0657 / 0.0658 |
| ss_cold | 0.1188 / 0.1188 | 0.0971 / 0.0971 |

The ring bench at tt gave the same figures as main to the printed digit (f_low_mhz 209.4, f_high_mhz 1432.4, overlap_pct 75.3, vring_v 1.114, triode_margin_v 0.145, triode_margin_750_v 0.151), except f0_vmid_mhz 282.0 against 281.9, f15_vmid_mhz 1063.4 against 1063.5 and f_940_mhz 943.1 against 942.4 in the headroom search. The preset bench at tt gives i_unit_error_pct 0.1047 against 0.1059, and supply_ma rises by 21.5 uA, the new unit current in its load.

At the crossings (`signoff sim crossings/pll.toml`, 1.71 V) on 03c81e8:

| Bench, corner | Figures |
|---|---|
| ring, ss_cold | f_low_mhz 195.6, f_high_mhz 1187.3, overlap_pct 63.8, f0_vmid_mhz 234.5, f15_vmid_mhz 918.9, vring_v 1.258, triode_margin_v 0.144, vring_750_v 1.224, triode_margin_750_v 0.182 |
| ring, ff_hot_low | f_low_mhz 227.9, f_high_mhz 1438.9, overlap_pct 79.5, f0_vmid_mhz 318.1, f15_vmid_mhz 1072.9, vring_v 0.925, triode_margin_v 0.111, vring_750_v 0.880, triode_margin_750_v 0.125 |
| preset, ss_cold | i_unit_error_pct 0.7319, vctrl_error_mv 0.4427 |
| preset, ff_hot_low | i_unit_error_pct 1.3822, vctrl_error_mv 0.0012 |

Main at ss_cold gave the same ring figures within 0.1 MHz at the rows, and band edges that scatter by up to 0.1% in both directions, which is the bench's reltol of 1e-3. The preset's 1.38% at ff_hot_low is the open crossing_preset_hot_low find, and main gives 1.3832 there.

## bias

i_reg is a copy of the vi sink: two low-Vt cascodes on vcn over four bias units on the filtered line vf, so it carries I_VI (21.56 uA at tt, i_reg_ratio 1.000, and 0.2% low at 0.3 V, as i_vi). The four new units add their gates to vf, which lowered the filter corner from 12.46 to 12.20 kHz and lengthened settle_ns from 692 to 706 ns at tt. Cf is now 66.2 um square instead of 67, which gives 12.48 kHz and 694 ns. The other bias bench figures at tt print the same digits, except i_vi's noise at 1 MHz (8.60 to 8.79e-15/Hz) and 10 MHz (7.96 to 7.56e-15/Hz). The new cascodes on vcn and the extra gate-drain coupling into vf carry a little more of the cascode bias's noise into i_vi. On the noise bench this is the 0.0001 step in bias_noise above, against a 1.2 line.

## ring_osc

The layout script carries the VRING met1 bus 0.3 um on to the right edge of the cell and puts a met1 pin shape (68/16) and the vring label there. `signoff run signoff/ring_osc.toml` on 03c81e8 passes DRC, LVS, extraction, core_span (3.810, 3.575 and 3.947 at tt, ss and ff, as before) and the layout_via fault, which LVS now reports as port vring lacking one switch drain. The wiring capacitance is 790.7 fF in all.

VRING's capacitance on the extracted core, band 15, en high, vgp and vcas at the ringcore bench's values, VRING held by a source at its band 15 mean with 1 V of AC at 10 MHz (scratch deck, ring at its metastable point):

| Corner | VRING (V) | Extracted (pF) |
|---|---|---|
| tt | 1.113 | 0.75 |
| ss | 1.079 | 1.28 |
| ff | 1.120 | 0.68 |

This leaves 0.72 pF of the 2 pF budget at ss for the vring wire and vreg's switched capacitor, whose allowance is 0.3 pF.

## Failures and fixes

- A transmission gate between vgp and the diodes' gates (W = 40 um low-Vt NMOS and PMOS) worked but raised vi_source_noise at tt from 0.5421 to 0.5715 (5.4%) and lowered gate_line_mhz from 217.1 to 202.5. With no current through it at low frequency, its thermal noise sits in series with the diodes' gates and so appears on vgp whole. Moving the switch into the diodes' drain-to-gate connection leaves its noise on the drain node, where only the diodes' drain conductance sees it.
- The drain switch was first a low-Vt transmission gate of W = 10 um. In vmode its PMOS half sits at V_SG = 0 and leaked 4.4 uA from vgp at ff_hot_low. The NMOS alone has at least 0.2 V of overdrive with vgp up to 1.07 V at 1.71 V, so the PMOS half was dropped and the NMOS widened to 20 um.
- pfet_01v8_lvt has no model below L = 0.35 um ("could not find a valid modelname").
