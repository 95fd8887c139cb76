# ring: bench run time

The ring bench starts the ring through en at 34 points (16 bands at both ends of vctrl, and bands 0 and 15 at vmid), then runs one to three more points to find 940 MHz in band 15. With the project's reltol of 1e-4, the step control took about 140 steps a cycle and 20 measured cycles cost about 10 minutes at tt (the first `signoff sim signoff/pll.toml ring --corner tt` run, which timed out).

The bench now sets reltol to 1e-3 in its own decks, limits the step to 1/50 of the expected period and measures 10 whole periods after a 9 ns start-up skip. The frequency moves by about 0.1% against a run at reltol 1e-4 and 200 steps a cycle (dev comparison at tt, band 8 and band 15). The runs then take about 2.8 CPU-minutes at tt, 2.3 at ss and 4.1 at ff, still over the 2-minute aim. Device evaluation of about 220 BSIM4 devices at four Newton iterations a step is most of it, and the divider chain, which is the buffer's real load, is about half of the device count.

## Started from a settled operating point

The en start spent most of each run on the gate line, so the bench now starts every point with en high from an operating point in which bias, VI and gate line are settled and ring1 is held at 0 V by .ic. Released, the ring is within 0.3% of its period from the first cycle. The bench leaves out three rising edges, measures six whole periods, and takes VRING and the source margin over the same periods. The first run scales the rough estimate for every later one, and any run that counted fewer periods or took fewer than 50 steps a period is run again at its own frequency. The CPU before and after is in `doc/notes/bench-cpu.md`.

Neither start gives the settled frequency to better than about 0.1%. After either start the period keeps creeping by about 0.1% over tens of nanoseconds, the one way after the en start and the other way after the settled start. We think the cause is the VI's fixed-share gate (gfix), which sits behind a filter of some 17 µs and picks up the gate line's ripple through Mfix, but the node was not probed. Band 2 at vmid at −40 °C is the worst case seen: the two starts give 397.2 and 396.6 MHz, against about 396.8 MHz after 40 ns.
