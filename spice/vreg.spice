* vreg: regulator of the ring's core node for the voltage-fed fallback mode

.subckt vreg vdd vss en fast b3 b2 b1 b0 i_ref vctrl vring vgp

* logic inverters
XMi_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic, minimum size
XMi_en_n enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_fast_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_fast_n fastb fast vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b0n_p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b0n_n b0n b0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b0h_p b0h b0n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b0h_n b0h b0n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b1n_p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b1n_n b1n b1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b1h_p b1h b1n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b1h_n b1h b1n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b2n_p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b2n_n b2n b2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b2h_p b2h b2n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b2h_n b2h b2n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b3n_p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b3n_n b3n b3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_b3h_p b3h b3n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_b3h_n b3h b3n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input and bias lines
XMin i_ref i_ref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as vi's XMref, so the bias's sink sees its usual drain voltage
XMcopy copy i_ref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one unit
XMcopy_sw nb enb copy vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS, because an NMOS switch here lost its overdrive to body effect at ss, -40 C
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS unit
XMnb_off nb enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpb_feed pb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ low-Vt PMOS unit
XMpb_off pb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band reference: a ring-type PMOS diode at the ring's current density, less a ladder drop
XMpr_feed pr nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.6 ps=800.6  $ separate master for the diode feed, long and wide so its copies stay within 5% at 0.22 V across them (ss, -40 C)
XMpr_off pr en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_1 s pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.6 ps=800.6  $ three units into the diode node, two through the diode and one down the ladder
XMref_2 s pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.6 ps=800.6
XMref_3 s pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=4 ad=116 as=116 pd=800.6 ps=800.6
XMd vss vss s vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ the ring's PMOS with its body on vdd, at two units
XRtop s t15 vss sky130_fd_pr__res_high_po w=0.35 l=5.9  $ about 6.8 kohm, with half the ladder the drop that cancels the unit current's spread in the diode at mid band
XRl15 t15 t14 vss sky130_fd_pr__res_high_po w=2 l=4.5  $ about 0.93 kohm, 20 mV a band at tt, so the table spans the range rule with room for the reference's corner error
XRl14 t14 t13 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl13 t13 t12 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl12 t12 t11 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl11 t11 t10 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl10 t10 t9 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl9 t9 t8 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl8 t8 t7 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl7 t7 t6 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl6 t6 t5 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl5 t5 t4 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl4 t4 t3 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl3 t3 t2 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl2 t2 t1 vss sky130_fd_pr__res_high_po w=2 l=4.5
XRl1 t1 t0 vss sky130_fd_pr__res_high_po w=2 l=4.5
XMlad_1 t0 nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit down the ladder

* tap tree
XMs0_0_hn t1 b0h m0_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_0_hp t1 b0n m0_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_0_ln t0 b0n m0_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_0_lp t0 b0h m0_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_1_hn t3 b0h m0_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_1_hp t3 b0n m0_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_1_ln t2 b0n m0_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_1_lp t2 b0h m0_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_2_hn t5 b0h m0_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_2_hp t5 b0n m0_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_2_ln t4 b0n m0_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_2_lp t4 b0h m0_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_3_hn t7 b0h m0_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_3_hp t7 b0n m0_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_3_ln t6 b0n m0_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_3_lp t6 b0h m0_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_4_hn t9 b0h m0_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_4_hp t9 b0n m0_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_4_ln t8 b0n m0_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_4_lp t8 b0h m0_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_5_hn t11 b0h m0_5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_5_hp t11 b0n m0_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_5_ln t10 b0n m0_5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_5_lp t10 b0h m0_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_6_hn t13 b0h m0_6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_6_hp t13 b0n m0_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_6_ln t12 b0n m0_6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_6_lp t12 b0h m0_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_7_hn t15 b0h m0_7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_7_hp t15 b0n m0_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs0_7_ln t14 b0n m0_7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs0_7_lp t14 b0h m0_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_0_hn m0_1 b1h m1_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_0_hp m0_1 b1n m1_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_0_ln m0_0 b1n m1_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_0_lp m0_0 b1h m1_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_1_hn m0_3 b1h m1_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_1_hp m0_3 b1n m1_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_1_ln m0_2 b1n m1_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_1_lp m0_2 b1h m1_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_2_hn m0_5 b1h m1_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_2_hp m0_5 b1n m1_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_2_ln m0_4 b1n m1_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_2_lp m0_4 b1h m1_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_3_hn m0_7 b1h m1_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_3_hp m0_7 b1n m1_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1_3_ln m0_6 b1n m1_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1_3_lp m0_6 b1h m1_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_0_hn m1_1 b2h m2_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2_0_hp m1_1 b2n m2_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_0_ln m1_0 b2n m2_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2_0_lp m1_0 b2h m2_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_1_hn m1_3 b2h m2_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2_1_hp m1_3 b2n m2_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_1_ln m1_2 b2n m2_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2_1_lp m1_2 b2h m2_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_0_hn m2_1 b3h vt vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs3_0_hp m2_1 b3n vt vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3_0_ln m2_0 b3n vt vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs3_0_lp m2_0 b3h vt vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference buffer
XMbuf_p bd vt bt vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unity-gain buffer, wide for weak inversion
XMbuf_n vb vb bt vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbuf_ld bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbuf_lo vb bd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbuf_t_1 bt nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit
XMbuf_fs bt fast bf vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two more units while fast is high, for the band search's settling
XMbuf_f_1 bf nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf_f_2 bf nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCbuf vb vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF, keeps the buffer stable when the filter resistor isolates its load

