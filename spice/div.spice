* div: divide by N = 8 + 4*n2 + 2*n1 + n0

.subckt div vdd vss clk n2 n1 n0 fb

* chain of 2/3 cells
xcell1 vdd vss clk n0 mod1 mod0 out1 div23
xcell2 vdd vss out1 n1 mod2 mod1 out2 div23
xcell3 vdd vss out2 n2 vdd mod2 out3 div23

* feedback buffer
XMpfb1 mod0b mod0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the first cell's modout, which is in its own state loop
XMnfb1 mod0b mod0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpfb2 fb mod0b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the PFD input and the route to it
XMnfb2 fb mod0b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates
cwire_out1 out1 vss 2f
cwire_out2 out2 vss 2f
cwire_mod1 mod1 vss 2f
cwire_mod2 mod2 vss 2f
.ends div
