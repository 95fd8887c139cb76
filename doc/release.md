# Release check

`signoff run --release` applies the release bars, under which nothing may stay open. It was run on both configurations in a clean clone of 50145e4 placed beside the shared lock, so the lock check compared the locked limits files, after `make gds` drew the ring core. The two runs took 1751 s in all on 8 cores, and 140.8 CPU-minutes (0.4 for the ring core).

| Configuration | Verdict | Open |
|---|---|---|
| ring_osc | SIGNOFF PASS | nothing |
| pll | SIGNOFF FAIL (not signed off) | vi_current_noise at ss |

The drawn ring core is signed off. Its DRC, LVS, extraction, core_span at every corner, the lock and its planted missing via all pass.

The loop's configuration fails the release on one row. The fractional I_core noise at 1 MHz from the VI and the source legs is 1.5776e-15/Hz at ss against the 1.2 line (0.8613 at tt and 0.5436 at ff). The VI alone met it (1.148e-15/Hz). With the bias's temperature slope it read 1.350, and 1.578 once the slope was steepened to hold a band from one temperature extreme to the other, which lowered I_unit at ss and 125 °C (`doc/notes/retune-vi-bias.md`). The band rows leave no room to raise the unit current there, so the fix has to lower the VI's own noise. The raised gate line of the supply-rejection work leaves room for more degeneration in the VI, so the row is not taken as out of reach. Until then the row stands in `signoff/pending`, and no release can be cut. The estimate puts the VI's and source's share of the jitter at 5.3 ps at ss, and the whole at 7.06 ps against the 12 ps row.

Every other item passed: 40 of the 41 rows, the lock, and the three planted faults (the filter resistor, the DAC leg and the band search). The stretch rows print 4.89 ps of random jitter at tt and 411, 313 and 473 ps of ripple jitter at tt, ss and ff.

`signoff/pending` also lists what does not move the verdict: the findings of the later design reviews whose fixes are not built yet (`doc/design_review.rst`), the crossings that miss (`doc/crossings.md`), the later work of the specification, and the project's own finds and CPU notes. None of those can stand at a release either until it is built or closed.

## Output

`signoff run signoff/ring_osc.toml --release`:

```
signoff 1.6c: ring_osc (analog, sky130); logs in build/signoff/ring_osc
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  spec         2 of 2 items passed, 5 s
        note: the project's own commands, whose figures are taken as printed: ringcore
        note: mismatch was not simulated
PASS  drc          1 of 1 items passed, 6 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 2 s
figures: ring_osc.area_um2=1842.9
SIGNOFF PASS ring_osc: 6 passed; not applicable: lef, rebuilt, goals
```

`signoff run signoff/pll.toml --release`, with long lines cut at 200 characters:

```
signoff 1.6c: pll (models, sky130); logs in build/signoff/pll
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the blocks are analog transistor netlists with no timing views; [[spec]] rows judge them and the behavioural loop model
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the blocks are analog transistor netlists with no timing views; [[spec]] rows judge them and the behavioural loop model
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the blocks are analog transistor netlists with no timing views; [[spec]] rows judge them and the behavioural loop model
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the blocks are analog transistor netlists with no timing views; [[spec]] rows judge them and the behavioural loop model
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         40 of 41 items passed, 890 s
        fail vi_current_noise: 1.5776 1e-15/Hz (at most 1.2) at ss; 3 values from 0.5436 to 1.5776, 1 outside [open: ss: 1.578e-15/Hz against 1.2 after the bias slope was steepened for band_temperatur
        note: bias, vi, buffer, div23: simulated from the SPICE netlist, with no layout extracted
        note: jitter: the specification sets random jitter at the slow corner; it is an estimate from .noise and the impulse sensitivity function
        note: bias, pfd, cp, lf, vi and 2 more: simulated from the SPICE netlist, with no layout extracted
        note: stretch row jitter_typical, met on the schematic: 4.89 ps (at most 10) at tt
        note: stretch row ripple_jitter, measured on the schematic: 411.143 ps (no limit) at tt; 3 values from 312.91 to 472.9
        note: power: the specification sets power at the typical corner
        note: bias, pfd, cp, lf, vi: simulated from the SPICE netlist, with no layout extracted
        note: lock_typical: the whole transistor loop at the typical corner alone; lock_corners holds it at every corner
        note: logic_bench: the logic's self-checking bench is a digital simulation and runs once
        note: logic_exhaust: the logic's self-checking bench is a digital simulation and runs once
        note: logic_reset: the reset test is a digital simulation in Icarus and runs once
        note: flow_violations: the stock OpenROAD flow runs once and times its own slow and fast corners
        note: flow_setup: the stock OpenROAD flow runs once and times its own slow and fast corners
        note: flow_hold: the stock OpenROAD flow runs once and times its own slow and fast corners
        note: flow_derate: the stock OpenROAD flow runs once and times its own slow and fast corners
        note: vring_headroom: the headroom case is the slow corner at 1.71 V, where vdd - 0.45 V is 1.26 V
        note: buffer, div23: simulated from the SPICE netlist, with no layout extracted
        note: bias, cp, lf, vi: simulated from the SPICE netlist, with no layout extracted
        note: bias, lf: simulated from the SPICE netlist, with no layout extracted
        note: pfd: simulated from the SPICE netlist, with no layout extracted
        note: bias, vi: simulated from the SPICE netlist, with no layout extracted
        note: cosim_lock: a digital run with no analog block, the same at every corner
        note: cosim_exhaust: a digital run with no analog block, the same at every corner
        note: not run, as no row uses them: loopstep, tuning
        note: commands that simulate no corner: logic (the logic is a digital simulation in Icarus against a band table fitted at tt), flow (the stock OpenROAD flow runs once on the logic and times it
        note: the project's own commands, whose figures are taken as printed: ring, model, loop, pump, buffer, logic, flow, temperature and 6 more
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 827 s
SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
