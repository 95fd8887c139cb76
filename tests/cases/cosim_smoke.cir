pll_cosim harness smoke test: ref and fb at 50 MHz and aligned, N = 12

* 50 MHz reference and feedback with the same edges; the late copies trail by 1 ns
vref ref_a 0 pulse(0 1.8 1n 50p 50p 9.95n 20n)
vfb fb_a 0 pulse(0 1.8 1n 50p 50p 9.95n 20n)
vref_late ref_late_a 0 pulse(0 1.8 2n 50p 50p 9.95n 20n)
vfb_late fb_late_a 0 pulse(0 1.8 2n 50p 50p 9.95n 20n)
vlow low_a 0 0
vhigh high_a 0 1.8

* req3 low for current mode, req = N - 8 = 4, so a reversed vector shows on n
abridge [ref_a fb_a low_a low_a ref_late_a fb_late_a low_a high_a low_a low_a]
+ [ref fb up dn ref_late fb_late req3 req2 req1 req0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* the build folder is the working directory
afirmware [ref fb up dn ref_late fb_late req3 req2 req1 req0]
+ [en_bias bias_fast en_ring en_cp preset band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ n2 n1 n0 lock cal_fail rst_n fw_done fw_fail lock_seen vmode breg3 breg2 breg1 breg0] pll_logic
.model pll_logic d_cosim simulation="./pll_cosim.so" delay=10p

.control
tran 1n 30u
eprint en_bias bias_fast en_ring en_cp preset band3 band2 band1 band0 icp3 icp2 icp1 icp0
eprint n2 n1 n0 lock cal_fail rst_n fw_done fw_fail lock_seen
eprint vmode breg3 breg2 breg1 breg0
.endc
.end
