# vi and ring_osc: raised gate line and cascoded source legs

The source legs, the six gate-line diodes and the park diode are now low-threshold PMOS (pfet_01v8_lvt, W = 16 um, L = 0.8 um, and W = 96 um for the park diode). Their threshold is about 0.47 V at tt against 0.9 to 1.0 V before, so vgp sits near 0.95 V at tt and ss instead of 0.27 to 0.57 V, and both VI sinks are saturated with room for more degeneration. The band switch of every leg is now the leg's cascode. It is a standard-threshold PMOS of W = 48 um, L = 0.15 um, and its gate is at vcas while the leg is selected and at vdd while it is not. The base legs' switches sit at vcas all the time.

## Cascode gate bias

vcas is made inside ring_osc by its own subcircuit (ring_osc_cascode), so ring_osc keeps its ports. An NMOS follower (nfet_01v8_lvt, W = 32 um, L = 1 um) with its gate on vgp and about 22 kohm of res_high_po to vss puts vcas about 0.55 V under vgp. A 4 pF MIM capacitor from vcas to vdd takes the switch gates' charge when a band turns on. The band inverters pull low to vcas instead of vss.

A fixed shift from vgp fits because the source's threshold and the cascode's threshold move together over temperature. With a single leg at the headroom point (940 MHz current and VRING of the ring bench), the shift must lie in these windows to keep the source 0.1 V out of triode and the cascode saturated (dev deck, schematic models):

| Corner | vgp (V) | shift for source margin 0.1 V | shift for a saturated cascode | follower shift |
|---|---|---|---|---|
| tt | 0.952 | at least 0.502 | at most 0.712 | 0.565 |
| ss | 0.932 | at least 0.472 | at most 0.502 | 0.537 |
| ss, 1.71 V, -40 C | 0.756 | at least 0.466 | at most 0.676 | 0.565 |
| ff | 1.016 | at least 0.536 | at most 0.866 | 0.593 |
| ff, 1.71 V, 125 C | 1.063 | at least 0.523 | at most 0.523 | 0.532 |

At both hot corners the windows barely overlap at the 940 MHz point, so the follower favours the source's margin and the cascode enters triode there. At 750 MHz VRING is lower and the cascode is saturated. A resistive divider from vgp was also tried on paper and fails, because the shift it gives scales with vgp, which is 0.18 V lower cold than hot at ss.

The ring bench measures the source's margin on a copy of one leg. Its margin deck now biases the copy's switch from a copy of ring_osc_cascode and reads V_DSAT from the low-threshold model. Before that change the deck read a device name that no longer exists and the bench stopped after the band table.

## Results

All figures are from the schematic. The noise bench and the preset bench run the schematic VI and copies of the schematic leg and cascode bias. The ring bench figures come from a scratch configuration without the layout key, because the layout is not redrawn yet.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| vi_sink_margin_v (V) | 0.151 | 0.131 | 0.189 | 0.052 | 0.172 |
| vi_source_noise (1e-15/Hz) | 0.862 | 1.390 | 0.586 | 0.905 | 1.130 |
| bias_noise (1e-15/Hz) | 0.0007 | 0.0015 | 0.0006 | 0.0003 | 0.0033 |
| i_unit_low_ratio | 0.716 | 0.694 | 0.727 | 0.811 | 0.666 |
| i_unit_high_ratio | 1.411 | 1.406 | 1.413 | 1.400 | 1.386 |
| gate_line_mhz | 167.9 | 130.2 | 218.2 | 152.1 | 143.6 |
| i_unit_ua at vmid, noise bench | 87.1 | 64.5 | 116.9 | 73.5 | 80.1 |
| vi_supply_ma | 0.912 | 0.691 | 1.214 | 0.709 | 0.876 |
| i_unit_error_pct, preset bench | 0.094 | 0.549 | 0.031 | 0.296 | 0.582 |

The noise and preset figures are from ff6796a (the preset bench at 1136362, whose VI differs only in the degeneration). The ring bench ran at 1e81b6f, before the degeneration change:

