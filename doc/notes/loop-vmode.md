# Loop in vmode: the settling run and the transistor run

In vmode the ring's band pins sit at 15, vreg's band pins (r3 to r0, band_reg) carry the band, and vreg holds VRING at a reference taken from vctrl. The vmode loop bench (`benches/loop_vmode.py`, bench `loop_vmode` in `studies/pll.toml`) makes the loop bench's two runs in this mode at N = 15 and 750 MHz, with the same 0.5 ns phase step, the same checks and the same figures (`doc/notes/loop-two-runs.md`). It runs with `make loop-vmode` at tt and `make loop-vmode CORNER=ss` at the other corners. It is not part of the sign-off run, because the CI's CPU line has no room for it.

## How the runs are set up

1. **vmode fit.** The bench makes the vmode table at the corner's temperature as the vmode bench does (`doc/notes/vmode-bench.md`, steps 1 to 3 and 6): every band at 0.45 V, vmid and vdd − 0.5 V, and the fit's points in the bands that the search takes for N = 8 and 15. The temperature extremes and the whole-chain check are left to the vmode bench. The block fit is shared with the other benches of the corner.
2. **Operating point.** The fit's band search at N = 15 gives band_reg, the fit gives the lock voltage and Kvco, and the pump code is read from the vmode half of `rtl/pll_icp_table.sv`. VRING and vgp start from the table's regulated values at that vctrl by `.ic`.
3. **Trim.** One open run of 60 ns on transistors at that point reads the ring's frequency after 20 ns, and vctrl moves by the gap over the fit's Kvco. VRING and vgp are taken again from the table at the new vctrl. The table reads the ring at a held VRING, and the whole chain with vreg regulating runs slower (by 0.24 to 0.45% in the vmode bench's whole-chain check at vmid, and by 0.59% here), which the transistor run would otherwise take as a frequency step.
4. **Transistor run.** `spice/pll.spice` with vmode high, band_reg on r3 to r0 and the ring's band pins high, started from the trimmed point. The open run, the phase placement, the closed run of 12 reference cycles and the count and sign checks are the loop bench's own (`loop.transistor_run`, with the deck's vmode start).
5. **Settling run.** The loop bench's settling deck with the vmode fit's oscillator on band_reg, scaled to the transistor run's open frequency, 2.5 µs after the step.

locked is 1 only when the settling run passes the lock test and the transistor run passes both checks. The model's phase step and agree_pct are not made in vmode.

## Results at tt

`signoff sim studies/pll.toml loop_vmode --corner tt`, schematic with the extracted ring. The settling run is the schematic of bias, pfd, cp and lf with the vmode fit's oscillator and divider. Other simulations shared the machine during both runs.

| Figure | Without the trim (cb4eab4) | With the trim (2e4b45d) |
|---|---|---|
| band_reg, pump code | 10, 3 (14.97 µA) | 10, 3 (14.97 µA) |
| fit's lock voltage, Kvco | 0.94529 V, 569.97 MHz/V | 0.94529 V, 569.97 MHz/V |
| start: vctrl, VRING, vgp | 0.94529 V, 1.07431 V, 1.01843 V | 0.95310 V, 1.07518 V, 1.01733 V |
| trim run | not made | 745.544 MHz |
| f_open against 750 MHz | −0.5609% | +0.0146% |
| transistor run: phase errors (ps) | 499.3 537.0 518.7 477.4 431.3 387.4 347.5 314.8 286.7 263.2 241.6 224.4 207.9 | 500.2 421.3 304.4 186.5 87.3 9.2 −43.5 −75.5 −93.5 −100.3 −101.0 −99.3 −95.8 |
| tr_count_ok, last five cycles' period | 0, −0.1049% | 1, −0.0130% |
| tr_sign_ok, vctrl move | 0, +8.4 mV | 1, +7.1 mV |
| power_mw (transistor run) | 4.733 | 4.733 |
| settle_locked, wander | 1, 0.20 ps | 1, 0.12 ps |
| period_error_pct (settling run) | −0.0001 | 0.0000 |
| spe_ps (settling run) | 24.23 | 25.00 |
| spe_slope_ps (settling run) | −0.0222 | 0.0125 |
| locked | 0 | 1 |

Without the trim the ring started 0.56% slow, so fb fell 113 ps further behind in the first cycle and the error rose to 537 ps before the loop turned it. The sign check wants a falling error from the first edge, and the last five cycles were still 0.105% slow, just past the count check's 0.1%. With the trim the start is within 0.015% and both checks pass. Against the current mode at tt (band 8, 0.90792 V, code 3), the error falls a little faster and undershoots to −101 ps instead of −76 ps.

| CPU (s) | Without the trim | With the trim |
|---|---|---|
| vmode fit | 95.5 | 103.9 |
| trim run (60 ns) | not made | 65.2 |
| transistor open run (111 ns) | 125.4 | 99.1 |
| transistor closed run | 331.5 | 279.4 |
| settling run | 278.9 | 301.5 |
| whole bench (cpu_s) | 836.1 | 853.6 |
| `signoff sim` user + system | 840.3 | 857.9 |

The vmode fit includes the block fit of pfd, cp and lf (about 26 s), which the bench made itself in both runs. The vmode table's held and regulation runs take most of the rest. The whole bench is about 14 CPU-minutes at tt, so it would take the CI from its 173 CPU-minutes to about 187, over the 180-minute line.

The settled error of the settling run (25.0 ps) is well inside the specification's 150 ps but above the current mode's 16.24 ps at tt, with the same PFD and pump at the same code. vctrl sits higher in vmode (0.953 V against 0.908 V), which moves the pump's output devices. We have not run the pump alone at this vctrl, so the cause is not confirmed.

## Not run and left out

- Only tt has been run. ss and ff have not.
- The settling run keeps the VI's transconductor gate on vctrl but not vreg's input pair, whose gate is the other transistor load on vctrl in vmode.
- VRING is not saved in the transistor run, so its ripple and drift there are not printed. The open frequency's agreement with the trim run (745.5 MHz at 20 to 60 ns against 745.8 MHz at 60 to 111 ns in the run without the trim) shows that the regulated start holds.
- The current mode's loop deck ties vmode and r3 to r0 low and is otherwise the loop bench's as before. One of its decks was compared with the deck of the loop bench at 2073274, where `spice/pll.spice` first held xreg, and came out the same. The current mode's loop bench was not run again.
