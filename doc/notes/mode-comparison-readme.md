## Current feed against the fallback mode

The same extracted ring and loop were run at 750 MHz (N = 15) with the current feed and in the voltage-fed fallback mode, each with its own feed's noise (`make compare` at 9913217, bench `compare` in `studies/pll.toml`, schematic bias, vi, vreg and buffer; `doc/notes/mode-comparison.md`). Every figure is an estimate from the ring's impulse sensitivity and `.noise`, and the difference is printed, not held to a line.

| Figure | tt, current | tt, vmode | ss, current | ss, vmode |
|---|---|---|---|---|
| Random jitter, locked, 10 kHz to 25 MHz (ps) | 4.397 | 19.716 | 5.967 | 21.910 |
| L(100 kHz), free-running (dBc/Hz) | −72.3 | −52.7 | −72.2 | −55.3 |
| L(1 MHz), free-running (dBc/Hz) | −99.5 | −83.5 | −98.2 | −84.1 |
| feed's share at 100 kHz and 1 MHz (%) | 98.7, 93.9 | 99.8, 99.1 | 98.2, 95.2 | 98.6, 97.6 |
| ring's devices alone, L(100 kHz), VRING held in vmode (dBc/Hz) | −91.0 | −76.1 | −89.7 | −75.3 |
| d ln f/d vdd at DC and 1 MHz (1/V) | 0.070, 0.059 | 0.410, 0.340 | 0.059, 0.047 | 0.287, 0.370 |
| ring's own supply term (1/V) | 0.001 | −0.389 | −0.007 | −0.406 |
| Power of bias, vi, vreg, ring and buffer (mW) | 3.83 | 4.50 | 3.27 | 3.72 |

With VRING held exactly, the ring's own devices are about 14.4 to 14.9 dB quieter at 100 kHz when current-fed, more than the 4 to 6 dB that Grözing and Berroth measured with their source's noise included (section IV). The whole-mode gap of about 17 to 20 dB is set by vreg, whose OTA puts 19 to 23 nV/√Hz on VRING at 1 MHz against its 4 nV/√Hz budget (the vreg_noise row is pending), so it describes this regulator rather than one at its budget. The ring's PMOS bodies on vdd give vmode a supply term of about −0.4/V that the current feed does not have.

![Phase noise by source in both modes](doc/img/mode_phase_noise.png)
