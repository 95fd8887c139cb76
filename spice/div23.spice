* div23: TSPC 2/3 divider cell

* Two TSPC flops share clk. On each rising edge out takes not(out or modout and p) and modout
* takes out and modin, so the cell divides by 2, and by 3 once per output cycle when modin and p
* are high. The path from out through the next cell's modout back to the modulus gate must settle
* within one input period, and it sets the chain's top frequency.

.subckt div23 vdd vss clk p modin modout out

* out flop, first stage
XMp1c x1 clk pa vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three-high stack, wide to charge x1 within half a period
XMp1o pa out pb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1m pb modout vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1p pb p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1o x1 out vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ has all of the high clock phase to discharge x1
XMn1m x1 modout na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high stack
XMn1p na p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* out flop, precharge stage
XMp2 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharges y1 within the low phase
XMn2x y1 x1 nb vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast evaluate, sets clk to out
XMn2c nb clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* out flop, output stage
XMp3 out y1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the next cell's clock, whose edge starts the modulus path back to this cell
XMn3y out y1 nc vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMn3c nc clk vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* modulus gate, d2 = not(out and modin)
XMp4o d2 out vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ has a full period, kept small to load out lightly
XMp4m d2 modin vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMn4o d2 out nd vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4m nd modin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* modout flop
XMp5c x2 clk pe vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two-high stack, half a period to charge x2
XMp5d pe d2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn5d x2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMp6 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as in the out flop
XMn6x y2 x2 nf vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn6c nf clk vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp7 modout y2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ the modulus path must settle within one input period of the previous cell
XMn7y modout y2 ng vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMn7c ng clk vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* wire estimates
cwire_x1 x1 vss 1f
cwire_y1 y1 vss 1f
cwire_out out vss 3f
cwire_modout modout vss 3f
cwire_clk clk vss 2f
.ends div23