| Figure | tt | ss | ss, 1.71 V, -40 C |
|---|---|---|---|
| f_low_mhz | 212.9 | 169.1 | 176.1 |
| f_high_mhz | 1435.6 | 1105.9 | 1124.5 |
| f15_vmid_mhz | 1086.6 | 845.8 | 854.9 |
| vring_v at 940 MHz | | 1.067 | 1.255 |
| triode_margin_v at 940 MHz | | 0.140 | 0.131 |
| vring_750_v | 1.073 | 1.021 | 1.223 |

The tt run stopped at the margin deck, which was mended after it. VRING carries 0.92 pF at band 15 and 0.82 pF at band 0 at ss, 125 C and VRING = 1.0 V, from an .ac of the nineteen leg copies and the five ring stages held at mid-rail (0.74 and 0.51 pF with the old legs). Wires are not included.

I_unit at vmid at tt (band 10, VRING held at 1.08 V) is 95.1 uA at -40 C, 87.1 uA at 27 C and 76.6 uA at 125 C, a fall of 19.5% against the 13% that the temperature slope was set for, so the bands and the slope must be retuned.

## Fast port

At ss, -40 C and 1.71 V gfix sits near 1.1 V, where the low-Vt NMOS boost switch and XMfast are cut off with fast at 1.71 V. The preset bench read I_unit 7.99% off at the first count on bcd82eb and 11.8% with the raised gate line. Low-Vt PMOS halves on both switches, driven by an inverter of fast, bring it to 0.30%.

## VI noise

The raised gate line leaves room for degeneration. Doubling XRfix (980 ohm, 0.36 V) with the reference unit's resistor scaled to match, and a third more on XRgss and XRgos, lowered vi_source_noise at ss from 1.60 to 1.39 (the legs and diodes alone had raised it from 1.578 to 1.60). Three times XRfix gave 1.34 at ss but left XMfix with 0.04 V of margin at tt, and 2.4 times gave 1.37 with XMfix in triode at the cold low-supply crossing, so twice is kept. At ss the transconductor share (XMgm, the fold pair and the share mirror) now gives about 45% and the six diodes 22%. The fold pair has no degeneration, and adding it would lower XMgm's drain at the top of vctrl.

## Supply sensitivity

A scratch deck holds bias, vi, the schematic ring_osc, the buffer and the divider, with band 10 and vctrl at vmid, and runs vdd ± 10 mV. The before figures are the schematics of bcd82eb and the after figures those of ff6796a.

| Corner | f before (MHz) | d ln f/d vdd before (1/V) | f after (MHz) | d ln f/d vdd after (1/V) |
|---|---|---|---|---|
| tt | 857.6 | 0.324 | 855.8 | 0.201 |
| ss | 666.8 | 0.241 | 669.7 | 0.212 |
| ff | 1140.7 | 0.465 | 1135.3 | 0.270 |
| ss, 1.71 V, -40 C | 632.6 | 1.706 | 661.7 | 1.285 |

None reaches 0.05/V. A split of I_core with VRING held at 1.08 V (1 kHz, after) shows where the rest comes from:

| Part | tt | ss | ss, 1.71 V, -40 C |
|---|---|---|---|
| bias (its own supply) | 0.041 | 0.043 | 1.108 |
| I_VI input mirror (XMref and the reference copies) | 0.069 | 0.065 | 0.117 |
| rest of vi with the legs | 0.173 | 0.187 | 0.196 |
| legs alone, vgp following vdd | 0.082 | 0.093 | 0.094 |
| legs alone, vcas also following vdd | 0.034 | | 0.027 |

At the cold low-supply crossing the bias dominates, as finding 26 of the design review found for its CTAT branch. The legs lose about 0.05/V because the follower's gain from vgp to vcas is only about 0.75 (its body is on vss). The input mirror's share is filtered above the fixed share's 10 kHz corner. Three attempts are recorded here (low-Vt legs with the cascode, the degeneration, and the cascode bias from a follower), and the best figures are those of the table. The next steps would be a vcas that follows vdd one to one and a cascode on the reference copy XMcopy.
