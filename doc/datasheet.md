# hydrofeed-ring-pll datasheet

hydrofeed-ring-pll is a clock-multiplying PLL for the PHY of a stacked-memory interface on a SKY130 1.8 V die. It multiplies a 50 MHz reference by an integer N from 8 to 15 and gives a full-rail clock of 400 to 750 MHz, for strobes of 0.8 to 1.5 Gb/s per pin, from −40 to 125 °C. The five-stage inverter ring is fed from a large-gate-area PMOS current source instead of a regulated voltage. With its core node free, a slow drift in one device's current is answered by the opposite drift in every other stage, which lowers the ring's flicker-driven close-in jitter (Grözing and Berroth, "Reduction of CMOS Inverter Ring Oscillator Close-In Phase Noise by Current Mode Instead of Voltage Mode Supply", section II.B).

The IP is two parts: an analog macro (`spice/pll.spice`, subcircuit `pll`) and a small synthesised controller (`rtl/`, top `pll_ctrl`) clocked by the reference. C bring-up code (`firmware/`) drives the controller through its register bus.

```
 ref ──┐      up,upb  ┌────┐ vctrl ┌────┐ vgp ┌──────────────────────┐ vring  ┌────────┐ clk_out
       ├─►[pfd]──────►│ cp ├───┬──►│ vi ├────►│ ring_osc             ├───────►│ buffer ├────────►
 fb ───┘   │  up,dn   └────┘  [lf] └────┘     │ source + DAC + ring  │  tap   └───┬────┘
  ▲        │ ref_late,fb_late ▲ icp, preset   └──────▲ band─────────┘            │ clk_div
  │        ▼                  │                      │                           ▼
  │     pll_ctrl (ref domain): sequencer, band search, icp table, lock ◄── registers ◄── bring-up code
  └──── fb ◄──────────────────────────── [div: 3 × div23] ◄─────────────────────────┘
              bias: beta multiplier → unit currents for vi and cp, vmid for the preset
```

## How it works

The phase-frequency detector drives a current-steering charge pump into a second-order passive filter (24 kΩ, 20 pF, 0.5 pF). A V-to-I converter turns the filter voltage vctrl into the gate line of the PMOS source, whose 4 base legs and 4-bit DAC of 1, 2, 4 and 8 legs set the core current to (4 + band) unit currents. Because every band scales the same unit current, the oscillator's gain as a share of its frequency is nearly the same in every band, and the loop's crossover does not depend on N. A table in the controller trims what is left with a 4-bit pump code over band and N.

A level-restoring buffer brings the ring's tap to full rail for clk_out and for the divider, three TSPC 2/3 cells (N = 8 + 4·n2 + 2·n1 + n0). After a start, the controller enables the bias with its filters bypassed and holds vctrl at vmid, searches the band by counting fb against the reference, sets the pump code, closes the loop and reports lock once four 16-cycle windows each hold exactly 16 fb edges with the phase test clean. A loop that can't reach the target in band 0 or 15 raises cal_fail within 500 reference cycles instead of reporting lock.

## Pins

The analog macro `pll` (`spice/pll.spice`):

| Pin | Dir | Connects to | Notes |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V ±5% |
| ref | in | reference clock | 50 MHz, CMOS levels, shared with the controller's ref |
| en_bias, bias_fast, en_ring, en_cp, preset | in | controller | analog enables |
| b3 to b0 | in | controller band | band code, b3 the MSB |
| icp3 to icp0 | in | controller icp | pump code, I_cp = 8 + 2·icp µA |
| n2 to n0 | in | controller n | N − 8 |
| clk_out | out | PHY clock tree | 400 to 750 MHz, rated for 100 fF |
| fb | out | controller fb | divider output, 50 MHz in lock |
| up, dn | out | controller up, dn | PFD outputs for the phase test |
| ref_late, fb_late | out | controller ref_late, fb_late | ref and fb delayed about 1 ns |

The controller `pll_ctrl` (`rtl/pll_ctrl.sv`) has the macro's control pins as outputs and its status pins as inputs, with the same names (band, icp and n as buses), and these pins of its own:

| Pin | Dir | Bits | Use |
|---|---|---|---|
| rst_n | in | 1 | asynchronous reset, released synchronously to ref |
| bus_addr, bus_wdata, bus_we, bus_re | in | 3, 8, 1, 1 | register bus, ref domain |
| bus_rdata | out | 8 | valid one cycle after bus_re |
| lock, cal_fail | out | 1 each | status, also in STATUS |

Every controller output comes straight from a flip-flop, and every flip-flop is cleared by reset.

## Registers

| Addr | Register | Bits |
|---|---|---|
| 0 | CTRL (rw) | [0] start (write 1; reads 0), [1] auto_recal, [2] band_override, [3] icp_override |
| 1 | DIV (rw) | [2:0] n = N − 8, taken while the loop is open |
| 2 | STATUS (ro) | [0] lock, [1] lost (sticky), [2] cal_busy, [3] cal_fail, [4] edge, [7:5] state |
| 3 | BAND (rw) | read: band in use; write: override value [3:0] |
| 4 | ICP (rw) | read: pump code in use; write: override value [3:0] |

edge is set when the loop was closed in band 0 or 15 off its count target. With auto_recal set, a loss of lock outside the edge bands starts a new search. The sequence states and the full register behaviour are in `doc/logic.md`.

## Bring-up

`pll_bringup(n, auto_recal, &report)` in `firmware/bringup.c` does the whole sequence:

1. refuse N outside 8 to 15 before touching the bus;
2. hold rst_n low for 5 reference cycles, release it and wait 5 more;
3. write DIV with N − 8, then CTRL with start (and auto_recal when asked);
4. poll STATUS every 8 cycles, at most 256 times, testing cal_fail before lock;
5. read BAND and return `PLL_OK`, `PLL_ERR_CAL_FAIL` or `PLL_ERR_TIMEOUT`.

A first lock takes about 370 reference cycles from the start write in the controller's own timing. The cold start figure in the table below runs from the release of reset with every analog node discharged to the lock bit read by the code.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Reference frequency | | 50 | | MHz |
| N | 8 | | 15 | |
| Output frequency | 400 | | 750 | MHz |
| clk_out load | | 100 | | fF |

The sign-off corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). The crossings that the range allows but no sign-off corner holds are recorded in `doc/crossings.md`.

## Performance

<!-- results table: written by tools/datasheet_table.py -->
<!-- end of results table -->

## Plots

<!-- plots -->

## Open items

<!-- open items -->
