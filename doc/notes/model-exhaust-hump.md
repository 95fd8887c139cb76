# Model: the saturated exhaust case locked on a hump of band 15

The model bench runs the bring-up code against a ring that can't reach the target, and one of those cases is band 15 saturated 0.5% slow at N = 15. Its oscillator scale was set from band 15's frequency at the top of the compliance range (vdd − 0.5 V). After the pump table moved to a 0.1 V span and the ring runs in the fit started from a settled operating point, the clean-clone run of the whole sign-off gave `exhaust_saturated_reported = 0` at tt and ff, so `firmware_exhaust` failed there (it still passed at ss).

The cause is the fitted cubic. It is fitted within about 0.2 V of vmid, and in that run band 15's curve peaked inside the range: at tt 1256.2 MHz at 1.236 V against 1246.6 MHz at 1.3 V, and at ff 1639.3 MHz at 1.263 V against 1590.6 MHz at 1.39 V. At ss the curve still rose to its end. A ring scaled to be 0.5% slow at the end of the range was therefore 0.3% fast (tt) and 2.5% fast (ff) at the hump, the model locked there, and the bring-up code rightly reported success.

The fix takes the band's reach as the highest frequency of the fitted curve over the compliance range (201 points), and band 0's as its lowest, so the saturated case is 0.5% slow at the hump (`modelfit.band_reach`, `exhaust_scales`, with a pytest case on a humped curve). With it the model bench gave `fw_exhaust_reported = 1` at tt and ff (`signoff sim signoff/pll.toml model --corner tt` and `--corner ff`, model fitted to the schematic), with every other figure as before. The hump itself is the model's, not the ring's, and stays listed as `model_curve_ends`.
