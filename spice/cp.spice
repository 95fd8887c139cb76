* cp: current-steering charge pump with replica bias and preset switches

* static logic, minimum size
.subckt cp_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cp_inv

.subckt cp_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a n1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_nand2

* An NMOS and a PMOS five-transistor stage share the output, so one of them stays on
* over the whole vctrl range.
.subckt cp_gm vdd vss inp inn out pbias nbias
xmtp tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit
xmp1 pa inp tp tp sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body on the tail lowers the threshold for headroom
xmp2 out inn tp tp sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpl1 pa pa vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl2 out pa vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn tn nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA from the nbias diode
xmn1 na inp tn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 out inn tn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnl1 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt lifts na about 0.45 V, so the pair stays saturated to vdd - 0.2 V at -40 C and 1.71 V
xmnl2 out na vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_gm

.subckt cp vdd vss en preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1

* control decode
xinen vdd vss en enb cp_inv
xinpre vdd vss preset presetb cp_inv
xsel0 vdd vss icp0 en sel0b cp_nand2
xsel1 vdd vss icp1 en sel1b cp_nand2
xsel2 vdd vss icp2 en sel2b cp_nand2
xsel3 vdd vss icp3 en sel3b cp_nand2
xrep0 vdd vss icp0 rep0b cp_inv
xrep1 vdd vss icp1 rep1b cp_inv
xrep2 vdd vss icp2 rep2b cp_inv
xrep3 vdd vss icp3 rep3b cp_inv

* reference diode, five 2 uA units from the 10 uA bias sink
* L=2 units match across the DAC, and W=4 gives about 0.2 V overdrive.
xmdio1 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio2 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio3 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio4 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio5 i_cp i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main UP DAC, 8 uA fixed plus 2, 4, 8, 16 uA legs of unit devices
xmuf_1 uf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmuf_2 uf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmuf_3 uf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmuf_4 uf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu0_1 u0 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu1_1 u1 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu1_2 u1 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_1 u2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_2 u2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_3 u2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_4 u2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_1 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_2 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_3 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_4 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_5 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_6 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_7 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_8 u3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leg switches, W=1 per unit keeps each drop near 5 mV
xmsf uf enb upc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms0 u0 sel0b upc vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1 u1 sel1b upc vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 u2 sel2b upc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 u3 sel3b upc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* main UP steering, upb low sends the current to vctrl
* W=3 keeps the drop near 30 mV at 38 uA with little gate charge.
xmsu1 upc upb vctrl vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsu2 upc up dump vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* main DN steering, enable and sink
* The steering pair is half the PMOS width for equal gate charge, and the enable switch is wide to drop under 10 mV.
xmsd1 vctrl dn dnc vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsd2 dump dnb dnc vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmend dnc en dns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn dns vbn vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L=4 matches it to the replica sink within about 1%, W=12 keeps 80 mV of saturation at code 15 and vctrl = 0.45 V

* replica UP, the same units with its switches held on
xmrf_1 rf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrf_2 rf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrf_3 rf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrf_4 rf i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr0_1 r0 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1_1 r1 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1_2 r1 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2_1 r2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2_2 r2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2_3 r2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2_4 r2 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_1 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_2 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_3 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_4 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_5 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_6 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_7 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3_8 r3 i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsf rf vss rupc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs0 r0 rep0b rupc vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs1 r1 rep1b rupc vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrs2 r2 rep2b rupc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs3 r3 rep3b rupc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrsu rupc vss rep vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica DN, a copy of the main path
xmrsd rep vdd rdnc vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmren rdnc vdd rdns vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrdn rdns vbn vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* amplifier bias, one 2 uA unit into the nbias diode
xmnb nbias i_cp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica loop
* vbn moves until rep sits at vctrl, which makes DN equal UP at that voltage.
xgrep vdd vss rep vctrl vbn i_cp nbias cp_gm
* 1 pF Miller capacitor across the sinks keeps the two-stage loop stable
xccomp vbn rep sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* dump follower, five transconductors in parallel for 10 uA of drive
xgdump1 vdd vss vctrl dump dump i_cp nbias cp_gm
xgdump2 vdd vss vctrl dump dump i_cp nbias cp_gm
xgdump3 vdd vss vctrl dump dump i_cp nbias cp_gm
xgdump4 vdd vss vctrl dump dump i_cp nbias cp_gm
xgdump5 vdd vss vctrl dump dump i_cp nbias cp_gm
* 2 pF reservoir for the dump current during one-sided pulses
xcdump1 dump vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcdump2 dump vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* preset switches to vmid
* The vc1 gate is four times wider because it charges C1 (20 pF), and the vctrl gate sees only C2.
xmpvn vctrl preset vmid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpvp vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1n vc1 preset vmid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1p vc1 presetb vmid vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

cwire_upc upc vss 3f
cwire_dnc dnc vss 3f
cwire_dump dump vss 5f
cwire_rep rep vss 3f
cwire_vbn vbn vss 5f
cwire_vctrl vctrl vss 3f
cwire_vmid vmid vss 5f
.ends cp