* reference filter
XRf1 vb rf1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ sixteen segments, about 3.2 Mohm
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf13 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf14 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf15 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf16 rf15 vcf vss sky130_fd_pr__res_high_po w=0.35 l=200
XCf vcf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, corner near 15 kHz; small, so the buffer settles a four-band step within 1 mV in 160 ns
XMfast_n vb fast vcf vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shorts the filter while fast is high
XMfast_p vb fastb vcf vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, because at W = 4 its body effect at ss, -40 C left the falling step 5 mV short after 160 ns

* k reference
XMkref_1 kd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMkref_h kd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ half unit
XMkd kd kd vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS diode near its zero-temperature point, for the k pair's reference
XRk kd kr vss sky130_fd_pr__res_high_po w=0.35 l=12.5  $ about 13 kohm at half a unit, cancels the unit current's spread in XMkd
XMksink kr nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit
XRkf1 kr rk1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRkf2 rk1 rk2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRkf3 rk2 rk3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRkf4 rk3 vk vss sky130_fd_pr__res_high_po w=0.35 l=200
XCk vk vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF with 0.8 Mohm, about 40 kHz

* fold sources
XMfa_1 fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ four units a side: main pair's 2.5, the k pair's 1 and the cascode branch's 0.5
XMfa_2 fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMfa_3 fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMfa_4 fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMfb_1 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMfb_2 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMfb_3 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMfb_4 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* main pair
XM1a fa vring tm vss sky130_fd_pr__nfet_01v8 W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ VRING side, wide for weak inversion
XM1b fb vcf tm vss sky130_fd_pr__nfet_01v8 W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ reference side
XMtm_1 tm nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ five units, the most the 0.5 mA line leaves at ff
XMtm_2 tm nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm_3 tm nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm_4 tm nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtm_5 tm nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* k pair
XMka fa vk ska vss sky130_fd_pr__nfet_03v3_nvt W=6 L=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ native devices, so the pair still conducts with vctrl at 0.45 V at every corner; W = 6 keeps k near 0.1 against the wider main pair
XMkb fb vctrl skb vss sky130_fd_pr__nfet_03v3_nvt W=6 L=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRkd ska skb vss sky130_fd_pr__res_high_po w=0.35 l=6  $ degeneration that sets k against the main pair's gm
XMska_1 ska nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ separate tails, so neither side starves at the ends of vctrl
XMskb_1 skb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes
XMpca ca pc fa vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpcb vo pc fb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ cascode bias at a quarter unit, fold nodes about 0.25 V under vdd
XMpc_s pc nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnca ca nc ma vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMncb vo nc mb vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMna ma ca vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb2 mb ca vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc_s nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMnc nc nc vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low-voltage cascode bias for the NMOS mirror, a quarter unit

* output switch and park
XMo_n vo en vgp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ output switch onto the gate line
XMo_p vo enb vgp vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ standard Vt, off by at least 0.6 V with en low
XMpark vo enb i_ref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks vo near vgp's current-mode range with en low, so neither half of the switch leaks

* decoupling
XCdec1 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ four 5 pF MIM units, 20 pF on VRING in vmode
XCdec2 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec3 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec4 vring cb sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMcs cb en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bottom-plate switch; its resistance puts a zero near the loop's second pole
cwire_cb cb vss 150f
cwire_vo vo vss 10f
cwire_vcf vcf vss 5f
.ends vreg
