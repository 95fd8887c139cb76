# vmode hooks in vi, bias and ring_osc

The voltage-fed fallback mode needs three things from the existing blocks before vreg can be placed: a gate line that vreg's OTA can drive, a unit current for vreg's reference ladder, and a pin on the ring's core node. In current mode none of them may move a figure. Every run below is a schematic of bias and vi with the extracted ring core where a bench holds it, made with `signoff sim` in this worktree on the commit named (or in a scratch folder where the note says so).

## Ports

| Block | Ports | New |
|---|---|---|
| vi | vdd vss en fast vmode i_vi vctrl vgp vcas | vmode, high in the fallback mode |
| bias | vdd vss en fast i_vi i_cp i_reg vmid | i_reg, a unit sink for vreg |
| ring_osc | vdd vss en b3 b2 b1 b0 vgp vcas vring tap | vring, the core node |

Every deck and netlist that holds these blocks ties vmode to 0. Until vreg was placed they ended i_reg on a PMOS diode from vdd of XMref's size (`stimulus.reg_load`), the load that vreg's input mirror presents. The decks that hold the ring now carry vreg itself with en low, and pll.spice holds it as xreg (see the last section). The loop bench ties vmode low.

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

## vreg in the top and in the current-mode decks

spice/pll.spice holds vreg as xreg, and the macro gains the pins r3 to r0 after vmode, which carry the logic's band_reg. In current mode vreg's en is low, so the band code is ignored.

| vreg port | Net in pll |
|---|---|
| en | vmode |
| fast | bias_fast |
| b3 b2 b1 b0 | r3 r2 r1 r0 |
| i_ref | i_reg, the bias's unit sink |
| vctrl | vctrl |
| vring | vring, the ring's core node |
| vgp | vgp |

Every bench deck that holds the bias with the ring or its source legs now carries vreg with en low (`stimulus.vreg_off`) on i_reg, vgp and the core node (VRING, or the held node `core` where the legs are copied). These are the decks of the ring, buffer, preset and noise benches, the pump bench's ring decks and the jitter estimate's ring and current-path decks. Through the ring bench's deck the temperature, divider and tuning benches and the model fit's ring runs carry it too, and their cell lists in signoff/pll.toml name vreg. The decks hold only vreg's devices on those three nets, its port load (last section). The whole block is held by pll.spice, and so by the loop bench's transistor run, and by the ring bench's vring_load_pf deck, which measures the block's own load on VRING. The decks without the ring keep the diode: the pump's ripple, match and fit decks, the loop's settling run and the jitter estimate's pump noise. The noise bench's vmode deck keeps it as well, because its held vgp stands for vreg's OTA. The loop bench drives the top from sources and ties vmode and r3 to r0 low. The model's cold-start harness leaves vmode and r3 to r0 unconnected, because the model has no vmode oscillator yet. The noise bench counts vreg's devices with the VI and the source legs. At tt they add 3e-25/Hz at 1 MHz, against 0.5422e-15/Hz in all.

Every run in this section holds the whole of vreg with en low, as committed in 9ed27b1, except where a row names 80307a5, which holds the cut of 93bd192. Main is 35fe090, run with `signoff sim` in a clean worktree at the same time. Every figure is from the schematic of the blocks with the extracted ring core.

### Figures against main

Noise bench, main against 1b3e1b1:

| Figure | tt | ff, 125 °C, 1.71 V |
|---|---|---|
| vi_source_noise (1e-15/Hz) | 0.5422 / 0.5422 | 0.7525 / 0.7525 |
| bias_noise (1e-15/Hz) | 0.0010 / 0.0010 | 0.0098 / 0.0098 |
| i_unit_ua | 88.35 / 88.35 | 78.20 / 78.20 |
| i_unit_low_ratio, i_unit_high_ratio | 0.7171, 1.4718 / same | 0.6565, 1.4877 / same |
| vi_supply_ma | 0.6318 / 0.6318 | 0.5421 / 0.5421 |
| vi_sink_margin_v | 0.1836 / 0.1836 | 0.2160 / 0.2160 |
| filter_khz | 11.48 / 11.48 | 12.64 / 12.64 |
| gate_line_mhz | 229.9 / 227.8 | 181.0 / 179.2 |
| vmode_vgp_load_ua | 4.3e-6 / 4.3e-6 | 0.0093 / 0.0093 |

