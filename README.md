# hydrofeed-ring-pll

hydrofeed-ring-pll is a clock-multiplying PLL for the PHY of a stacked-memory interface on a SKY130 1.8 V die. It takes a 50 MHz reference and gives 400 to 750 MHz with an integer N from 8 to 15, from −40 to 125 °C. Its five-stage inverter ring is fed by a large-gate-area PMOS current source rather than a regulated voltage. With the core node left free, a slow drift in one device is answered by the opposite drift in every other stage, which lowers the ring's flicker-driven close-in jitter (Grözing and Berroth, "Reduction of CMOS Inverter Ring Oscillator Close-In Phase Noise by Current Mode Instead of Voltage Mode Supply", section II.B).

```
 ref ──┐      up,upb  ┌────┐ vctrl ┌────┐ vgp ┌──────────────────────┐ vring  ┌────────┐ clk_out
       ├─►[pfd]──────►│ cp ├───┬──►│ vi ├────►│ ring_osc             ├───────►│ buffer ├────────►
 fb ───┘      dn,dnb  └────┘  [lf] └────┘     │ source + DAC + ring  │  tap   └───┬────┘
  ▲                     ▲ icp    ▲ preset       └──────▲ band─────────┘            │ clk_div
  │                     │        │                     │                           ▼
  └──── fb ◄──────────────────────────── [div: 3 × div23] ◄─────────────────────────┘
              bias: beta multiplier → unit currents for vi and cp, vmid for the preset
```

The loop is a tri-state PFD, a current-steering charge pump with replica bias, and a second-order passive filter (24 kΩ, 20 pF, 0.5 pF). The filter voltage sets the ring's current through a V-to-I converter, and a 4-bit DAC of extra source legs picks one of 16 bands, so the core current is (4 + band) units. A level-restoring buffer brings the ring to full rail, and three TSPC 2/3 cells divide it back to the reference.

## Results

RESULTS_TABLE

Every figure above is from the schematic (transistors with junction areas and estimated wire loads), and names the run that made it. Nothing here is from an extracted layout, and the behavioural model is not built yet. The specification's rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| bias | `spice/bias.spice` | vdd vss en fast i_vi i_cp vmid |
| pfd | `spice/pfd.spice` | vdd vss ref fb up upb dn dnb |
| cp | `spice/cp.spice` | vdd vss en preset icp3 icp2 icp1 icp0 i_cp vmid up upb dn dnb vctrl vc1 |
| lf | `spice/lf.spice` | vctrl vc1 vss |
| vi | `spice/vi.spice` | vdd vss en i_vi vctrl vgp |
| ring_osc | `spice/ring_osc.spice` | vdd vss en b3 b2 b1 b0 vgp tap |
| buffer | `spice/buffer.spice` | vdd vss in clk_out clk_div |
| div23 | `spice/div23.spice` | vdd vss clk p modin modout out |

`spice/div.spice` chains the three 2/3 cells (N = 8 + 4·n2 + 2·n1 + n0) and `spice/pll.spice` is the whole loop. Both are included by the benches and are not cells of their own.

## Benches

| Bench | Script | What it prints |
|---|---|---|
| ring | `benches/ring.py` | f_low_mhz, f_high_mhz, overlap_pct over 16 bands at vctrl 0.45 V and vdd − 0.5 V; f0_vmid_mhz, f15_vmid_mhz; vring_v and triode_margin_v at 940 MHz |
| divider | `benches/divider.py` | miscounts over N = 8 to 15 at 1.3 times the ring's fastest frequency at ff |
| preset | `benches/preset.py` | vctrl_error_mv at the first band count, from every node at 0 V |
| loop | `benches/loop.py loop` | band scan at vmid, f_preset_mhz open loop, then locked, spe_ps, power_mw, time_steps, cpu_s |

The loop bench picks the band nearest 750 MHz at vctrl = vmid with its own scan, runs the ring, buffer and divider open-loop at the preset for 20 reference cycles, and then releases the preset with the reference 0.5 ns ahead of fb. The loop counts as locked when the fb edge moves less than 20 ps peak to peak over the last 10 reference cycles and the mean output period is within 0.1% of 20 ns / 15. Until the logic exists, the band, pump code, N and enables come from DC sources through transistor drivers.

## Running it

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.

```
make loop     # the whole loop at tt: lock figures, and doc/img/lock_tt.png
make test     # measurement tests, then signoff run signoff/pll.toml
```

Both install the Python packages of `requirements.txt` first. `.ci/run` calls `make test`. Single benches run with `make ring`, `make divider` and `make preset` (typical corner), or `signoff sim signoff/pll.toml BENCH --corner ss`.

## Documents

- `doc/design_review.rst` keeps the findings of the reviews of the plan and what covers each.
- `doc/logic.md` holds the rules for the logic, which is not written yet.
- `doc/notes/` holds a short note for each design failure met so far, with its cause and fix.
