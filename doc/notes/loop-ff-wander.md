# Loop: phase wander at ff

The whole transistor loop (spice/pll.spice in benches/loop.py) locks at tt and ss. At ff (1.89 V, −40 °C, res and cap low) it failed the lock test. After settling, the phase error at the PFD inputs wandered by about ±15 ps rms with excursions to −50 ps, so the fb edge moved 31 ps peak to peak over the last 10 reference cycles against the 20 ps limit. At tt the same figure was 5 ps. The wander is a simulation artefact of the loop bench's 27 ps maximum time step. It is not a fault in any block. All figures are from the schematic.

## What the failing run shows

In the sign-off run at ff (closed.cir of `signoff sim signoff/pll.toml loop --corner ff`), the error does not decay. It jumps from cycle to cycle, for example +14.5, −30.3, −44.6, −37.0 and −15.0 ps on five cycles in a row. The clk_out periods inside each reference cycle explain the jumps. Runs of four to six periods come out 4 to 5 ps short (0.35% fast) and then return to normal. These runs start at different points in the cycle. The cycle-mean vctrl moves by only 0.3 mV rms, which accounts for about 0.2 ps of period at the ring's gain of about 440 MHz/V. Something other than the control voltage was moving the ring period.

After we remove the divider's own 15-period pattern, the rms of what is left is the period-to-period jitter:

| Run | Per-period jitter (ps rms) |
|---|---|
| ff, last 40 reference cycles | 1.76 |
| tt, last 40 reference cycles | 0.32 |

Normally the simulated ring has no noise, so this figure should be close to zero.

## Block checks

The deck near27.cir restarts the ff loop close to lock (vctrl and vc1 set to 0.9522 V with `.ic`, preset off, pump enabled at 50 ns, stop at 900 ns, 27 ps maximum step) and also saves up, dn, vc1 and vgp. It reproduces the failure within 5 cycles. The error wanders between −45 and +38 ps, and the last 20 cycles span 59 ps. The blocks behave the same way in every cycle:

- UP and DN pulses are 155 to 211 ps wide, clear of the 150 ps floor.
- UP − DN follows the error at about 1.3 ps per ps, with +5 ps at zero error.
- Neither output has an extra edge inside a cycle.
- The vgp ripple is 0.26 to 0.44 mV per cycle and scales with the pulse width, with no ringing between pulses.

We did not save the pump's internal nodes (dump, rep, vbn) or the divider's internal nodes. The step-size runs below show that these are not needed to explain the wander.

## Cause

To separate the ring from the loop, we ran the ff deck open loop. The preset holds vctrl at vmid, the pump is off and the stop is 250 to 400 ns. Only the solver settings were changed:

| Deck | Corner | Step setting | Per-period jitter (ps rms) | fb period (ps rms) | CPU (s) |
|---|---|---|---|---|---|
| open_a.cir | ff | max step 27 ps | 2.8 | 4.7 | 120 (402 ns) |
| open_h9.cir | ff | max step 9 ps | 0.08 | 0.08 | 153 (250 ns) |
| open_r4.cir | ff | max step 27 ps, reltol 1e-4 | 0.19 | 0.16 | 201 (250 ns) |
| open_tt27.cir | tt | max step 27 ps | 0.65 | 1.0 | 85 (250 ns) |

At 27 ps the solver takes about 51 points per ring period, so each fast ff edge gets only one or two. The integration error then depends on where the points fall on each edge, and the error is correlated over several periods. It therefore does not average out over the 15 periods of a reference cycle. The step also biases the ring frequency. At the preset, the open-loop period is 1361.0 ps at 27 ps and 1363.5 ps at 9 ps (0.18%). The edges are slower at tt, so the same step gives a quarter of the jitter, which is why tt passes.

The closed loop confirms the result. near9.cir is near27.cir with a 9 ps maximum step and `.ic` at 0.9553 V, which allows for the frequency bias. Because the ring started differently, the first error was 1.5 ns. After that, the error decayed smoothly by about 13% a cycle, from 118 ps to 6.4 ps at 900 ns, and the per-period jitter was 0.12 ps. The run was still settling when it stopped, so its last-10-cycle span (16.6 ps) is the settling tail and not wander. near27 took 326 CPU-s and near9 took 730 CPU-s for the same 900 ns.

These were scratch decks built from the sign-off run's closed.cir, with copies of its header.spice and cells.spice, and are not kept in the project.

## Proposed fix

No change is needed in spice/. In benches/loop.py, the step limit should change from

```python
MAX_STEP = 27e-12
```

to

```python
MAX_STEP = 9e-12
```

This costs about 2.2 times the CPU time. From the near-lock runs, the full ff closed run would grow from 15 to about 35 CPU-minutes, over the 30 minutes a corner that a whole transistor run may take, so the step can't simply be cut for the whole run. Finer steps only where they matter (the last locked cycles), or the two-run scheme that the specification allows, are the ways to look at next. Tightening reltol to 1e-4 also removes the jitter, but it was slower than the 9 ps limit in the open-loop runs (0.8 against 0.6 CPU-s per ns). The band scan and open-loop decks share MAX_STEP, so their ff frequencies will come out about 0.2% lower. This does not change the band choice (band 7 at 732 MHz against band 8 at 790 MHz). We have not yet rerun the full ff sign-off at 9 ps. That run must show a wander under 20 ps before the ff corner counts as locked.

## Outcome

The loop bench now starts the closed run at the lock voltage, as a 0.5 ns phase step, and runs every corner with an 18 ps step, chosen from open-loop runs (`doc/notes/loop-step.md`). At ff the step adds 0.29 ps rms of period jitter, against 1.1 ps at 27 ps. In `signoff sim signoff/pll.toml loop --corner ff` (schematic) the loop locked, with the fb edge moving 1.0 ps peak to peak over the last 10 cycles, a static phase error of 10.6 ps and a slope of 0.014 ps a cycle.
