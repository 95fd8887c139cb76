* vi: control voltage to the ring source's gate line

* One reference unit: a copy of I_VI into an NMOS diode with the fixed share's degeneration
.subckt vi_reference vdd vss gate out
XMcopy out gate vdd vdd sky130_fd_pr__pfet_01v8 W=19.8 L=2 ad=5.742 as=5.742 pd=40.18 ps=40.18  $ the i_vi diode, 1% narrow for its lower V_SD, so I_VI
XMn out out s vss sky130_fd_pr__nfet_01v8 W=13.45 L=4 ad=3.9 as=3.9 pd=27.48 ps=27.48  $ 1/17.8 of Mfix, so Mfix sinks about 17.8 x I_VI
XR s vss vss sky130_fd_pr__res_high_po w=0.35 l=12  $ about 12.9 kohm, 19.5 times Rfix
.ends vi_reference

* Cascode gate bias of the ring's source legs. Benches that hold legs without vi take vcas from here too.
.subckt vi_cascode vdd vss vgp vcas
* vcas follows vgp about 0.55 V down. The follower's body sits on its own source (deep n-well) and it
* runs on a current sink, so vcas tracks vdd with a gain near 0.97 and each source keeps its V_SD.
* The capacitor to vdd takes the switch gates' charge when a band is selected.
XMcas vdd vgp vcas vcas sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ V_GS near 0.56 V at tt with no body effect
XMcas_copy cas_n vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ an eighth of a leg, about 11 uA
XMcas_diode cas_n cas_n vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcas_sink vcas cas_n vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide for a low V_DSAT, because vcas falls near 0.11 V at ss, -40 C and 1.71 V
XCcas vcas vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF
cwire_cas_n cas_n vss 2f
.ends vi_cascode

.subckt vi vdd vss en fast vmode i_vi vctrl vgp vcas

* bias input
XMref i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ keeps i_vi near 0.5 V, 0.2 V above the bias sinks' compliance, and L = 2 halves the copies' drift with vdd
xref vdd vss i_vi nref vi_reference

* fixed share's gate filter
* fast shorts the resistor while the bias settles, because the 10 kHz corner would take some 50 us from a rail.
XRf_1 nref rf1 vss sky130_fd_pr__res_high_po w=0.35 l=230  $ eight segments, about 1.7 Mohm
XRf_2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=230
XRf_8 rf7 gfix vss sky130_fd_pr__res_high_po w=0.35 l=230
XCf gfix vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, about 10 pF with Mfix's gate
XMfast nref fast gfix vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so its charge at the fall of fast moves gfix under 0.3 mV
XMfast_p nref fastb gfix vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes gfix near 1.1 V, where the NMOS half is cut off at -40 C and 1.71 V
XMfinv_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfinv_n fastb fast vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fast boost
* The reference's 20 uA would take about 1 us to charge the 10 pF of gfix, so while fast is high eight more
* reference units drive gfix through their own switch. Repeated units keep their gate voltage equal to nref's.
XMb_gate bgate fast i_vi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switches a gate, so a weak switch is fine
XMb_off bgate fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost1 vdd vss bgate nboost vi_reference
xboost2 vdd vss bgate nboost vi_reference
xboost3 vdd vss bgate nboost vi_reference
xboost4 vdd vss bgate nboost vi_reference
xboost5 vdd vss bgate nboost vi_reference
xboost6 vdd vss bgate nboost vi_reference
xboost7 vdd vss bgate nboost vi_reference
xboost8 vdd vss bgate nboost vi_reference
XMb_switch nboost fast gfix vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vt and wide, because it passes about 0.95 V with fast at 1.71 V
XMb_switch_p nboost fastb gfix vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS half for the cold low-supply case, where gfix sits near 1.1 V

* fixed share, sunk from the gate line
XMfix sink gfix fs vss sky130_fd_pr__nfet_01v8 W=240 L=4 ad=69.6 as=69.6 pd=480.6 ps=480.6  $ 960 um2 of gate for flicker, 0.2 V overdrive at 0.36 mA
XRfix fs vss vss sky130_fd_pr__res_high_po w=5.73 l=10.4  $ about 660 ohm, 0.27 V at tt, so Mfix stays 0.1 V out of triode at ss, -40 C and 1.71 V

* transconductor, sunk straight from the gate line
* No fold or share mirror sits between XMgm and the gate line, because each of their devices added about
* as much noise as XMgm itself. The raised gate line leaves XMgm 0.15 V out of triode at the top of vctrl.
XMgm sink vctrl gms vss sky130_fd_pr__nfet_01v8 W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ wide, so it turns on near 0.6 V with a steep slope after
XRgm gms gmb vss sky130_fd_pr__res_high_po w=1 l=2.2  $ about 1.1 kohm, sets G_m at vmid as the folded path did
* The transconductor is switched by the bias (nref sits near 0.8 V while the bias runs), not by en, so its share
* runs into the park diode too and the sinks' drain does not move when en rises.
XMgmen gmb nref vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ tens of ohm against the degeneration

* gate-line switch
* While en is low the sinks run into a park diode of the gate line's size, so their drain stays near its
* running voltage. Mfix's drain falling into deep triode would kick gfix by about 0.2 V through the channel
* charge, and the filter would take some 100 us to recover. In vmode they park too, because vreg then
* drives the gate line.
XMm_p vmodeb vmode vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static logic, minimum size
XMm_n vmodeb vmode vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_pa runb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_pb runb vmodeb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_na runb en run_x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, so twice the inverter's width
XMrun_nb run_x vmodeb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrun_p run runb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives XMsw's 9 um2 of gate
XMrun_n run runb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw diode run sink vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ about 10 mV at 0.6 mA
XMpark_sw park runb sink vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ same drop as XMsw
XMpark park park vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=0.8 ad=27.84 as=27.84 pd=192.6 ps=192.6  $ six source units in one, so the same V_SG as the gate line

* gate-line diode, units of the ring's source leg
* The gates sit on vgp and the drains close the diode through a switch that vmode opens. The switch carries
* only vgp's charging current, so it adds no drop, and its noise reaches the legs only through the diodes'
* drain conductance. A switch on the gates instead put its thermal noise straight onto vgp.
XMd1 diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd2 diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd3 diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd4 diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd5 diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd6 diode vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMclose diode vmodeb vgp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low Vt for 0.2 V of overdrive with vgp up to 1.07 V at 1.71 V

* pull-up while off
* The series device keeps vgp free in vmode even if en falls, so it never fights vreg.
XMoff vgp en off_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_mode off_s vmode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias for the ring's source legs
xcascode vdd vss vgp vcas vi_cascode

* wire estimates
cwire_sink sink vss 20f
cwire_park park vss 5f
cwire_gfix gfix vss 10f
cwire_vgp vgp vss 10f
cwire_diode diode vss 5f
cwire_vcas vcas vss 10f
.ends vi
