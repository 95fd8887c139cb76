# ring: frequency against temperature in one band

We ran band 10 at tt and 1.8 V with the bias cell, the VI, the ring, the buffer and the divider chain, at vctrl of 0.775, 0.875 (vmid) and 0.975 V, at -40, 27 and 125 C. The ring was started through en in each run and the frequency was measured on the tap with the ring bench's own deck code. All figures are from the schematic.

| Temperature | f at vmid (MHz) | I_unit at vmid (uA) | Kvco at vmid (MHz/V) | vctrl that gives 765 MHz (V) |
|---|---|---|---|---|
| -40 C | 690.8 | 74.7 | 431 | 1.05 |
| 27 C | 765.0 | 79.3 | 459 | 0.875 |
| 125 C | 854.8 | 83.7 | 461 | 0.68 |

The frequency at vmid rises by 23.7% from -40 to 125 C. About half of that is I_unit, which rises by 12% (the bias current and the transconductor's falling threshold), and the other half is the ring itself, which runs faster at the same current when hot because VRING falls from 1.16 to 0.98 V.

A loop locked at 765 MHz at 27 C holds the same band over the whole range, with vctrl moving from 1.05 V at -40 C to 0.68 V at 125 C. The hard case is a band chosen at one extreme and carried to the other. A band chosen at vmid at -40 C needs vctrl near 0.52 V at 125 C, which is where the transconductor turns off and the gain falls towards zero. The cure is to let I_unit fall by about 10% from -40 to 125 C, which would centre both ends. It can come from the bias current's temperature coefficient or from the VI's fixed share.
