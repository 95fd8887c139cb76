* bias: unit currents for vi and cp with a designed temperature slope, and the buffered vmid

* nfet unit, about 5.7 uA at tt and 27 C. The source resistor cuts the noise of the unfiltered sinks about three times.
.subckt bias_unit d g s
XM d g x s sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ W/L = 20, so Vgs stays low enough for the nfet switches on vf at 1.71 V and -40 C
XR x s s sky130_fd_pr__res_high_po w=0.35 l=15  $ 15 kohm, 75 mV at 5 uA, saturated from 0.2 V
.ends bias_unit

* A quarter of the ctat diode Mc_d, which is four of these, and the step of the sum branch's temperature mix
.subckt bias_quarter d g s
XM d g s s sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vt, so the ctat gate line sits only 0.3 to 0.76 V below vdd; L = 2 halves the drift with vdd that the cascode leaves
.ends bias_quarter

* Eighth of the ptat current, sunk from a diode node against the nfet diode Mn_1
.subckt bias_eighth d g s
XM d g s s sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ an eighth of Mn_1's width at the same L, about 0.42 uA at 27 C
.ends bias_eighth

.subckt bias vdd vss en fast i_vi i_cp i_reg vmid

* enable
XMi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic, minimum size
XMi_n enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ptat beta multiplier
XMp_a nd pg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ W/L = 8 keeps Vsg near 1.1 V, since the pfet threshold is about 1 V here
XMp_b pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn_1 nd nd vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L = 2 for matching against Mn_2
XMn_2_1 pg nd ns vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 4 as repeated units
XMn_2_2 pg nd ns vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn_2_3 pg nd ns vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn_2_4 pg nd ns vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=16.1  $ 15.9 kohm, 3.7 uA a branch at 27 C

* ctat branch
* Mc_x repeats the Vgs of Mc_2 at its source, so Rc carries about Vgs(Mc_1)/Rc.
* This is open loop on purpose: a closed Vgs/R loop here needed a large compensation cap.
XMc_i cg pg vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ quarter ptat copy, so Mc_1 sits deep in weak inversion
XMc_2 cg cg cm vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ a sixth of Mc_x at about a fifth of its current
XMc_1 cm cm vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 ad=29 as=29 pd=200.6 ps=200.6  $ W/L = 200 at about 1 uA, deep weak inversion; W sets how the ctat current bends over temperature
XMc_x vcp cg cs vss sky130_fd_pr__nfet_01v8 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ W follows the ctat current so its Vgs still matches Mc_2
XRc cs vss vss sky130_fd_pr__res_high_po w=0.35 l=107.5  $ 101 kohm, 4.35 uA at 27 C; at 148 kohm the ctat gate line slewed too slowly for the fast boost

* ctat mirror
* A low-voltage cascode mirror on low-Vt pfets, so Mc_x keeps 0.22 V or more out of saturation
* at 1.71 V and -40 C. Rc_shift holds the cascode gates vcp about 0.1 V under cpg, so Mc_d and
* every quarter sit at the same V_SD whatever vdd does. The low-Vt pfets need this, because
* their drain conductance is several times that of the standard ones. With no cascodes the
* quarters' share of Mc_d moved 0.08/V with vdd, and with the quarters alone cascoded it moved
* 13% over temperature.
XMc_d_1 ca cpg vdd bias_quarter
XMc_d_2 ca cpg vdd bias_quarter
XMc_d_3 ca cpg vdd bias_quarter
XMc_d_4 ca cpg vdd bias_quarter
XMc_dc cpg vcp ca vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ a quarter of the quarters' current density, so Mc_d has room under it
XRc_shift cpg vcp vss sky130_fd_pr__res_high_po w=0.35 l=26  $ 25 kohm; more puts Mc_dc in triode at fs and 125 C, less does the same to Mc_d

* start-up
XMs_up st enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, well under 1 uA once running
XMs_sense st nd vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls st down hard once nd is up
XMs_kick pg st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few uA into the core is enough
* cpg carries up to 6 pF of quarter gates, which Mc_x alone pulls down from vdd too slowly for
* the boost at ss, so cpg is kicked too. Pulled below its value it recovers through Mc_d at once.
XMs_kick_c cpg st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable
XMd_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamps, minimum size
XMd_cpg cpg en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd_nd nd enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_cm cm enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_st st enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_sd sd enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_vf vf enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_og og enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_vmid vmid enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sum, ctat less a little ptat
* The mix sets I_unit's temperature slope at vmid, which cancels the ring's own speed-up at a fixed
* current. At tt each ctat quarter adds 1.26, 1.10 and 0.88 uA at -40, 27 and 125 C, and each ptat
* eighth takes away 0.35, 0.42 and 0.52 uA. One more eighth makes I_VI's fall from -40 to 125 C
* about 2.4% steeper and lowers it by 4%; one more quarter raises it by about 10%.
* The boost below must hold exactly twice both counts, and one cascode for every four quarters.
XUc_sum_1 sq cpg vdd bias_quarter
XUc_sum_2 sq cpg vdd bias_quarter
XUc_sum_3 sq cpg vdd bias_quarter
XUc_sum_4 sq cpg vdd bias_quarter
XUc_sum_5 sq cpg vdd bias_quarter
XUc_sum_6 sq cpg vdd bias_quarter
XUc_sum_7 sq cpg vdd bias_quarter
XUc_sum_8 sq cpg vdd bias_quarter
XUc_sum_9 sq cpg vdd bias_quarter
XUc_sum_10 sq cpg vdd bias_quarter
XUc_sum_11 sq cpg vdd bias_quarter
XUc_sum_12 sq cpg vdd bias_quarter
XMc_sum_1 sd vcp sq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ same density as Mc_dc
XMc_sum_2 sd vcp sq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMc_sum_3 sd vcp sq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XUp_sub_1 sd nd vss bias_eighth
XUp_sub_2 sd nd vss bias_eighth
XUp_sub_3 sd nd vss bias_eighth
XUp_sub_4 sd nd vss bias_eighth
XUp_sub_5 sd nd vss bias_eighth  $ five eighths with the low-Vt mirror
XUsum_1 sd sd vss bias_unit  $ two units, about 12 uA at 27 C
XUsum_2 sd sd vss bias_unit

