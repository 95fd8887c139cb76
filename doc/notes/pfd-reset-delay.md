# PFD reset delay and dead zone

The PFD is the nine-gate NAND type. Each side has a NAND2 input gate, a NAND2 latch and a NAND3 output, and a NAND4 of both sides' first two gates fires the reset. The NAND gates trigger on a falling input, so ref and fb enter through identical inverters and the PFD acts on the rising edges. up is high while ref leads, which raises vctrl. Two inverters after the NAND4 set the reset delay. Each output is taken through two stages (a pass gate and a driver for up and dn, two inverters for upb and dnb), so a signal and its complement cross within 13 to 20 ps.

## Results

All figures are from the schematic, in the dev deck pfd_dev. It drives nine PFD copies from pulse sources through inverter pairs, with fb offset from −20 to +20 ps against ref, and loads each output with one steering gate of the pump. Widths are taken at vdd/2 in the second reference cycle.

| Corner | UP at zero offset (ps) | DN at zero offset (ps) | UP − DN at zero offset (ps) | d(UP − DN)/d(offset) near zero |
|---|---|---|---|---|
| tt | 211.7 | 216.4 | −4.6 | 1.22 |
| ss | 269.6 | 274.8 | −5.2 | 1.24 |
| ff | 169.8 | 173.7 | −3.9 | 1.23 |

The shortest pulse stays within 150 to 300 ps at all three corners. UP − DN is monotonic through zero with no flat region, so there is no dead zone. The same check with the pump attached is in the charge pump note.

## Gain step near zero offset

The first cut used two L = 0.5 inverters for the delay and gave 600 ps pulses at tt (pfd_dev, first run). With minimum inverters the pulses came to 200 ps, but UP − DN grew 1.5 ps for every picosecond of offset near zero and 1.0 ps far from it. The late side's output was still falling when the reset arrived, so its pulse was cut short by an amount that depended on the offset. Widening the NAND4 made this worse (gain 4, pulses down to 85 ps), which confirmed the race.

We fixed it on the output side. The NAND3 pull-down went to W = 3 so the late pulse forms quickly, its pull-up went to W = 2 to end the pulse sooner, and the delay inverters went to W = 3/1.5 to bring the width back under 300 ps at ss. The NAND4 has two pull-down stacks in swapped order, so the ref and fb sides see the same delay. The gain near zero is now 1.22 and the PFD still meets the pulse-width window at every corner. The remaining 20% excess gain near lock should be carried into the loop model.
