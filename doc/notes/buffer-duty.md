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

Twelve mismatch samples of the same deck at tt (the tt_mm model section, seeds 0 to 11) gave 50.7 to 52.0% on clk_out at 750 MHz. The figure that counts for the specification comes from the ring-and-buffer testbench below, with the real ring waveform.

The supply current at 750 MHz and tt is 0.27 mA in this deck and 0.37 mA in the divider testbench arrangement, against a budget of 1 mA. The load on the ring is about 10 fF.

## Ring-and-buffer testbench

The buffer bench (`benches/duty.py`) runs the ring with its buffer and real loads. Bias and VI feed the gate line from a vctrl source as in the loop, clk_out carries 100 fF, and clk_div drives the first div23 cell, which divides by 2. The bench picks the band that the logic's search would pick for N = 15, from one run at vmid scaled to the other bands as (4 + band)^0.85. It then searches vctrl in short runs until one is within 1% of 750 MHz and a second gives the slope, and makes one long run at the vctrl that the line through the two nearest points gives for 750 MHz. That run must reach 750 MHz within 0.5% on clk_out. The duty is the mean high share, at vdd/2, of the 16 or more whole periods after the first 32, and the two halves of that window must agree within 0.05 points, or the run is repeated with twice the settling.

Two effects set the run lengths, both seen at tt in band 10 at vmid (830 MHz, dev runs of the bench's deck):

- The coupling capacitor settles with a time constant of about 10 ns at tt and 13 ns at ss (7 to 10 periods at 750 MHz). Started with tap at 0 V, clk_out began at 68.6% and took about 55 ns to come within 0.1 points of its final 48.10%. Every run therefore starts with tap held at its mean in the run before, so that the capacitor starts near its running charge. The duty then starts within about 1 point of its final value.
- While the capacitor settles, the ring runs slow, because the buffer input loads the tap differently while its gate is off its bias point. From tap at 0 V the ring rose from 736 to 745 MHz over nine periods, against 747 MHz from the held start at the same point. A search on such runs aimed 0.36% high.

The figures below are from `signoff sim signoff/pll.toml buffer --corner X` at d8e44a1 (schematic, 10 mismatch samples at each corner). CPU is the bench's own cpu_s figure on the shared eight-core machine under load from other simulations.

| Corner | clk_out duty (%) | clk_div duty (%) | Band | vctrl (V) | f_out (MHz) | CPU a sample (s) |
|---|---|---|---|---|---|---|
| tt | 47.55 to 48.26 | 47.87 to 48.71 | 8, one sample 9 | 0.841 to 0.912 | 749.45 to 750.01 | 13.3 to 19.5, mean 15.9 |
| ss | 47.62 to 48.53 | 47.69 to 48.77 | 11 to 13 | 0.830 to 0.886 | 750.07 to 750.27 | 13.8 to 16.3, mean 14.5 |
| ff | 47.69 to 48.33 | 48.50 to 49.36 | 5, one sample 4 | 0.860 to 0.979 | 748.84 to 750.33 | 17.0 to 24.0, mean 19.0 |

Every sample is inside the specification's 45 to 55% and the design target of 47 to 53%, so the buffer needed no change. The standard deviation over the samples is 0.22 to 0.31 points on clk_out. Every sample took two or three short runs and one long run, and none needed a second long run. A short run cost 1.9 to 4.3 CPU-seconds and the long run 7.0 to 12.4 s, the spread coming mostly from the load on the machine.

We checked the window against longer runs of the same decks. Continued to 200 ns, the long run at tt without mismatch read 48.10 to 48.11% from the 40th period on, where the bench (then with 24 settling periods) had read 48.09%. The run of ss sample 7 read 47.61 to 47.63% against the bench's 47.62%. Halving the time step moved the tt duty by 0.005 points, and reltol 1e-4 in place of the bench's 1e-3 moved it by 0.04 points (clk_div by 0.1).
