* Behavioural loop for polarity, preset and lock criterion (development deck, not product)

.param vdd=1.8 vmid={0.486*vdd} n=15 fref=50e6
.param kvco=390e6 f0=747e6 icp=21u tearly=0.5n

* reference, 0.5 ns early against the fb edge that the preset phase gives
vref ref 0 pulse(0 1.8 {1/fref-tearly} 50p 50p {0.5/fref-50p} {1/fref})

* oscillator as a phase integrator, in cycles of fb
bfreq 0 ph i = (f0 + kvco*(v(vctrl) - vmid))/n
cph ph 0 1
bfb fb 0 v = 0.9 + 0.9*tanh(30*sin(2*pi*(v(ph)+0.25)))

* tri-state PFD with 200 ps reset delay
aadc [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
aup one dref zero reset up upn dff1
adn one dfb zero reset dn dnn dff1
.model dff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
aand [up dn] reset and1
.model and1 d_and(rise_delay=200e-12 fall_delay=20e-12)
aone one pullup1
azero zero pulldown1
.model pulldown1 d_pulldown
.model pullup1 d_pullup
adac [up dn] [aup adn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump and filter
gpump 0 vctrl cur = icp*(v(aup) - v(adn))
r1 vctrl vc1 24k
c1 vc1 0 20p
c2 vctrl 0 0.5p
.ic v(vctrl)={vmid} v(vc1)={vmid} v(ph)=0

.control
tran 20p 4u 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.txt v(ref) v(fb) v(vctrl)
.endc
.end
