# ring_osc: the drawn core

The ring core is the one block of the PLL that we draw. `layout/ring_osc.py` draws it with klayout.db from plain kit layers (pfet_01v8 and nfet_01v8 as diffusion, poly and implant, no PCells) and writes `build/gds/ring_osc.gds` (`make gds`). `make layout-image` redraws the picture below from that GDS. The cell is 37.5 um wide and 49.3 um tall, and `signoff run signoff/ring_osc.toml` checks it with the kit's KLayout deck and Magic's full rules, matches it against `spice/ring_osc.spice` and extracts the netlist that the ringcore bench simulates.

![ring_osc layout](../img/ring_osc_layout.png)

## Placement

The block is built around VRING. The ring sits under it and the source legs over it, so the core node is one met1 bus, 0.8 um tall, that runs the width of the block with the ring's PMOS sources coming up into it and the leg switches coming down. From the bottom up:

| Row | Contents |
|---|---|
| vss rail | met1 over the one substrate tie (p-tap) of the block |
| ring NMOS | the five stages' NMOS as one diffusion of 60 fingers of 4 um, sources shared between neighbours, and the start-hold finger (4/0.15) at its left end |
| ring gap | each stage's poly bar and li1 gate strap, and three met2 tracks: A and B take alternate stage outputs to the next stage's gate pad, C brings tap back to stage 1 |
| ring PMOS | the five stages' PMOS, 60 fingers of 8 um, over the same pitch as the NMOS so every drain strap runs straight down |
| VRING | the met1 bus, with an n-tap row under it |
| switches | one 12/0.15 finger per leg, VRING on its left column, mid on its right |
| leg gap | the switch gate contacts, five met2 tracks (sel0 to sel3 and vss) and a second n-tap row |
| sources | one 16/0.8 finger per leg, vdd on its left column, mid on its right |
| top | the vgp strap (li1 under a met2 line), the top n-tap row and the vdd rail |

The four band inverters and the enable inverter sit left of the ring, with their NMOS at the height of the ring's NMOS and their PMOS in the ring's well. The sel lines and the vss line for the base legs run up the left edge on met2 to their tracks, and a met1 strap on the left edge carries vdd down to the two lower n-tap rows.

The legs are 21 identical islands at a pitch of 1.6 um, one leg each and all in the same orientation. The 19 legs are placed in common centroid about the middle island, and the two end islands are dummies with gate, source and drain of both devices on vdd under one met1 plate, so LVS drops them. Counting from the middle island outwards, at equal distance on both sides:

| Distance | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Leg | b0 | b3 | base | b2 | b3 | b1 | b3 | base | b2 | b3 | dummy |

The gate line vgp only runs along the top of the source row, with the legs between it and the ring, so no ring node passes near it.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | met1 | top rail |
| vss | met1 | bottom rail |
| vgp | met2 | line along the top of the source row |
| tap | met2 | track C in the ring gap, stage 5's output |
| en, b3, b2, b1, b0 | met1 | gate pads of the enable and band inverters, left of the ring |

## Results

From `signoff run signoff/ring_osc.toml` on this drawing. The ringcore bench holds vgp at the voltage that a diode-connected copy of one source device takes at 80 uA, about band 10's unit current at 750 MHz, and counts the tap in band 0 and band 15.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 59 devices and 9 ports match, after parallel fingers are merged and the dummies dropped |
| area | 1842.9 um2 |
| wiring capacitance | 545 fF in all, 26 to 29 fF on each ring node, 118 fF on VRING, 43 fF on vgp |

| Corner | vgp (V) | band 0 (MHz) | band 15 (MHz) | core_span (at least 1.875) |
|---|---|---|---|---|
| tt | 0.460 | 254.9 | 966.3 | 3.792 |
| ss | 0.463 | 268.7 | 956.5 | 3.560 |
| ff | 0.494 | 251.8 | 992.7 | 3.943 |

The same bench on the schematic gives band 15 at 974.2, 960.2 and 1013.9 MHz with the old wire-load capacitors, and 1007.8, 991.5 and 1050.9 MHz without them. The extracted core therefore runs at 0.979 to 0.996 of the wire-loaded schematic and 0.945 to 0.965 of the bare one, above the 0.8 to 0.95 that the architecture (Layout section) allowed for. To check this in the loop, the ring bench was run once at ss in a scratch copy with the loop configuration pointed at this layout and its probe moved to a leg net that the extraction names. Band 15 at vmid came out at 818.7 MHz against the 795 MHz row (822.1 MHz on the wire-loaded schematic), and band 0 at vmid at 225.3 MHz against 377, so the 3% margin at ss holds.

## Failures and fixes

- The KLayout deck first flagged every contact as off the 5 nm grid, because the contacts were spread evenly over each column with a pitch that was not on the grid. The script now rounds the pitch down to the grid and the first contact up to it.
- licon.5 (a contact over both poly and diffusion) came up on the inverters' output columns. The inverter's gate had been drawn from the diffusion's edge while its contacts were centred on the column, so the output contacts landed on the gate. Gate and diffusion now take the column centre as the reference, as the ring and the legs do.
- li.5 and m2.5 (end enclosure) were hit at the ends of each stage's gate strap and of the vgp met2 line, where the strap stopped flush with the last contact or via. Both now run 0.08 um past it.
- The first extraction gave each ring node 38 fF of wiring, 18 fF of it to VRING and 11 fF to vss. Every source column had a met1 strap beside the drain's met1 strap at 0.17 um, and the sidewall coupling along the fingers was most of the load. The sources now stay on li1 along the fingers, the NMOS sources drop straight into the substrate tie and the PMOS sources reach VRING over a short met1 stub at the top. Each ring node fell to 26 fF, and band 15 at tt rose from 932 to 966 MHz.
- Magic's full rules include the 15 um distance from every PMOS to an n-tap contact (LU.3). With 16 um source fingers and 12 um switch fingers one n-tap row at the top can't cover the legs, so the floorplan has n-tap rows under VRING and in the leg gap as well. This was planned in, not found by a failing run.

LVS matched at the first extraction.

## Open points

The loop benches in `signoff/pll.toml` still simulate the schematic of ring_osc, now without its wire loads, because that configuration has no layout key for the cell yet. Before it gets one, `benches/ring.py` and `benches/pathnoise.py` need changing: they probe the first base leg's inner node and source device (`xring.xbase1.mid`, `@m.xring.xbase1.xmsrc...`) and instantiate `ring_osc_leg` on its own, and the flat extracted netlist has neither the leg subcircuit nor those device names. Its devices are renumbered, and of the 19 leg mid nets only one (`xleg0a_mid`, the band 0 leg) keeps its schematic name, because netgen can't tell the other legs of a group apart. The triode margin will need the source device's V_DSAT found another way, for example from a copy of the leg device in the testbench at the measured voltages.

Magic's extraction gives four warnings, placed on the four devices of the two dummy legs, whose terminals are all on vdd. LVS drops those devices as intended.
