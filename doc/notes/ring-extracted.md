# The loop on the extracted ring

Every bench of `signoff/pll.toml` that holds ring_osc now simulates the netlist that signoff extracts from `build/gds/ring_osc.gds` (capacitance only), and the schematic has lost its wire-load capacitors. The extracted core came out close to the wire-loaded schematic that the loop was designed on, so the bands, the source's headroom, the pump table and the model's fit were left as they were.

## Frequency against the schematic

The ratios below are the ring bench's band edges on the extracted ring over the same edges on the wire-loaded schematic. The schematic figures come from the clean-clone `make test` run of 85954d2, the extracted ones from the clean-clone `make test` run of aa2b020.

| Corner | Band 0, 0.45 V | Band 0, vdd − 0.5 V | Band 7, 0.45 V | Band 7, vdd − 0.5 V | Band 15, 0.45 V | Band 15, vdd − 0.5 V |
|---|---|---|---|---|---|---|
| tt | 0.992 | 0.993 | 0.993 | 0.993 | 0.992 | 0.992 |
| ss | 0.996 | 0.996 | 0.996 | 0.996 | 0.996 | 0.996 |
| ff | 0.981 | 0.981 | 0.980 | 0.980 | 0.979 | 0.978 |

The drawn ring's nodes carry 26 to 29 fF of wiring against the 8 fF that the schematic assumed, but the stages' own gate and junction capacitance is several times larger, so the ring slows by under 1% at tt and ss and about 2% at ff. The ring layout note gives the core alone at each corner.

## Rows at tt

From the same run of each bench at tt on 18d3feb (`signoff sim signoff/pll.toml BENCH --corner tt`), against the clean-clone run of 85954d2 on the wire-loaded schematic.

| Row | Schematic | Extracted |
|---|---|---|
| range_low (MHz) | 209.7 | 208.1 |
| range_high (MHz) | 1282.2 | 1272.0 |
| band_overlap (%) | 66.6 | 66.5 |
| band0_vmid (MHz) | 281.7 | 279.7 |
| band15_vmid (MHz) | 1062.2 | 1053.7 |
| source_saturation (V) | 0.320 | 0.320 |
| band_temperature (mV) | 342.0 | 292.7 |
| static_phase_error (ps) | 16.25 | 16.42 |
| model_agreement (%) | 8.60 | 9.29 |
| power (mW) | 4.543 | 4.593 |
| bandwidth_n15 (MHz) | 2.151 | 2.119 |
| phase_margin_n15 (°) | 64.40 | 64.52 |
| cold_start (µs) | 8.34 | 8.66 |
| jitter_typical (ps) | 4.868 | 4.890 |

The fitted gain at N = 15 fell from 592.9 to 583.5 MHz/V and the lock voltage rose by 10 mV, in the same bands (2 and 8) and pump codes (2 and 3), so the pump table from the fit at tt still holds the bandwidth. The band held from one temperature extreme to the other lost 49 mV of its margin, more than the 1% slower ring explains, and still has 243 mV over its line. Its split by band and extreme was not looked into.

## Benches that need the leg alone

The extraction is flat, and netgen renames most of the leg's inner nets, so three kinds of deck take devices from the ring's schematic instead:

- the noise bench, the preset bench and the jitter estimate's current path use a copy of the source leg (`stimulus.leg_copy`) into a held core node;
- the jitter estimate's device noise takes stage 3's NMOS and PMOS lines from the schematic, where each is one device at its full width;
- the ring bench measures VRING and vgp over the 940 MHz run, and the source's margin (V_SD − V_DSAT) comes from an operating point of one leg copy between vdd and that VRING with its gate at that vgp. At tt it gave 0.320 V, the figure that the probe inside the base leg gave on the schematic.

These figures are therefore the schematic's devices at the extracted ring's operating point. The noise bench's figures did not move (0.8613e-15/Hz for the VI and source at tt).

## Headroom at the slow-and-cold crossing

The headroom rule (VRING at most vdd − 0.45 V, the source 0.1 V out of triode) was run once at ss, 1.71 V and −40 °C on the extracted ring, at the current that gives 750 MHz. The run is a dev script, not committed, around `ring.run_points`, `ring.headroom_point` with a 750 MHz target and `ring.source_margin`, in `/work/runs/headroom_cold750`, with the netlist of `signoff sim signoff/pll.toml ring --corner ss --at temp=-40` on 18d3feb.

| Point | vctrl (V) | f (MHz) | VRING (V) | Source margin (V) |
|---|---|---|---|---|
| band 15 at 0.45 V | 0.450 | 682.0 | 1.211 | |
| band 15 at vmid | 0.831 | 796.5 | 1.232 | |
| 750 MHz | 0.756 | 752.8 | 1.224 | 0.178 |
| band 15 at vdd − 0.5 V | 1.210 | 938.2 | 1.258 | |

The rule holds at 750 MHz with 36 mV of VRING and 78 mV of margin to spare. At this crossing band 15 tops out at 938 MHz, so the ring bench's own 940 MHz point does not exist there, and its headroom rows print no value (the bench run above ended with those two rows not measured). Band 15 at vmid gave 796.9 MHz in that run, 1.9 MHz over the 795 MHz line.