* sink cascode bias
* The port follows vdd through the diode of vi or cp, and the units alone gave 0.05/V of I_VI
* against vdd from their drain conductance. vcn sits a cascode Vgs above Rb's drop, so every sink
* unit has about 0.2 V of drain, falling with temperature as the units' own drop does.
XUcn vcn cpg vdd bias_quarter  $ one ctat quarter, so the drop across Rb falls hot
XMcn vcn vcn rb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the cascodes' current density
XRb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=190  $ 178 kohm, 0.21 V at 27 C

* pump unit current
XMcp_cas i_cp vcn cp_d vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low Vt, so the port still works down to 0.3 V
XUcp_1 cp_d sd vss bias_unit  $ two units, about 11 uA at 27 C
XUcp_2 cp_d sd vss bias_unit

* fast boost
* While fast is high, Cf is charged from a copy of the sum branch at twice its current, which
* holds the same Vgs as sd. This keeps the 9 pF off sd, which also biases the vmid buffer.
* cpg sits 0.3 to 0.76 V below vdd, which neither kind of switch passes over the whole range, so
* the gate switch is a transmission gate. Its pfet must be standard Vt, because a low-Vt one leaked
* enough from bcg into cpg at ff and 125 C to lower the sum current by 3% once fast fell.
XMi_fp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic, minimum size
XMi_fn fastb fast vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb_gate_c cpg fast bcg vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low Vt, for cpg near 0.95 V at ss and -40 C
XMb_gate_p cpg fastb bcg vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W = 4 on both halves, since at 1 um the boost gates came too late at ss and -40 C
XMb_off_c bcg fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUb_ctat_1 bq bcg vdd bias_quarter
XUb_ctat_2 bq bcg vdd bias_quarter
XUb_ctat_3 bq bcg vdd bias_quarter
XUb_ctat_4 bq bcg vdd bias_quarter
XUb_ctat_5 bq bcg vdd bias_quarter
XUb_ctat_6 bq bcg vdd bias_quarter
XUb_ctat_7 bq bcg vdd bias_quarter
XUb_ctat_8 bq bcg vdd bias_quarter
XUb_ctat_9 bq bcg vdd bias_quarter
XUb_ctat_10 bq bcg vdd bias_quarter
XUb_ctat_11 bq bcg vdd bias_quarter
XUb_ctat_12 bq bcg vdd bias_quarter
XUb_ctat_13 bq bcg vdd bias_quarter
XUb_ctat_14 bq bcg vdd bias_quarter
XUb_ctat_15 bq bcg vdd bias_quarter
XUb_ctat_16 bq bcg vdd bias_quarter
XUb_ctat_17 bq bcg vdd bias_quarter
XUb_ctat_18 bq bcg vdd bias_quarter
XUb_ctat_19 bq bcg vdd bias_quarter
XUb_ctat_20 bq bcg vdd bias_quarter
XUb_ctat_21 bq bcg vdd bias_quarter
XUb_ctat_22 bq bcg vdd bias_quarter
XUb_ctat_23 bq bcg vdd bias_quarter
XUb_ctat_24 bq bcg vdd bias_quarter
XMb_cas_1 bx vcp bq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ left on vcp while the boost is off, when their quarters carry nothing
XMb_cas_2 bx vcp bq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMb_cas_3 bx vcp bq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMb_cas_4 bx vcp bq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMb_cas_5 bx vcp bq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMb_cas_6 bx vcp bq vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XUb_sub_1 bx nd vss bias_eighth
XUb_sub_2 bx nd vss bias_eighth
XUb_sub_3 bx nd vss bias_eighth
XUb_sub_4 bx nd vss bias_eighth
XUb_sub_5 bx nd vss bias_eighth
XUb_sub_6 bx nd vss bias_eighth
XUb_sub_7 bx nd vss bias_eighth
XUb_sub_8 bx nd vss bias_eighth
XUb_sub_9 bx nd vss bias_eighth
XUb_sub_10 bx nd vss bias_eighth
XUboost_1 bx bx vss bias_unit
XUboost_2 bx bx vss bias_unit
XUboost_3 bx bx vss bias_unit
XUboost_4 bx bx vss bias_unit

