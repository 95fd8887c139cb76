# Model: the search's band depends on where the fb edges fall

At tt the fit puts band 9 at 719.2 MHz and band 10 at 764.6 MHz at vmid. For N = 15 these give 30.7 and 32.6 fb edges in the 32-cycle count, so the logic reads 30 or 31 for band 9 and 32 or 33 for band 10, depending on where the edges fall in the window. Read as the nearest whole numbers (31 and 33) the two bands tie and the logic keeps the lower one, but in the cold start (`signoff sim signoff/pll.toml model --corner tt`, model) it kept band 10. N = 8 does the same between bands 2 and 3, and a deck run before the full fit kept band 2 there.

Either band locks, with vctrl about 80 mV apart, so nothing in the design was changed. The bench now takes the band and the pump code from the end of each cold start, not from the fit's own search, so bandwidth and margin are computed where the loop really settles. Bands outside the fully measured pair got a slope of their own at vmid from one more point, because an interpolated shape put the N = 15 band's K_vco 1.5% off.
