# vi: gate-line bandwidth

The transfer from vctrl to the ring current has two poles close together. One is the gate line itself, where four diode units drive the gate area of all 23 units (about 1.7 pF in saturation). The other is the sum mirror, whose x10 output device loads the diode node. With the sum mirror at L = 1 um, the -3 dB frequency from vctrl to the current of 19 legs was 95 MHz at tt and 78 MHz at ss (dev AC deck with all legs on and VRING held at 1.1 V, schematic).

The sum mirror now uses L = 0.7 um at the same W/L, which more than halves its gate area. The same AC deck then gives 127 MHz at tt, 105 MHz at ss and 154 MHz at ff. The source legs keep L = 0.8 um for their flicker noise. Shortening them instead would have cost more gate area than the sum mirror gives up.
