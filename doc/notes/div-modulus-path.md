# Divider speed at the slow corner

The critical path of the chain runs from the first cell's out, which clocks the second cell, through the second cell's modout to the first cell's modulus gate and into its modout flop. It must settle within one input period, and the modout flop's first stage can only charge while clk is low.

With the first sizes (2 µm PMOS and 1.5 µm NMOS in both output stages of div23), the divider testbench counted every modulus at 2.3 GHz at ss but none at 2.45 GHz (schematic, divider testbench run outside signoff with the test clock raised). The buffer was still switching and fb stayed low. Internal nodes showed that the first cell's out rose about 100 ps after clk_div, with a slow edge into the second cell's clock gates, and that the second cell's modout then arrived too late for the modout flop to charge before the next rising edge. Widening the PMOS stack in the first stage of the out flop by half did not help.

Both output stages (out and modout) were widened by half, to 3 µm PMOS and 2.25 µm NMOS. The chain now counts every modulus at 2.45 GHz at ss and fails at 2.6 GHz, at a cost of more divider current (0.057 to 0.071 mA at 750 MHz and tt).

| Corner | Test clock (MHz) | Miscounts |
|---|---|---|
| tt | 1690 | 0 |
| ss | 1690 | 0 |
| ff | 1690 | 0 |
| ss, 1.71 V, 125 °C | 2450 | 0 |
| ss, 1.71 V, 125 °C | 2600 | 8 |
| ss, 1.71 V, −40 °C | 1690 | 0 |
| ff, 1.71 V, 125 °C | 1690 | 0 |
| ff, 1.89 V, −40 °C | 3000 | 0 |
| ss, 1.71 V, 125 °C | 360 | 0 |

The first three rows come from `signoff sim signoff/pll.toml divider` at each corner, at a fixed 1690 MHz from before the ring was drawn. The others are the same testbench run outside signoff with the test clock changed, all on the schematic. The divider bench now clocks at 1.3 times the fastest frequency of a ring run at the same corner (see the note on the divider test clock). The chain counted at 3000 MHz at ff, which leaves room for a ring that reaches about 2.3 GHz there before the cells need to be faster. If it needs more, the next step is to fold the modulus gate into the first stage of the modout flop, which removes one gate delay from the path.
