* vi: control voltage to the ring source's gate line

.subckt vi vdd vss en i_vi vctrl vgp

* bias input and fixed share
XMref i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long channel for a quiet mirror, about 0.25 V overdrive at 20 uA
XMfix sum i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=9.6 L=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ 1.2 x I_VI, the fixed share of I_unit

* transconductor
XMgm gmd vctrl gms vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide so it turns on near 0.55 V, L=1 for flicker
XRgm gms gmb vss sky130_fd_pr__res_high_po w=0.5 l=40  $ about 27 kohm, sets G_m
XMgmen gmb en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tens of ohms against the degeneration

* fold to the sum node
* The transconductor's drain must sit near 0.9 V at the top of vctrl, so the fold mirror uses short PMOS (|Vt| about 0.75 V against 1 V at L=1).
XMfold gmd gmd vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion keeps V_SG low
XMfoldo sum gmd vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sum mirror into the gate line
XMsum sum sum vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ about 0.2 V overdrive at 32 uA, L held short for the mirror pole
XMsumo sumd sum vss vss sky130_fd_pr__nfet_01v8 W=28 L=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ x10, stays saturated with vgp near 0.45 V
* The switch cuts the gate-line current but leaves the sum mirror biased, so the ring starts about 8 ns sooner after en.
XMsumsw vgp en sumd vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 15 mV drop

* gate-line diode, four units of the ring's source leg
XMd1 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd3 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMoff vgp en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwire_sum sum vss 3f
cwire_gmd gmd vss 2f
cwire_vgp vgp vss 10f
.ends vi
