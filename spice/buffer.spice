* buffer: ring tap to full-rail clocks

.subckt buffer vdd vss en in clk_out clk_div

* input coupling and self-bias
XCc in gate sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 100 fF, several times the gate load, so most of the ring swing reaches the gate
XRfb first gate vss sky130_fd_pr__res_high_po w=0.35 l=150  $ about 140 kohm, high-pass corner well below 360 MHz even after Miller division
XMp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P/N of 2 in every stage, so each stage trips near the bias of the one before
XMn1 first gate foot vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, since this gate is the ring's load

* restoring stage
XMp2 second first vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the first stage, same trip point
XMn2 second first foot2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver
XMp3o out_pre second vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out of 3
XMn3o out_pre second vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp4o clk_out out_pre vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ fan-out of 3, edges near 80 ps into 100 fF
XMn4o clk_out out_pre vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* divider driver
XMp3d div_pre second vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum-ratio copy, keeps the load on the restoring stage light
XMn3d div_pre second vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4d clk_div div_pre vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 20 fF of TSPC clock gates, sharp edges at 2 GHz
XMn4d clk_div div_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable
* en low opens the first stage's foot and pulls first to vdd. The feedback resistor then lifts gate to
* vdd as well, so no stage carries its trip-point current and both outputs rest low.
XMen_foot foot en vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ eight times XMn1, so its drop is a few mV
XMen_park first en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, holds a node that nothing else drives while en is low
XMfoot2 foot2 vdd vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ always on, the restoring stage's copy of XMen_foot, so its trip point stays on the first stage's

* wire estimates
cwire_gate gate vss 2f
cwire_first first vss 2f
cwire_second second vss 3f
cwire_out_pre out_pre vss 2f
cwire_clk_out clk_out vss 5f
cwire_clk_div clk_div vss 5f
.ends buffer
