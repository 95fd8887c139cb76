## Current feed against the fallback mode

The same extracted ring and loop were run at 750 MHz (N = 15) with the current feed and in the voltage-fed fallback mode, each with its own feed's noise (`make compare` at c538f3e, bench `compare` in `studies/pll.toml`, schematic bias, vi, vreg and buffer; `doc/notes/mode-comparison.md`). Every figure is an estimate from the ring's impulse sensitivity and `.noise`, and the difference is printed, not held to a line.

| Figure | tt, current | tt, vmode | ss, current | ss, vmode |
|---|---|---|---|---|
| Random jitter, locked, 10 kHz to 25 MHz (ps) | 4.373 | 30.457 | 5.957 | 32.494 |
| L(100 kHz), free-running (dBc/Hz) | −72.3 | −51.6 | −72.2 | −53.3 |
| L(1 MHz), free-running (dBc/Hz) | −99.6 | −79.4 | −98.2 | −80.3 |
| feed's share at 100 kHz and 1 MHz (%) | 99.1, 96.1 | 99.4, 99.2 | 98.4, 95.9 | 99.5, 99.3 |
| ring's devices alone, L(100 kHz) (dBc/Hz) | −92.7 | −74.1 | −90.3 | −76.1 |
| d ln f/d vdd at DC and 1 MHz (1/V) | 0.071, 0.060 | 0.689, 0.373 | 0.060, 0.047 | 0.462, 0.390 |
| ring's own supply term (1/V) | 0.002 | −0.389 | −0.007 | −0.406 |
| Power of bias, vi, vreg, ring and buffer (mW) | 3.83 | 4.32 | 3.27 | 3.67 |

The ring's own devices are 14 to 19 dB quieter at 100 kHz when current-fed, more than the 4 to 6 dB that Grözing and Berroth measured with their source's noise included (section IV). The whole-mode gap of about 19 to 21 dB is set by vreg's first cut, whose OTA puts 31 to 36 nV/√Hz on VRING at 1 MHz against its 4 nV/√Hz budget, so it describes this regulator rather than one at its budget. The ring's PMOS bodies on vdd give vmode a supply term of about −0.4/V that the current feed does not have.

![Phase noise by source in both modes](doc/img/mode_phase_noise.png)
