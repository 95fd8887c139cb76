* pfd: tri-state NAND phase-frequency detector with reset delay

* minimum inverter
.subckt pfd_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd_inv

* output driver, sized for the pump's steering gates
.subckt pfd_drv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_drv

* reset delay inverter, W=3/1.5 puts the shortest pulse near 210 ps at tt
.subckt pfd_dly vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pfd_dly

* minimum NAND2
.subckt pfd_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a n1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2

* The output NAND3 has a W=3 pull-down so the late side's pulse is fully formed before the
* reset arrives. A weaker one made the detector gain 1.5 near zero offset.
.subckt pfd_nand3 vdd vss a b c y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a n1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pfd_nand3

* Two pull-down stacks in swapped order give the ref and fb sides the same delay, so the
* gain does not step where the last edge changes sides.
.subckt pfd_nand4 vdd vss a b c d y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna1 y a n1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnc1 n1 c n2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb1 n2 b n3 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnd1 n3 d vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnc2 y c m1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna2 m1 a m2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnd2 m2 d m3 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb2 m3 b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pfd_nand4

* late-tap lag inverter, L=1.05 and W=1.2/0.5 bring four stages to about 1 ns at tt
* with the rising output edge, which the logic samples on
.subckt pfd_lag vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1.05 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.05 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd_lag

* always-on transmission gate, matches one inverter delay
.subckt pfd_pass vdd vss a y
xmp y vss a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y vdd a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd_pass

.subckt pfd vdd vss ref fb up upb dn dnb ref_late fb_late

* input inverters, identical on both sides
xinref vdd vss ref refb pfd_inv
xinfb vdd vss fb fbb pfd_inv

* ref half, fires on the falling edge of refb
xu1 vdd vss refb upn u1 pfd_nand2
xu2 vdd vss u1 u3 u2 pfd_nand2
xu3 vdd vss u2 rstd u3 pfd_nand2
xu4 vdd vss u1 u2 rstd upn pfd_nand3

* fb half
xd1 vdd vss fbb dnn d1 pfd_nand2
xd2 vdd vss d1 d3 d2 pfd_nand2
xd3 vdd vss d2 rstd d3 pfd_nand2
xd4 vdd vss d1 d2 rstd dnn pfd_nand3

* reset with delay
xrst vdd vss u1 u2 d1 d2 rst pfd_nand4
xdly1 vdd vss rst rsti pfd_dly
xdly2 vdd vss rsti rstd pfd_dly

* complementary outputs, two stages on each path
xupa vdd vss upn upt pfd_pass
xupo vdd vss upt up pfd_drv
xupi vdd vss upn upc pfd_inv
xupbo vdd vss upc upb pfd_drv
xdna vdd vss dnn dnt pfd_pass
xdno vdd vss dnt dn pfd_drv
xdni vdd vss dnn dnc pfd_inv
xdnbo vdd vss dnc dnb pfd_drv

* late taps for the logic's phase test, identical on both sides; the minimum first stage
* keeps the extra load on ref and fb to one inverter gate
xlref1 vdd vss ref lref1 pfd_inv
xlref2 vdd vss lref1 lref2 pfd_lag
xlref3 vdd vss lref2 lref3 pfd_lag
xlref4 vdd vss lref3 ref_late pfd_inv
xlfb1 vdd vss fb lfb1 pfd_inv
xlfb2 vdd vss lfb1 lfb2 pfd_lag
xlfb3 vdd vss lfb2 lfb3 pfd_lag
xlfb4 vdd vss lfb3 fb_late pfd_inv

cwire_rstd rstd vss 2f
cwire_up up vss 3f
cwire_upb upb vss 3f
cwire_dn dn vss 3f
cwire_dnb dnb vss 3f
cwire_ref_late ref_late vss 2f
cwire_fb_late fb_late vss 2f
.ends pfd