Only the gate-line pole moves, by 0.9% at tt and 1.0% at the hot crossing. The noise bench is a set of operating points and small-signal runs, which repeat to the printed digit, so this is vreg's own load. The drains of its output switch (XMo_n, W = 10 um, and XMo_p, W = 20 um) sit on vgp. vmode_vgp_load_ua is now swept from 0.35 to 1.4 V and prints the same figure, because its largest current lies at the low end.

vreg's off-state leak at the hot crossing is too small to move i_unit_ua or vi_source_noise. In a scratch deck of the bias and vreg with en low, vgp held from 0.35 to 1.4 V and the core node at 0.6 vdd, vreg draws at most 0.66 nA from vgp at ff, 125 °C, 1.71 V and 1.2 pA at tt (1b3e1b1).

Ring bench at tt, main against this branch:

| Figure | Main | 80307a5 | 1b3e1b1 |
|---|---|---|---|
| f_low_mhz | 209.4 | 209.2 | 209.2 |
| f_high_mhz | 1432.4 | 1432.3 | 1432.1 |
| overlap_pct | 75.3 | 75.3 | 75.3 |
| f0_vmid_mhz | 281.9 | 281.7 | 281.7 |
| f15_vmid_mhz | 1063.5 | 1063.3 | 1063.3 |
| f_750_mhz, vring_750_v, triode_margin_750_v | 753.4, 1.076, 0.151 | 753.2, 1.076, 0.151 | 753.2, 1.076, 0.151 |
| f_940_mhz, vring_v, triode_margin_v | 943.3, 1.114, 0.145 | 943.1, 1.114, 0.145 | 943.2, 1.114, 0.145 |
| vring_load_pf | – | 0.167 | 0.196 |

Every frequency is 0.01 to 0.1% lower, within the bench's reltol of 1e-3. The band 0 run at 0.45 V from the bench's own deck, repeated at reltol 1e-4 with and without vreg (scratch), gives 209.341 MHz without it, 209.314 MHz with the cut of 93bd192 (−0.013%) and 209.282 MHz with that of 9ed27b1 (−0.029%). At 1e-3 the same pair is 0.077% apart, so most of the printed step is the bench's numerical noise.

The ring bench at ss and ff on 139f5d7, against the datasheet's figures from the clean-clone CI run of 5350487:

| Figure | ss | ff |
|---|---|---|
| f_low_mhz | 166.9 / 166.8 | 265.3 / 265.1 |
| f_high_mhz | 1110.7 / 1110.7 | 1859.7 / 1859.3 |
| overlap_pct | 76.5 / 76.4 | 75.2 / 75.3 |
| f0_vmid_mhz | 229.8 / 229.7 | 353.4 / 353.1 |
| f15_vmid_mhz | 835.6 / 835.5 | 1356 / 1355.6 |
| vring_v at 940 MHz | 1.079 / 1.079 | – / 1.119 |
| triode_margin_v | 0.140 / 0.140 | 0.137 / 0.137 |
| vring_load_pf | – / 0.197 | – / 0.197 |

vring_load_pf is the capacitance that vreg adds on VRING with en low. The ring bench holds VRING at its mean in band 15 at vmid, drives it with 1 V of AC at 10 MHz, and reads the capacitance from the source's current with vreg and again with the diode in its place. The total is 1.063 pF with vreg and 0.867 pF without at tt. The project row vring_load is at most 0.3 pF. The wider main pair of 9ed27b1 (XM1a, W = 48 um) adds 0.03 pF, and the scratch deck with VRING held at 1.11 V gives 0.196 pF at ss and 0.197 pF at ff as well.

Preset bench at tt, main against 1b3e1b1:

| Figure | Main | 1b3e1b1 |
|---|---|---|
| i_unit_error_pct | 0.1047 | 0.1600 (0.1541 on 80307a5) |
| vctrl_error_mv | 0.0012 | 0.0020 |
| vc1_error_mv | 0.0023 | 0.0026 |
| vctrl_ready_us | 0.603 | 0.605 |
| supply_ma | 2.0057 | 2.0057 |
| i_unit_ua | 88.344 | 88.344 |

