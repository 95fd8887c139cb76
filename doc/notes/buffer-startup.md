# Buffer start-up from a quiet input

The buffer's first inverter takes its input through a 100 fF MIM capacitor and is biased at its own trip point by a 140 kΩ res_high_po feedback resistor. When the input starts switching from 0 V, the coupled gate first swings only above the trip point, and the stage stays quiet until the coupling capacitor has charged to the mean of the input.

In the divider testbench at ss with a 2.3 GHz test clock, clk_div made its first edge about 11 ns after the source started (schematic, divider testbench run outside signoff with the test clock raised). Counting had started at 2 ns, so every modulus read as a miss although the chain divided correctly once the clock arrived. The testbench now starts counting at 15 ns and skips two more feedback periods for the chain to reach its cycle.

In the loop this delay does not matter, because the ring takes longer than that to start and the loop runs for microseconds. A smaller feedback resistor would shorten it, but it would also raise the high-pass corner towards the 360 MHz bottom of the range.
