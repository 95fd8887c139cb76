# Divider test clock

The divider bench (`benches/divider.py`) drives the buffer from a ring-like trapezoid through 1 kΩ and lets the buffer clock the divider chain, which steps through every modulus in one transient. The test clock is 1.3 times the ring's fastest frequency at the same corner. The bench first runs bias, VI and the ring in band 15 at vctrl = vdd − 0.5 V, with the corner's own supply and temperature, using the ring bench's deck and run sizing (`ring.run_points`). The ring is the extracted netlist that signoff builds from `build/gds/ring_osc.gds`, and the buffer and divider chain load it as they do in the ring bench. The bench prints that frequency as f_high_mhz and the test clock as f_test_mhz.

The bench used to clock at a fixed 1937 MHz, taken as 1.3 times an early schematic figure of 1490 MHz. On the extracted ring f_high at ff is 1644.7 MHz on the ring bench, so the fixed clock was only 1.18 times it (the design review, finding 31). At the other corners the fixed clock was higher than needed.

## Results

From `signoff sim signoff/pll.toml divider --corner X` (tt, ss, ff) and `signoff sim crossings/pll.toml divider --corner X` (ss_cold, ff_hot_low), the sign-off corners at ac734d9 and the crossings at 68533a5, which only lists the buffer's devices in another order. All are on the extracted ring with the schematic buffer and divider. The divider bench has no mismatch samples. CPU is the sum of each run's `.cpu` record on the shared machine.

| Corner | f_high (MHz) | Test clock (MHz) | Miscounts | Ring runs (CPU-s) | Divider run (CPU-s) |
|---|---|---|---|---|---|
| tt | 1272.0 | 1653.6 | 0 | 6.1 | 34.1 |
| ss | 1018.3 | 1323.8 | 0 | 15.5 | 32.1 |
| ff | 1646.0 | 2139.8 | 0 | 17.2 | 40.4 |
| ss_cold | 937.9 | 1219.3 | 0 | 14.2 | 39.7 |
| ff_hot_low | 1296.3 | 1685.2 | 0 | 7.2 | 37.1 |

The ring's own figure agrees with the ring bench to 0.1% at ff (1646.0 against 1644.7 MHz), which is the difference between a 6-period run and the ring bench's table run.

At ss, ff and ss_cold the ring's rough frequency estimate is far enough off that its first run is too short or too coarse and is repeated, sized from its own result. That second run is most of the extra CPU at those corners. The divider run itself costs about what it did at the fixed clock (40.1 CPU-s at tt before), because its length and step both scale with the test period.
