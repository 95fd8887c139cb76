# Buffer duty cycle, first cut

Every stage of the buffer has the same P/N ratio of 2, so each stage trips close to the bias point of the stage before it, and the self-biased input stage centres the ring waveform on its own trip point. The duty cycle then depends mostly on how symmetric the ring waveform is about its mean.

The figures below are from the schematic, in a dev deck of the buffer alone: a 0 to 1.2 V trapezoid with edges of 30% of the period through 1 kΩ and 20 fF, with 100 fF on clk_out and 12 fF on clk_div. The deck is not part of the project. The specification's limit is 45 to 55% at every corner across mismatch, and the design target is 47 to 53%.

| Corner | f (MHz) | clk_out duty (%) | clk_div duty (%) |
|---|---|---|---|
| tt | 750 | 50.65 | 50.95 |
| tt, 1.0 V input swing | 750 | 50.54 | 50.84 |
| ss | 750 | 50.19 | 50.20 |
| ff | 750 | 50.63 | 51.61 |
| sf | 750 | 51.32 | 51.95 |
| fs | 750 | 49.91 | 49.93 |
| tt | 1690 | 53.33 | 54.13 |

Twelve mismatch samples of the same deck at tt (the tt_mm model section, seeds 0 to 11) gave 50.7 to 52.0% on clk_out at 750 MHz. The ring-and-buffer testbench with the real ring waveform is the figure that counts for the specification, and it has not been run on this buffer yet.

The supply current at 750 MHz and tt is 0.27 mA in this deck and 0.37 mA in the divider testbench arrangement, against a budget of 1 mA. The load on the ring is about 10 fF.
