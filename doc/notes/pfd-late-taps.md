# PFD late taps for the phase test

The logic's phase test samples up on the rising edge of ref_late and dn on the rising edge of fb_late, so it needs ref and fb each delayed by about 1 ns. The pfd block gives both from two identical chains of four kit inverters. The first stage is the PFD's minimum inverter, so ref and fb each see one more inverter gate. The two middle stages are long-channel inverters (W = 1.2/0.5 µm, L = 1.05 µm) that set the delay, and a minimum inverter restores the edge. Each tap has an estimated 2 fF of wire inside the block, and the top level loads it with 3 fF for the logic's input.

We first tried L = 0.5, 1, 1.5 and 2 µm with W = 1/0.5 µm at tt. L = 1 gave 0.96 ns on the rising edge but 0.75 ns on the falling one, because the PMOS was the weaker side. Widening it to 1.2 µm at L = 1.05 µm put the rising edge at 1.00 ns.

## Results

Delays from the pfd_late bench (`signoff sim signoff/pll.toml pfd_late --corner C`), schematic with junction areas and wire loads, measured at vdd/2 from the input pin to the tap. The inputs come through the bench's inverter driver and the PFD outputs carry one steering gate each.

| Corner | ref to ref_late, rising (ns) | fb to fb_late, rising (ns) | fb − ref (ps) |
|---|---|---|---|
| tt | 1.001 | 1.001 | −0.1 |
| ss | 1.297 | 1.297 | −0.2 |
| ff | 0.760 | 0.760 | 0.0 |

The falling edge at ff came to 0.597 ns. The logic never samples on it.

The project rows late_tap (0.6 to 1.6 ns) and late_tap_mismatch (at most 20 ps, printed as the magnitude) hold these at every corner.

With the PFD's reset pulse of 170 to 275 ps, the phase test therefore flags fb more than about 0.6 ns (ff) to 1.0 ns (ss) away from ref. A locked loop with its static phase error of tens of picoseconds stays clear of that, and a loop saturated 0.5% slow crosses it within about ten reference cycles.

## Effect on the PFD

At tt with fb 10 ps behind ref, the up and dn pulse widths are the same to within 0.001 ps with and without the taps (220.2 ps and 207.9 ps, schematic). The delay from the driver's input to the rising edge of up grows by 4.3 ps, from the extra inverter gate on ref. The same gate sits on fb, so the two sides stay matched.
