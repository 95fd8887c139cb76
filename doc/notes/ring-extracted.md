# The loop on the extracted ring

Every bench of `signoff/pll.toml` that holds ring_osc simulates the netlist that signoff extracts from `build/gds/ring_osc.gds` (capacitance only), and the schematic carries no wire-load capacitors. The drawing now has the low-threshold source legs, the 48 um band switches that serve as the legs' cascodes and the vcas pin (see the ring layout note). The extracted ring runs at 0.94 to 0.97 of the schematic, as the earlier drawing did against the bare schematic.

## Frequency against the schematic

The core alone was run in a scratch deck that takes the ringcore bench's decks with band 8 added. Both views get the same gate line (a diode copy of one source at 80 uA) and the same vcas (a copy of the VI's cascode bias on that gate line), one with the netlist of `signoff sim signoff/ring_osc.toml ringcore` at fea43c1 and one with `spice/ring_osc.spice` at the same commit.

| Corner | vgp (V) | Band 0 (MHz) | Band 8 (MHz) | Band 15 (MHz) | Ratio, band 0 | Ratio, band 8 | Ratio, band 15 |
|---|---|---|---|---|---|---|---|
| tt | 0.974 | 247.3 / 258.4 | 643.7 / 671.9 | 942.2 / 982.8 | 0.957 | 0.958 | 0.959 |
| ss | 0.915 | 264.4 / 274.6 | 658.7 / 683.6 | 945.4 / 980.1 | 0.963 | 0.964 | 0.965 |
| ff | 1.068 | 242.6 / 257.0 | 645.2 / 683.3 | 957.8 / 1014.5 | 0.944 | 0.944 | 0.944 |

Each frequency is given as extracted / schematic. VRING sat within 6 mV of the schematic's in every run (1.113 V against 1.116 V in band 15 at tt). The ratio hardly moves with the band, because the slowdown comes from the 26 to 29 fF of wiring on each ring node, and VRING's own load does not show in the period.

The ring bench was run once at ss on the schematic in a scratch copy whose loop configuration had no layout key for ring_osc, at the same commit. Against the extracted run below it gives the same ratios:

| Figure at ss | Schematic | Extracted | Ratio |
|---|---|---|---|
| f_low_mhz (band 0, 0.45 V) | 170.9 | 164.5 | 0.963 |
| f_high_mhz (band 15, vdd − 0.5 V) | 1105.2 | 1066.5 | 0.965 |
| f0_vmid_mhz | 234.7 | 226.0 | 0.963 |
| f15_vmid_mhz | 853.4 | 823.0 | 0.964 |
| vring_v at 940 MHz (V) | 1.067 | 1.079 | |
| triode_margin_v at 940 MHz (V) | 0.140 | 0.132 | |

## Ring bench on the extracted ring

From `signoff sim signoff/pll.toml ring --corner ss,tt` at fea43c1, which holds the vcas sweep of the bench decks.

| Row | Line | tt | ss |
|---|---|---|---|
| range_low (MHz) | at most 400 | 206.4 | 164.5 |
| range_high (MHz) | at least 750 | 1374.8 | 1066.5 |
| band_overlap (%) | at least 10 | 73.3 | 74.6 |
| band0_vmid (MHz) | at most 377 | 278.5 | 226.0 |
| band15_vmid (MHz) | at least 795 | 1051.6 | 823.0 |
| vring_headroom (V) | at most 1.26 | 1.114 | 1.079 |
| source_saturation (V) | at least 0.1 | 0.153 | 0.132 |

At 750 MHz the ring sits in band 13 at tt and band 15 at ss, with VRING at 1.075 and 1.031 V and the source 0.171 V out of triode at both. Band 15 at vmid keeps 28 MHz (3.5%) over its line at ss. The ff corner was not run.

## Planted DAC slip

