# Loop: time step of the transistor loop

The transistor loop bench (benches/loop.py) runs trap with a maximum step per corner. A step that is too coarse puts only one or two points on each fast ring edge. The ring then picks up numerical period jitter, and the fb edge wanders by more than the lock test's 20 ps (`doc/notes/loop-ff-wander.md`). A step that is too fine costs CPU time that the closed run does not have. We therefore pick, at each corner, the largest step that adds under 0.3 ps rms of period jitter to the ring in an open-loop run.

## Open-loop step runs

The runs come from the bench's step mode (`python3 benches/loop.py step`, run by signoff sim as the loopstep bench at each corner, schematic). It first finds the operating point. For the runs in the table below this was the band that the search picks at vmid for N = 15 (open-loop whole-loop runs with a 27 ps step) and the vctrl that gives 750 MHz in that band (a secant of 100 ns runs with a 9 ps step). The bench now takes both from the model's fit instead, like the loop bench (`doc/notes/loop-agreement.md`), so a rerun can land a few millivolts away. Then it runs the whole loop deck open loop from that vctrl (held on the filter by `.ic`, preset low, pump off) for 250 ns at each step. The printed figures use the edges after 60 ns, because the ring's period is still settling for about 60 ns after en_ring. When en_ring rises, vctrl dips by about 13 mV (tt, closed run of the loop bench) and recovers within about 100 ns, and the ring follows it.

The per-period jitter is the rms of the clk_out periods after the divider's 15-period pattern and a linear drift are fitted out (`measure.period_jitter`). The fb column is the rms of the fb periods over the same window. It holds only nine periods, so it is rough. The column "from 100 ns" applies the same function to the saved waveform of each run, from 100 ns on.

| Corner | Band, vctrl | Max step (ps) | Per-period jitter (ps rms) | From 100 ns (ps rms) | fb period (ps rms) | Mean period (ps) | Time points | CPU (s per ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 10, 0.8406 V | 27 | 0.841 | 0.885 | 3.52 | 1332.93 | 9,781 | 0.69 |
| tt | | 18 | 0.178 | 0.162 | 1.10 | 1333.13 | 14,059 | 0.85 |
| tt | | 12 | 0.064 | 0.028 | 0.82 | 1333.28 | 20,983 | 1.15 |
| tt | | 9 | 0.061 | 0.005 | 0.81 | 1333.34 | 27,933 | 1.45 |
| ss | 11, 0.8524 V | 27 | 0.371 | 0.353 | 2.24 | 1333.03 | 9,440 | 0.59 |
| ss | | 18 | 0.161 | 0.067 | 2.13 | 1333.04 | 14,059 | 0.78 |
| ss | | 12 | 0.148 | 0.029 | 2.10 | 1333.04 | 20,983 | 0.98 |
| ss | | 9 | 0.146 | 0.018 | 2.12 | 1333.04 | 27,933 | 1.25 |
| ff | 7, 0.9534 V | 27 | 1.143 | 1.047 | 5.40 | 1333.25 | 10,174 | 0.72 |
| ff | | 18 | 0.291 | 0.307 | 1.74 | 1332.93 | 14,386 | 0.87 |
| ff | | 12 | 0.038 | 0.035 | 0.14 | 1333.36 | 20,983 | 1.19 |
| ff | | 9 | 0.028 | 0.026 | 0.18 | 1333.49 | 27,933 | 1.46 |

At ss the printed figure stays near 0.15 ps even at 9 ps. The ring is still settling there between 60 and 100 ns (the mean period falls from 1333.57 to 1333.02 ps), and a linear fit does not take that out. From 100 ns on, the figure falls with the step as at the other corners.

At ff the 18 ps step is marginal. The bench printed 0.291 ps, the two halves of its window (60 to 155 ns and 155 to 250 ns) gave 0.274 and 0.288 ps, and the window from 100 ns gave 0.307 ps. With some 140 periods the rms itself is uncertain by about 6%, so 18 ps at ff sits on the limit rather than under it. The next step down (12 ps) gives 0.04 ps but costs about 1.37 times the CPU.

The tt and ff runs drove the band bits through their own bench drivers, and the bench now ties them to the shared static drivers. This does not change the ring. The CPU figures were taken with other simulations sharing the machine, and they are about 1.5 times those of the earlier runs in `doc/notes/loop-ff-wander.md`. The ratios between steps hold. A step of 9 ps costs about twice as much as 27 ps, and 18 ps about 1.2 times as much. The earlier note also tried reltol 1e-4 at 27 ps at ff (0.19 ps, but slower than a 9 ps step), so we did not repeat it here.

## Chosen steps

| Corner | Max step | Per-period jitter at that step | At 27 ps |
|---|---|---|---|
| tt | 18 ps | 0.18 ps | 0.84 ps |
| ss | 18 ps | 0.16 ps | 0.37 ps |
| ff | 18 ps | 0.29 ps (marginal, see above) | 1.14 ps |

The table is MAX_STEP in benches/loop.py. The open and closed runs use it. If the ff figure is judged over the limit, ff moves to 12 ps.
