# Loop: simulation time of the transistor loop

The first loop run at tt used the project's reltol of 1e-4 for every simulation. Its 400 ns open-loop stretch took 42,811 time points (106 a nanosecond, 12,207 of them rejected) and 430 s, so the closed run of 2.8 µs would have needed about 50 minutes. A 40 ns stretch of the same deck took 1,563 time points at ngspice's default reltol of 1e-3, which puts the 27 ps step limit in charge. The project option was dropped, so every bench now runs at the default reltol. KLU in place of the default sparse solver gave no gain (15.6 s against 15.2 s on the 30 ns profile deck), because device evaluation of about 370 BSIM4 transistors takes most of the time.

Two more cuts brought the bench close to its budget. The band scan of all 16 bands was replaced by the logic's own search (four steps from the MSB and one comparison, five or six short runs of 30 ns). The static codes and enables share two bench drivers (high and low), which took 28 transistors out of the deck.

| Run | tt | ss | ff |
|---|---|---|---|
| closed-loop time points | 118,184 | 113,580 | 122,786 |
| CPU of the whole bench (search, open loop, closed loop), s | 1141 to 1186 | 1082 to 1139 | 1203 to 1337 |

These figures are from two runs of `signoff run signoff/pll.toml` in clean clones, on the schematic, with the three corners and the other benches running side by side on eight cores. The time points were the same in both runs, and the CPU time moved by up to 11% with the load. The bench is near 20 CPU-minutes at tt and ss and 20 to 22 at ff, over the 20-minute aim. A 9 ps step, which the ff corner needs (`doc/notes/loop-ff-wander.md`), would take it well past that. The closed run holds 2.4 µs of settling after the preset release and then 11 reference cycles, with trap steps of at most 27 ps.

## Started at the lock voltage

The bench now starts the closed run from the lock voltage, so the run is a 0.5 ns phase step and not a frequency acquisition, with the trap step of `doc/notes/loop-step.md` (18 ps at every corner). Before it, the band search runs at 27 ps, a secant of two or three 100 ns open-loop runs finds the lock voltage, and the open-loop run of 20 reference cycles measures f_preset. The search and the secant stand in for the behavioural model's band and lock voltage, which will replace them.

| Run (schematic) | Settling | Closed-run time points | Closed run (CPU s) | Open run (CPU s) | Search and secant (CPU s) | Whole bench (CPU s) |
|---|---|---|---|---|---|---|
| tt | 1.2 µs | 85,995 | 1046 | 315 | 233 | 1595 |
| ss | 1.2 µs | 85,995 | 1009 | 317 | 311 | 1637 |
| ss | 1.5 µs | 102,860 | 1223 | 256 | 284 | 1763 |
| ff | 1.5 µs | 105,280 | 1276 | 292 | 257 | 1823 |

The CPU times are ngspice's own elapsed times in each log, and the whole-bench figure is the bench's cpu_s, from `signoff sim signoff/pll.toml loop --corner X` with other simulations sharing the machine. Both runs ended before the phase error's tail had flattened (slope 0.107 and 0.225 ps a cycle against the 0.1 of the spe_settled row), so the settling time was raised to 1.5 µs. That adds about 0.3 µs, some 200 CPU-s, to the closed run. At 1.5 µs the ss run still ends on the tail (0.13 ps a cycle, the error creeping from −27.9 to −23.7 ps over the last 25 cycles), while ff is flat (0.014 ps a cycle). tt has not been run at 1.5 µs.

With 1.5 µs the closed run takes 20 to 21 CPU-minutes and the whole bench 29 to 30, of which 4 to 5 are the stand-in search and secant. Without them the bench would be 25 to 26 CPU-minutes, at its 25-minute aim, under this machine load.

The stand-in search and secant are gone, and the bench now starts from the model's fit (`doc/notes/loop-agreement.md`). Its first runs with the fit took 1714 CPU-s at tt and 1502 at ss, still over the aim at tt, because the closed run alone took 1353 s there.

## Two runs in place of the whole closed run

In the clean-clone run the bench took about 40 CPU-minutes a corner under CI's load (fit about 290 s, open run of 20 cycles 487 s, closed run of 1.83 µs 1640 s, model 1 s), which is 120 of the 320 CPU-minutes that `make test` printed. The closed transistor run is now replaced by the two runs that the specification allows (`doc/notes/loop-two-runs.md`). The open run is cut to 111 ns and the closed transistor run to 12 reference cycles after the step, and the settling run of 2.5 µs uses the fitted oscillator and divider.

| Run (s, with other simulations sharing the machine) | tt | ss | ff |
|---|---|---|---|
| fit | 288 | 262 | 391 |
| transistor open and closed runs | 655 | 554 | 692 |
| settling run | 427 (2.5 µs) | 336 (2.5 µs) | 271 (1.5 µs) |
| whole bench | 1374 | 1155 | 1356 |

That is 19 to 23 CPU-minutes a corner under this load, still over the 12-minute aim. The transistor runs are the largest part. The closed run must repeat the open run's first 90 ns, because the divider's start makes fb's phase depend on the whole path from en_ring (`doc/notes/loop-start-phase.md`).
