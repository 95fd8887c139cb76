# ring: bench run time

The ring bench starts the ring through en at 34 points (16 bands at both ends of vctrl, and bands 0 and 15 at vmid), then runs one to three more points to find 940 MHz in band 15. With the project's reltol of 1e-4, the step control took about 140 steps a cycle and 20 measured cycles cost about 10 minutes at tt (the first `signoff sim signoff/pll.toml ring --corner tt` run, which timed out).

The bench now sets reltol to 1e-3 in its own decks, limits the step to 1/50 of the expected period and measures 10 whole periods after a 9 ns start-up skip. The frequency moves by about 0.1% against a run at reltol 1e-4 and 200 steps a cycle (dev comparison at tt, band 8 and band 15). The runs then take about 2.8 CPU-minutes at tt, 2.3 at ss and 4.1 at ff, still over the 2-minute aim. Device evaluation of about 220 BSIM4 devices at four Newton iterations a step is most of it, and the divider chain, which is the buffer's real load, is about half of the device count.
