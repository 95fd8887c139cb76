# Loop: the phase step started 5.7 ns off

The loop bench starts the closed run from the lock voltage and puts a reference edge 0.5 ns ahead of an fb edge, so that the run is a 0.5 ns phase step. In the first ff run of this scheme (`signoff sim signoff/pll.toml loop --corner ff`, schematic, 18 ps step) the first phase error was 5671 ps. The loop still locked, but the run was a 5.7 ns step and its settling figures meant nothing.

## Cause

The bench placed the reference from the fb edges of the open-loop run and then started a new closed run with the reference pulse delayed to match. In the closed run, fb came 5.2 ns (about four ring periods) later than in the open run. The only change before the pump was enabled was the reference delay, which moves the solver's breakpoints. The divider's first cycles after en_ring depend on the ring's start-up, and that small change was enough to change its first count. So the fb phase of one run can't be carried over to another run whose deck differs during start-up.

## Fix

The reference is now a PWL source built from a list of rises. The open run and the closed run are the same deck, with the same reference rises and a pump-enable line in both, up to the first fb edge after 70 ns. From there the closed run drops the next reference rise, enables the pump in the idle half cycle, and restarts the reference 0.5 ns ahead of the next fb edge. The solver's path is then the same in both runs until the ring has settled. The bench also fails when the first phase error of the closed run is more than 50 ps away from 0.5 ns.

## The ff start refused

In the clean-clone run at ff the bench stopped after its open-loop run with "the open-loop run's PFD does not pair each ref edge with the next fb edge". The pending list put this down to the fitted start being 0.225% slow, but the open run's edges show another cause. The ring was enabled at 2 ns and the divider gave its first fb edge at 5.40 ns, while the first reference edge came at 10.10 ns. The PFD therefore saw fb first, and from then on each fb edge set DN until the next reference edge. fb led the reference by about 4.3 ns throughout, and the slow start moved it by only 45 ps a cycle. Enabling the pump after an fb edge would have started the closed run with DN on for some 15 ns. At tt and ss the divider's first edge happened to come after 10 ns.

The fix has two parts. The reference now starts at 1 ns, before the ring, so the PFD always sees a reference edge first and pairs it with the next fb edge. The open run also saves UP and DN, and the bench enables the pump only after an fb edge past 70 ns that leaves both low 1 ns later. If no such edge exists, the bench stops and says so. The next fb edge is taken one fb period (N / f_open) after the idle one, so the open run needs to reach only 111 ns, two reference cycles past 70 ns, instead of 20 cycles.
