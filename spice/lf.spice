* lf: second-order passive loop filter

.subckt lf vctrl vc1 vss

* series R, 24 kOhm in two res_high_po segments of 12 kOhm (w=1.41 for matching)
xr1 vctrl rmid vss sky130_fd_pr__res_high_po w=1.41 l=50.89
xr2 rmid vc1 vss sky130_fd_pr__res_high_po w=1.41 l=50.89

* C1, 20 pF as twenty 1 pF MIM units
xc1_01 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_02 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_03 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_04 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_05 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_06 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_07 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_08 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_09 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_17 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_18 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_19 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_20 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* C2, 0.5 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

cwire_vc1 vc1 vss 5f
cwire_rmid rmid vss 2f
.ends lf