* vi line filter
XRf_1 sd rf1 vss sky130_fd_pr__res_high_po w=0.35 l=230  $ six segments, 1.29 Mohm in all
XRf_2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_6 rf5 vf vss sky130_fd_pr__res_high_po w=0.35 l=230
XCf vf vss sky130_fd_pr__cap_mim_m3_1 w=66.2 l=66.2  $ 8.8 pF, corner 12.5 kHz at tt and 16.5 kHz with passives low, with the gates of both sinks on vf; MIM so it can sit over the resistors
XMf_bypass bx fast vf vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, because it passes 0.7 V with little overdrive at ss and -40 C

* vi unit current
XMvi_cas_1 i_vi vcn vi_d vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ two, at the pump cascode's density
XMvi_cas_2 i_vi vcn vi_d vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUvi_1 vi_d vf vss bias_unit  $ four units, 20 uA
XUvi_2 vi_d vf vss bias_unit
XUvi_3 vi_d vf vss bias_unit
XUvi_4 vi_d vf vss bias_unit

* vreg unit current, a copy of the vi sink on the same filtered line
XMreg_cas_1 i_reg vcn reg_d vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMreg_cas_2 i_reg vcn reg_d vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUreg_1 reg_d vf vss bias_unit
XUreg_2 reg_d vf vss bias_unit
XUreg_3 reg_d vf vss bias_unit
XUreg_4 reg_d vf vss bias_unit

* vmid divider
* 20 of 41 units below vref give 0.4878 vdd, which is 0.486 vdd plus the systematic offset of the
* amplifier below (about 4 mV, because og sits 0.9 V above vo1).
XRd_01 vdd dv1 vss sky130_fd_pr__res_high_po w=0.35 l=10.8  $ 11 kohm units at 4 uA
XRd_02 dv1 dv2 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_03 dv2 dv3 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_04 dv3 dv4 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_05 dv4 dv5 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_06 dv5 dv6 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_07 dv6 dv7 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_08 dv7 dv8 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_09 dv8 dv9 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_10 dv9 dv10 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_11 dv10 dv11 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_12 dv11 dv12 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_13 dv12 dv13 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_14 dv13 dv14 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_15 dv14 dv15 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_16 dv15 dv16 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_17 dv16 dv17 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_18 dv17 dv18 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_19 dv18 dv19 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_20 dv19 dv20 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_21 dv20 vref vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_22 vref dv22 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_23 dv22 dv23 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_24 dv23 dv24 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_25 dv24 dv25 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_26 dv25 dv26 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_27 dv26 dv27 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_28 dv27 dv28 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_29 dv28 dv29 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_30 dv29 dv30 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_31 dv30 dv31 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_32 dv31 dv32 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_33 dv32 dv33 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_34 dv33 dv34 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_35 dv34 dv35 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_36 dv35 dv36 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_37 dv36 dv37 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_38 dv37 dv38 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_39 dv38 dv39 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_40 dv39 dv40 vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XRd_41 dv40 dbot vss sky130_fd_pr__res_high_po w=0.35 l=10.8
XMv_bottom dbot en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 300 ohm, under 0.1% of the string

* vmid amplifier
XUtail vtail sd vss bias_unit  $ one unit, 5 uA
XMv_inp vo1 vref vtail vss sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long pair for gain and matching
XMv_inn og vrep vtail vss sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMv_ld1 vo1 vo1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, so Mv_ld2 stays saturated with og 0.25 V below vdd
XMv_ld2 og vo1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMv_cc vss og vss vss sky130_fd_pr__nfet_01v8 W=10 L=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 1 pF compensation

* replica follower
XMv_rep vdd og vrep vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide for a low Vgs, so og stays 0.2 V below vdd
XUrep vrep sd vss bias_unit  $ one unit

* output follower
* The loop closes around the replica only, so any load on vmid is stable. The output itself is
* open loop (about 1.3 kohm), so vmid sags while it charges the loop filter and comes back to the
* replica voltage as the current falls.
XMv_out_1 vdd og vmid vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ replica copies at the replica current each
XMv_out_2 vdd og vmid vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMv_out_3 vdd og vmid vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMv_out_4 vdd og vmid vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XUout_1 vmid sd vss bias_unit
XUout_2 vmid sd vss bias_unit
XUout_3 vmid sd vss bias_unit
XUout_4 vmid sd vss bias_unit

* wire estimates
cwire_pg pg vss 3f
cwire_cpg cpg vss 3f
cwire_vcp vcp vss 3f
cwire_sq sq vss 2f
cwire_bq bq vss 2f
cwire_vcn vcn vss 3f
cwire_nd nd vss 2f
cwire_sd sd vss 5f
cwire_vf vf vss 5f
cwire_og og vss 3f
cwire_vref vref vss 3f
cwire_vmid vmid vss 10f
.ends bias
