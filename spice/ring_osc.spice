* ring_osc: current-fed five-stage ring with PMOS source and band DAC

* One source leg: the unit current device, then the band switch as its cascode
* sel sits at vcas while the leg is selected and at vdd while it is not.
.subckt ring_osc_leg vdd vgp sel vring
XMsrc mid vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 13 um2 of gate for flicker, low Vt to lift vgp clear of the VI sinks
XMsw vring sel mid vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ about 0.13 V of V_DSAT at 125 C, so it fits over the source's margin under VRING
.ends ring_osc_leg

.subckt ring_osc vdd vss en b3 b2 b1 b0 vgp vcas vring tap

* enable and band inverters
XMpen enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnen enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The band inverters pull low to vcas, not to vss, so a selected switch runs as the leg's cascode.
XMp0 sel0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn0 sel0 b0 vcas vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1 sel1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 sel1 b1 vcas vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 sel2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 sel2 b2 vcas vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp3 sel3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives eight switch gates
XMn3 sel3 b3 vcas vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* base legs, always on
xbase1 vdd vgp vcas vring ring_osc_leg
xbase2 vdd vgp vcas vring ring_osc_leg
xbase3 vdd vgp vcas vring ring_osc_leg
xbase4 vdd vgp vcas vring ring_osc_leg

* band legs
xleg0a vdd vgp sel0 vring ring_osc_leg
xleg1a vdd vgp sel1 vring ring_osc_leg
xleg1b vdd vgp sel1 vring ring_osc_leg
xleg2a vdd vgp sel2 vring ring_osc_leg
xleg2b vdd vgp sel2 vring ring_osc_leg
xleg2c vdd vgp sel2 vring ring_osc_leg
xleg2d vdd vgp sel2 vring ring_osc_leg
xleg3a vdd vgp sel3 vring ring_osc_leg
xleg3b vdd vgp sel3 vring ring_osc_leg
xleg3c vdd vgp sel3 vring ring_osc_leg
xleg3d vdd vgp sel3 vring ring_osc_leg
xleg3e vdd vgp sel3 vring ring_osc_leg
xleg3f vdd vgp sel3 vring ring_osc_leg
xleg3g vdd vgp sel3 vring ring_osc_leg
xleg3h vdd vgp sel3 vring ring_osc_leg

* ring stages
* Wide stages set the current scale, so 750 MHz takes about 1.1 mA, and swamp the tap and wire loads.
XMpr1 ring1 tap vring vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ twice the NMOS width for the weaker PMOS
XMnr1 ring1 tap vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpr2 ring2 ring1 vring vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMnr2 ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpr3 ring3 ring2 vring vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMnr3 ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpr4 ring4 ring3 vring vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMnr4 ring4 ring3 vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpr5 tap ring4 vring vdd sky130_fd_pr__pfet_01v8 W=96 L=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMnr5 tap ring4 vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* start hold
* With en low the source is off and vring sags, so ring1 is clamped low to leave the ring in one known state.
XMhold ring1 enb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ring_osc
