# Bias block: noise of the unfiltered sinks

The vi line filter removes the noise of the reference and the sum branch above 12.5 kHz, but the four I_VI sink units sit after the filter, so their own noise reaches the VI unfiltered. At lock I_unit is close to I_0, so this noise passes into I_core as a fraction at full strength, like the reference noise the filter was added for.

## What the schematic gives

The figures below are fractional noise densities of I_VI, (i_n/I_VI)^2, from a .noise analysis of the schematic in benches/bias.py (the bias bench) (port held at vdd - 0.8 V). They are dominated by the sink units: thermal noise of the 15 kohm source resistors and of the nfets, with the nfet flicker noise taking over below a few hundred kilohertz.

| Corner | 10 kHz (1/Hz) | 1 MHz (1/Hz) | 10 MHz (1/Hz) |
|---|---|---|---|
| tt, 27 C | 1.7e-12 | 9.3e-15 | 7.8e-15 |
| ss, 125 C | 1.5e-12 | 1.2e-14 | 1.1e-14 |
| ff, -40 C | 1.7e-12 | 7.0e-15 | 5.4e-15 |

Without the source resistors the tt figure at 1 MHz was 3.3e-14/Hz. The resistors drop 75 mV, which is as much as the 0.3 V compliance and the nfet switches on vf at ss and -40 C allow.

## What it means for jitter

This is a rough estimate and not the model's figure. Above the loop crossover the ring's phase noise from a white fractional current noise S is α²·S·f0²/f², so the rms jitter from f_c to 25 MHz is about α·sqrt(S/f_c)/(2π). With α = 0.8, f_c = 2.1 MHz and S = 1.2e-14/Hz at ss, that is about 10 ps, against the 3 ps line for bias noise in the architecture's jitter budget.

A sink with 0.3 V of headroom cannot get much quieter at 20 uA, because its fractional thermal noise is about 4kT/(I·V) with V the voltage it spends on degeneration and overdrive. The noise has to be filtered after the sink, that is in the VI, for example with a series resistor and a capacitor to vdd on the gate line from its reference diode to its fixed-share device, or I_VI has to be larger. The model's jitter estimate should take the bias contribution from this .noise output.