i_unit_error_pct moves beyond the bench's noise, but I_core itself does not move. The bench reads the largest distance of i(vcore) from its settled value over the first count. In both runs that distance is an alternation of sign from one 1 ns step to the next, which is trapezoidal ringing of the held source's current. Its alternating part is 0.103% on main and 0.157% with vreg. The mean of each pair of neighbouring steps stays within 0.0052% (main) and 0.0046% (vreg) of the settled value. With vreg's fast input tied low in a scratch copy of the deck (cut of 93bd192), the figure went back to 0.1057%. The ringing therefore follows vreg's gates on the fast line, whose falling edge comes 0.44 us before the count. The row is met either way (1% line), and the bench's reading is listed in signoff/pending.

### CPU

vreg with en low adds 140 MOSFETs and 38 resistor segments to every deck that holds the ring (133 and 38 in the cut of 93bd192), more than the bias itself (63 and 51). In the ring decks nothing in it moves, but every time point still evaluates it. One band 0 run from the ring bench's deck at tt took 15.2 and 15.3 CPU-s with vreg against 10.1 and 10.6 without, and 22.2 against 14.1 in a busier pair (back-to-back runs, shared host). These scratch runs carried the cut of 93bd192.

| Bench at tt, user CPU (s) | Main | This branch |
|---|---|---|
| ring | 240 | 464 (80307a5), 353 (1b3e1b1) |
| ring at ss, ff | 285, 293 (727ebe8's CI run, ngspice alone) | 374, 568 (139f5d7) |
| noise | 14 | 25 (80307a5), 18 (1b3e1b1) |
| preset | 16 | 26 (80307a5), 18 (1b3e1b1) |
| noise at ff, 125 °C, 1.71 V | 11 | 21 (80307a5), 16 (1b3e1b1) |

The load on the host moved between these runs, so the per-deck pairs are the better measure: about 1.5 times on a ring deck. In the 727ebe8 CI run the benches with ring decks (model, pump, loop, buffer, ring, temperature, gain, divider and the two faults' reruns) took about 170 CPU-minutes of ngspice (doc/notes/bench-cpu.md), and part of each is decks without the ring. At 1.5 times on the ring decks, `make test` would grow by some 40 to 85 CPU-minutes (estimate, not run), over its 180-minute line either way. The decks therefore hold vreg's port load instead (next section).

## vreg's port load in the current-mode decks

With en low nothing inside vreg moves, and only its devices on vgp, VRING and i_ref load the current-mode circuit. The whole block cost every ring deck 1.5 to 2.9 times its CPU (section above and the table below), so the current-mode decks hold those devices alone, as the subckt vreg_port_load (vdd vss i_ref vring vgp). `stimulus.vreg_port_load` copies their lines from spice/vreg.spice by instance name when the deck is written, so a change of size in vreg reaches every deck. A missing or renamed device, a device on a node that the port load does not place, or a new device of vreg on one of the three nets stops the bench with an error. tests/test_vreg_port_load.py checks the copied lines against the schematic.

| Device | In vreg | Other nodes in the port load |
|---|---|---|
| XMin | input diode on i_ref | as in vreg |
| XMcopy | unit copy, gate on i_ref | drain (copy) at vdd |
| XMo_n, XMo_p | output switch, vo onto vgp | gates at vss and vdd |
| XMpark, cwire_vo | holds vo on i_ref | gate at vdd |
| XCdec1 to XCdec4 | 20 pF on VRING | bottom plate cb |
| XMcs, cwire_cb | bottom-plate switch and its wire | gate at vss |
| XM1a | main pair's VRING device | drain (fa) and source (tm) at vdd |

The ties follow the whole block's operating point with en low (bias and vreg, VRING at 1.1 V, vgp at 0.8 V, at tt and at ff, 125 °C, 1.71 V, scratch). There enb sits at vdd, copy within 2 mV of vdd and fa within 37 mV of vdd. The tail node tm sits at 1.42 V (tt) and 1.38 V (ff, 125 °C, 1.71 V), held up by XM1b from the filtered reference near vdd, so XM1a's source is above its gate and the device is off. Tied to vdd it stays off. The two wire capacitors are vreg's own estimates for vo and cb and come along with their nodes. vreg's gates on fast and vctrl (the filter switch, the fast line's inverter and XMbuf_fs, and the k pair's XMkb) are left out. In the decks both lines come from bench sources or the bias's buffered vmid.

### Same load as the block

The whole block and the port load were compared on 4597507 in a scratch deck of vreg alone: i_ref held at the bias's diode voltage with en low (0.5235 V at tt, 0.6083 V at ff, 125 °C, 1.71 V), VRING at the ring bench's vring_v (1.114 and 0.925 V), vctrl at 0.9 V. The capacitances come from an .ac at 10 MHz with 1 V on one node at a time, the currents from a DC sweep of vgp from 0.35 to 1.4 V in 50 mV steps.

| Figure | tt, whole / port load | ff, 125 °C, 1.71 V, whole / port load |
|---|---|---|
| Capacitance on VRING, vgp at 0.8 V (fF) | 196.3 / 199.1 | 197.8 / 200.2 |
| Capacitance on vgp at 0.35, 0.7, 1.05 and 1.4 V (fF) | 16.20, 16.09, 16.38, 17.10 in both | 15.30, 15.28, 15.71, 17.01 in both |
| Largest current at vgp | 0.118 pA in both | 0.663 / 0.662 nA (at 1.4 V) |
| Largest difference in vgp's current | 0.004 pA | 0.07 pA |
| Current out of i_ref (uA) | 21.534 / 21.534 | 16.198 / 16.210 |

The port load has 1.4% more capacitance on VRING at tt and 1.2% at the hot crossing, inside the 2% that we allowed. XM1a's overlap capacitances see fa and tm as AC ground in the port load, where in the block both are high-impedance nodes held only by off devices. vgp's capacitance agrees to the printed digit. The current into vgp agrees within 0.1 pA, and the current out of i_ref within 0.07%. The vreg of e846d31 (wider k pair tails, since reverted) gave the same figures except 196.2 and 198.6 fF on VRING for the whole block.

### CPU and figures

One band 0 run from the ring bench's deck at tt (its table_first deck), run three times in turn with main's input diode, the whole block and the port load (user CPU, scratch, shared host):

| Load on i_reg, vgp and VRING | User CPU on 4597507 (s) | On 4417486 (s) | Band 0 at 0.45 V on 4597507 (MHz) |
|---|---|---|---|
| Main's input diode | 5.08, 7.62, 5.10 | 6.47, 6.77, 6.68 | 209.399 |
| The whole of vreg | 14.71, 15.32, 13.18 | 16.20, 20.12, 15.17 | 209.198 |
| The port load | 6.21, 6.26, 5.41 | 6.48, 6.36, 5.37 | 209.235 |

The ring bench at tt, run side by side with main (35fe090, a clean worktree), on 4597507 with the port load:

| Figure | Main | Port load |
|---|---|---|
| f_low_mhz | 209.4 | 209.2 |
| f_high_mhz | 1432.4 | 1432.3 |
| overlap_pct | 75.3 | 75.3 |
| f0_vmid_mhz | 281.9 | 281.7 |
| f15_vmid_mhz | 1063.5 | 1063.3 |
| f_750_mhz, vring_750_v, triode_margin_750_v | 753.4, 1.076, 0.151 | 753.2, 1.076, 0.151 |
| f_940_mhz, vring_v, triode_margin_v | 943.3, 1.114, 0.145 | 943.2, 1.114, 0.145 |
| vring_load_pf (whole block) | – | 0.196 |
| User and system CPU of `signoff sim` (s) | 184.7 | 193.8 |
| ngspice CPU of the decks that both run (s) | 181.6 | 186.1 |

These are the figures of the whole block to the printed digit (section above), 0.01 to 0.1% under main's, within the bench's reltol of 1e-3. The bench's CPU is 5% over main's, 2.5% on the decks that both run, and the rest is the vring_load_pf pair (4.4 s), which still holds the whole block. A side-by-side pair on e846d31 gave 158.3 against 167.7 CPU-s (3% on the shared decks), and the same bench run alone took 201 to 235 CPU-s, so only side-by-side runs compare.

The noise bench at tt with the port load prints the figures of the whole block to the digit (gate_line_mhz 227.8 against main's 229.9, vi_source_noise 0.5422) in 11.3 CPU-s. The preset bench gives i_unit_error_pct 0.1283 against 0.1047 on main and 0.1600 with the whole block, with vctrl_error_mv 0.0012 and vc1_error_mv 0.0023 as on main, in 11.2 CPU-s (both on 4597507 and on e846d31). The port load has no gate on the fast line, so part of the ringing's rise with the whole block came from those gates. What is left of the rise was not traced.