With the DAC's 8 leg drawn and instantiated once (the planted slip of the loop configuration), the ring bench at ss in a scratch copy at fea43c1 gave f_high_mhz = 749.4, so range_high fails by 0.6 MHz. band_overlap (−100%, bands 7 and 8 out of order) and band15_vmid (569.8 MHz) fail by far more. The slip is caught, but only just on range_high, because the slip's 12 units of 19 take f_high at ss from 1066.5 MHz to just under the line.

## Benches that need the leg alone

The extraction is flat, and netgen renames most of the leg's inner nets, so three kinds of deck take devices from the ring's schematic instead:

- the noise bench, the preset bench and the jitter estimate's current path use a copy of the source leg (`stimulus.leg_copy`) into a held core node;
- the jitter estimate's device noise takes stage 3's NMOS and PMOS lines from the schematic, where each is one device at its full width;
- the ring bench measures VRING and vgp over the 940 MHz run, and the source's margin (V_SD − V_DSAT) comes from an operating point of one leg copy between vdd and that VRING with its gate at that vgp and its switch on the VI's cascode bias (`vi_cascode`). On the earlier drawing at tt it gave 0.320 V, the figure that the probe inside the base leg gave on the schematic.

These figures are therefore the schematic's devices at the extracted ring's operating point. On the earlier drawing the noise bench's figures did not move (0.8613e-15/Hz for the VI and source at tt).

## The earlier drawing

The figures in this section were measured on the drawing before the low-threshold legs and the cascode switches (standard-threshold sources and 12 um switches with their gates on vss), and were not rerun on the present one.

### Frequency against the wire-loaded schematic

The ratios below are the ring bench's band edges on the extracted ring over the same edges on the wire-loaded schematic. The schematic figures come from the clean-clone `make test` run of 85954d2, the extracted ones from the clean-clone `make test` run of aa2b020.

| Corner | Band 0, 0.45 V | Band 0, vdd − 0.5 V | Band 7, 0.45 V | Band 7, vdd − 0.5 V | Band 15, 0.45 V | Band 15, vdd − 0.5 V |
|---|---|---|---|---|---|---|
| tt | 0.992 | 0.993 | 0.993 | 0.993 | 0.992 | 0.992 |
| ss | 0.996 | 0.996 | 0.996 | 0.996 | 0.996 | 0.996 |
| ff | 0.981 | 0.981 | 0.980 | 0.980 | 0.979 | 0.978 |

The drawn ring's nodes carry 26 to 29 fF of wiring against the 8 fF that the schematic assumed, but the stages' own gate and junction capacitance is several times larger, so the ring slows by under 1% at tt and ss and about 2% at ff.

### Rows at tt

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

### Headroom at the slow-and-cold crossing

The headroom rule (VRING at most vdd − 0.45 V, the source 0.1 V out of triode) was run once at ss, 1.71 V and −40 °C on the extracted ring, at the current that gives 750 MHz. The run is a dev script, not committed, around `ring.run_points`, `ring.headroom_point` with a 750 MHz target and `ring.source_margin`, in `/work/runs/headroom_cold750`, with the netlist of `signoff sim signoff/pll.toml ring --corner ss --at temp=-40` on 18d3feb.

| Point | vctrl (V) | f (MHz) | VRING (V) | Source margin (V) |
|---|---|---|---|---|
| band 15 at 0.45 V | 0.450 | 682.0 | 1.211 | |
| band 15 at vmid | 0.831 | 796.5 | 1.232 | |
| 750 MHz | 0.756 | 752.8 | 1.224 | 0.178 |
| band 15 at vdd − 0.5 V | 1.210 | 938.2 | 1.258 | |

The rule holds at 750 MHz with 36 mV of VRING and 78 mV of margin to spare. At this crossing band 15 tops out at 938 MHz, so the ring bench's own 940 MHz point does not exist there, and its headroom rows print no value (the bench run above ended with those two rows not measured). Band 15 at vmid gave 796.9 MHz in that run, 1.9 MHz over the 795 MHz line.
