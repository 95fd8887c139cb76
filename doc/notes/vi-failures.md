# vi: failures on the way to the low-noise version

Each note gives what failed, why, and what we changed. All runs were on the schematic, in dev decks unless a bench is named.

## Fixed share 13% low at the first band count

With only the filter resistor shorted by fast, the fixed share's gate line (about 10 pF, half of it Mfix's own gate) was charged by the 20 uA reference unit. The preset bench (`signoff sim signoff/pll.toml preset --corner tt`) read I_unit 13.4% low over the first count, because the line was still rising when fast fell at 1 us and then froze behind the 10 kHz filter. A boost branch now drives gfix while fast is high, at eight times the reference current.

## Boost copy off by 3.5%

The boost was first one PMOS of eight times XMcopy's width into one NMOS diode of eight times the reference's width. Its gate voltage came out 20 mV below nref (the wide devices fall in other model bins, and the degeneration resistor's narrow-width term differs), so gfix was left low when fast fell and I_unit read 3.5% low at tt. Eight repeated reference units, the same subcircuit as the reference itself, brought it to 0.3%. The bias block met the same problem with its boost (bias-failures.md).

## Boost switch too weak at ss

The boost switch was an NMOS of W = 2 um. At ss, 125 C and 1.71 V it passes about 0.95 V with little overdrive, and gfix still lagged the boost node by 17 mV at 1 us, 3.3% of I_unit on the preset bench at ss. A low-Vt NMOS of W = 8 um gives 0.3%. Its larger charge at the fall of fast moves gfix by well under a millivolt, because gfix holds about 10 pF.

## Gate-line kick when en rises

The first version opened a switch between the sinks and vgp while en was low. Mfix's drain then fell to 0 V and the device went into deep triode, so its channel (about 8 pF of gate) coupled to the drain. When en rose and the drain came back to 0.44 V, gfix jumped by about 0.19 V and took some 100 us to return through the filter. On the ring bench at tt this showed as every band running 20 to 35% fast (f0_vmid_mhz 334 MHz instead of about 270 MHz) and band 15 above 940 MHz at 0.45 V, so the headroom point was not found.

The sinks now run into a park diode while en is low (one PMOS of the six diode units' total width), so their drain stays near its running voltage, and the transconductor is switched by the bias (its switch's gate is on nref) instead of en, so the parked current is the running current. gfix now moves by 0.2 mV across the en edge. The cost is that the VI draws its full current whenever the bias runs, also with en low.

## Transconductor share into triode at the top of vctrl

The share mirror (XMgsum, XMgout) sinks from the gate line, which sits at only 0.39 to 0.55 V. With W = 20 um and 0.2 V of degeneration at vmid, XMgout left saturation above vctrl = 1 V, and I_unit rose only 18 to 20% from vmid to vdd - 0.5 V. A wider share mirror with less degeneration and a steeper transconductor that turns on later give +26 to +32%, for about 2% more current noise at ss. See vi-noise.md for the trade.
