# Loop: the phase step started 5.7 ns off

The loop bench starts the closed run from the lock voltage and puts a reference edge 0.5 ns ahead of an fb edge, so that the run is a 0.5 ns phase step. In the first ff run of this scheme (`signoff sim signoff/pll.toml loop --corner ff`, schematic, 18 ps step) the first phase error was 5671 ps. The loop still locked, but the run was a 5.7 ns step and its settling figures meant nothing.

## Cause

The bench placed the reference from the fb edges of the open-loop run and then started a new closed run with the reference pulse delayed to match. In the closed run, fb came 5.2 ns (about four ring periods) later than in the open run. The only change before the pump was enabled was the reference delay, which moves the solver's breakpoints. The divider's first cycles after en_ring depend on the ring's start-up, and that small change was enough to change its first count. So the fb phase of one run can't be carried over to another run whose deck differs during start-up.

## Fix

The reference is now a PWL source built from a list of rises. The open run and the closed run are the same deck, with the same reference rises and a pump-enable line in both, up to the first fb edge after 70 ns. From there the closed run drops the next reference rise, enables the pump in the idle half cycle, and restarts the reference 0.5 ns ahead of the next fb edge. The solver's path is then the same in both runs until the ring has settled. The bench also fails when the first phase error of the closed run is more than 50 ps away from 0.5 ns.
