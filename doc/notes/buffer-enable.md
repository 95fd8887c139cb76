# Buffer enable

The buffer has an en input, driven by the logic's en_ring, the same line that enables vi and ring_osc. While en is high the buffer works as before. While en is low both outputs rest low and the buffer draws only leakage.

| Port | Use |
|---|---|
| vdd, vss | supply |
| en | high to run, low to park clk_out and clk_div low (en_ring in the loop) |
| in | ring tap, through the MIM coupling capacitor |
| clk_out | output clock, 100 fF load |
| clk_div | divider clock |

## How it parks

Without an enable, a stopped ring leaves every stage at its trip point. The first stage is held there by its feedback resistor, and each later stage trips near the bias of the one before, so all of them carry crowbar current. The design review (finding 34) found clk_div at 0.51 to 0.76 V and the buffer and divider drawing 0.23 to 0.57 mA in that state.

We gate the first stage, which is the only one that biases itself. XMen_foot is an NMOS in series with the stage's NMOS, and XMen_park is a minimum PMOS from first to vdd. With en low the foot is open and first is pulled to vdd. No current flows in the feedback resistor once gate has followed first to vdd, and Mp1 is then off as well. The restoring stage sees first high, so second, both pre-drivers and both outputs sit at the rails, with clk_out and clk_div low.

Nothing was added on gate or on the tap, so the ring still sees only the MIM capacitor into the first stage's gates. The foot does weaken the first stage's pull-down a little and lifts its trip point, which moved the duty cycle. The restoring stage therefore gets an always-on copy of the foot (XMfoot2), so its trip point stays on the first stage's. Both feet are eight times the width of XMn1.

The enable devices are listed after the drivers in `spice/buffer.spice`. The kit's mismatch draws follow the order of the devices, so in this order every device of the old buffer keeps its draw in each sample and the mismatch runs before and after can be compared sample by sample.

## Duty cycle with en high

We picked the foot's size from the bench's long run of tt sample 1 at bcd82eb, rerun with mismatch off (dev decks, extracted ring, schematic buffer). A 10 mV offset on the restoring stage's input moved the duty by −0.17 points in the old buffer and −0.16 points with the enable, so the enable does not make the buffer more sensitive to mismatch.

| Buffer | clk_out duty (%) | clk_div duty (%) | f (MHz) |
|---|---|---|---|
| without enable | 48.24 | 48.63 | 751.23 |
| W = 4 µm foot alone | 47.86 | 48.25 | 751.02 |
| W = 8 µm foot alone | 48.05 | 48.45 | 750.99 |
| W = 4 µm foot and its copy | 48.34 | 48.73 | 751.08 |
| W = 8 µm foot and its copy (chosen) | 48.30 | 48.67 | 750.97 |

The buffer bench over its 10 mismatch samples, from `signoff sim signoff/pll.toml buffer --corner X` on the extracted ring with the schematic buffer and divider. The change is the new sample's duty less the old one's, sample by sample.

| Corner | Without enable, bcd82eb (%) | With enable, 68533a5 (%) | Change in a sample (points) | clk_div change (points) |
|---|---|---|---|---|
| tt | 47.93 to 48.93 | 47.98 to 49.00 | +0.05 to +0.07 | +0.03 to +0.06 |
| ss | 48.17 to 49.39 | 48.26 to 49.48 | +0.08 to +0.10 | −0.02 to +0.11 |
| ff | 48.06 to 48.91 | 48.07 to 48.96 | 0.00 to +0.05 | 0.00 to +0.03 |

At the crossings (`signoff sim crossings/pll.toml buffer --corner X` at 68533a5) the duty stays between 47.25 and 48.65% at ss_cold and between 48.95 and 49.98% at ff_hot_low. Every figure is inside the specification's 45 to 55% and the design target of 47 to 53%.

A first run at ac734d9, with the enable devices listed next to the first stage, gave the same ranges within 0.3 points but a wider spread (σ of 0.46 against 0.28 points at tt), because every sample then drew new mismatch for the buffer and the divider cell. The paired runs above show that the circuit itself moved the duty by under 0.1 points.

## Off current

The buffer bench ends with an operating point of the buffer and the whole divider chain with en low, each on a supply of its own, with the tap held at 0 V as the stopped ring leaves it. It prints the buffer's current as off_current_ua, which the row buffer_off_current holds to 10 µA, and the divider's as div_off_current_ua. The figures below span the 10 samples.

| Corner | Buffer (µA) | Divider chain (µA) |
|---|---|---|
| tt | 0.0017 to 0.0021 | 44.4 to 50.4 |
| ss | 0.029 to 0.034 | 41.0 to 45.9 |
| ff | 0.0004 to 0.0005 | 131 to 230 |
| ss_cold | under 0.0001 (1.43e-05 in two samples) | 0.001 to 0.002 |
| ff_hot_low | 1.43 to 1.59 | 83.8 to 90.8 |

The sign-off corners are from the runs of the table above, and the crossings from `signoff sim crossings/pll.toml buffer --corner X`, all at 68533a5. That commit printed the buffer's current with four decimals, so ss_cold read 0.0000. The bench now prints four significant digits, and two samples at ss_cold on 015c7e1 read 1.43e-05 µA (14 pA) with the same duty cycles as before. At ff_hot_low the buffer's 1.5 µA is the subthreshold leakage of the devices that are off, mostly in the drivers. It does not come from the foot, since a dev deck with a W = 1 µm foot gave the same 1.51 µA (mismatch off).

In the same operating point at tt the old buffer drew 186 µA and its divider 50 µA (dev deck with one mismatch sample, the ring stopped by its own en).

The divider does not come down with its clock. With clk low, the output stage of each TSPC flop has both its pull-up and its pull-down off, so out and modout float, and leakage leaves the first cell's out (the second cell's clock) near 1.57 V and its modout near 1.52 V at tt. The following gates then conduct. Parking clk_div high instead was worse (67 µA at tt, dev deck), because other nodes float then. This needs a parked state inside div23 and is listed as open. In a dev deck at ff (1.89 V, −40 °C, mismatch off) a W = 0.42 µm NMOS from out and from modout to vss in each cell, gated by a park line, brought the parked chain from 182 µA to 0.9 nA, and to 2.5 µA at ff, 1.71 V and 125 °C. The cells would then need an en port, driven high while the ring runs.

## Waking up

With the ring already running at 751 MHz and the buffer's en raised at 2 ns (dev deck of tt sample 1 with mismatch off), clk_out switches from 2.3 ns. Its duty is within 1 point of the settled 48.3% after about 30 ns and within 0.3 points after about 50 ns, while the coupling capacitor recharges from vdd. The first few periods are missing or stretched. The band search counts only after the 64-cycle bias wait, so this costs nothing in the loop.
