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

All figures below come from one run of `signoff run signoff/pll.toml` (through `make test` in a clean clone) on the schematic, at the three corners: tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, passives high) and ff (1.89 V, −40 °C, passives low).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Loop locked at 750 MHz, N = 15 | 1 | 1 | 1 | **0** (open) | loop |
| Static phase error (ps) | ≤ 150 | 14.4 | 9.5 | 2.7 | loop |
| fb wander over the last 10 cycles (ps) | < 20 | 5.0 | 2.3 | **31.3** | loop |
| Power at 750 MHz (mW) | ≤ 14 (tt) | 3.49 | 3.24 | 3.83 | loop |
| Lowest frequency, band 0 (MHz) | ≤ 400 | 203.5 | 200.9 | 227.7 | ring |
| Highest frequency, band 15 (MHz) | ≥ 750 | 1213.3 | 1059.6 | 1486.4 | ring |
| Least band overlap (%) | ≥ 10 | 63.3 | 57.0 | 68.5 | ring |
| Band 0 at vmid (MHz) | ≤ 377 | 258.5 | 246.9 | 299.1 | ring |
| Band 15 at vmid (MHz) | ≥ 795 | 982.8 | 890.3 | 1170.4 | ring |
| VRING at 940 MHz (V) | ≤ 1.26 (ss) | 1.115 | 1.076 | 1.119 | ring |
| Source V_SD − V_DSAT at 940 MHz (V) | ≥ 0.1 | 0.321 | 0.217 | 0.447 | ring |
| Divider miscounts, N = 8 to 15 at 1937 MHz | 0 | 0 | 0 | 0 | divider |
| vctrl − vmid at the first band count (mV) | ≤ 10 | 0.0001 | 0.0007 | 0.0007 | preset |
| Bias settling after en, fast high (ns) | ≤ 1000 | 697 | 869 | 550 | bias |

The loop counts as locked at tt and ss. At ff the simulated ring picks up numerical jitter from the 27 ps time step, and the fb edge wanders 31 ps, so the ff corner is still open (`doc/notes/loop-ff-wander.md`). The planted slip of the DAC's 8 leg (`tests/faults/dac_leg_once.patch`) fails range_high in the same run, as it must.

![Lock transient at tt](doc/img/lock_tt.png)

The lock transient above is the loop bench at tt in the same run, drawn by `benches/lock_plot.py` (`make loop` runs the bench at tt and redraws it, schematic). The band search left the ring 2.1% fast at vmid, so the first cycles after the preset release pull vctrl well down before the loop settles (`doc/notes/loop-preset-release.md`). The tuning curves below are from `make tuning` (`benches/tuning_plot.py`, schematic, tt).

![Tuning curves at tt](doc/img/tuning_tt.png)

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
| bias | `benches/bias.py` | settle_ns after en with fast high, the unit currents over temperature, vmid, the vi line's filter corner and noise |
| loop | `benches/loop.py loop` | band scan at vmid, f_preset_mhz open loop, then locked, spe_ps, power_mw, time_steps, cpu_s |

The loop bench picks the band nearest 750 MHz at vctrl = vmid with its own scan, runs the ring, buffer and divider open-loop at the preset for 20 reference cycles, and then releases the preset with the reference 0.5 ns ahead of fb. The loop counts as locked when the fb edge moves less than 20 ps peak to peak over the last 10 reference cycles and the mean output period is within 0.1% of 20 ns / 15. Until the logic exists, the band, pump code, N and enables come from DC sources through transistor drivers.

## Running it

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.

```
make loop     # the whole loop at tt: lock figures, and doc/img/lock_tt.png
make test     # measurement tests, then signoff run signoff/pll.toml
```

Both install the Python packages of `requirements.txt` first. `.ci/run` calls `make test`. Single benches run with `make ring`, `make divider`, `make preset` and `make bias` (typical corner), or `signoff sim signoff/pll.toml BENCH --corner ss`.

## Development deck

`dev/behavioural_loop.cir` is a development deck, not part of the product. It closes the same loop (24 kΩ, 20 pF, 0.5 pF, 21 µA, N = 15) on behavioural stand-ins: a phase-integrating oscillator of 390 MHz/V, an XSPICE PFD with 200 ps of reset delay, and an ideal pump. We used it before any transistor existed, to check the loop's polarity, the preset at vmid and the lock test. Run with the oscillator 2.2% slow at the preset (`f0=733.8e6`, with `ngspice -b`, model), the phase error falls from 2 ns to under 20 ps peak to peak over 10 cycles within about 110 reference cycles, and then stays at about −9 ps.

## Documents

- `doc/design_review.rst` keeps the findings of the reviews of the plan and what covers each.
- `doc/logic.md` holds the rules for the logic, which is not written yet.
- `doc/notes/` holds a short note for each design failure met so far, with its cause and fix.
