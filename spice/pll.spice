* hydrofeed-ring-pll analog loop

.subckt pll vdd vss ref en_bias bias_fast en_ring en_cp preset vmode r3 r2 r1 r0 b3 b2 b1 b0 icp3 icp2 icp1 icp0 n2 n1 n0 clk_out fb up dn ref_late fb_late
xbias vdd vss en_bias bias_fast i_vi i_cp i_reg vmid bias
xpfd vdd vss ref fb up upb dn dnb ref_late fb_late pfd
xcp vdd vss en_cp preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 cp
xlf vctrl vc1 vss lf
xvi vdd vss en_ring bias_fast vmode i_vi vctrl vgp vcas vi
xring vdd vss en_ring b3 b2 b1 b0 vgp vcas vring tap ring_osc
xbuffer vdd vss en_ring tap clk_out clk_div buffer
xdiv vdd vss clk_div n2 n1 n0 fb div
xreg vdd vss vmode bias_fast r3 r2 r1 r0 i_reg vctrl vring vgp vreg

* top-level routing estimates
cwire_vctrl vctrl vss 5f
cwire_vgp vgp vss 10f
cwire_fb fb vss 5f

* the logic's inputs on the late taps
cload_ref_late ref_late vss 3f
cload_fb_late fb_late vss 3f
.ends pll
