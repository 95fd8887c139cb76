# ring_osc: the drawn core

The ring core is the one block of the PLL that we draw. `layout/ring_osc.py` draws it with klayout.db from plain kit layers (pfet_01v8, pfet_01v8_lvt and nfet_01v8 as diffusion, poly and implant, no PCells) and writes `build/gds/ring_osc.gds` (`make gds`). `make layout-image` redraws the picture below from that GDS. The cell is 37.5 um wide and 61.6 um tall, and `signoff run signoff/ring_osc.toml` checks it with the kit's KLayout deck and Magic's full rules, matches it against `spice/ring_osc.spice` and extracts the netlist that the ringcore bench simulates.

![ring_osc layout](../img/ring_osc_layout.png)

## Placement

The block is built around VRING. The ring sits under it and the source legs over it, so the core node is one met1 bus, 0.8 um tall, that runs the width of the block with the ring's PMOS sources coming up into it and the leg switches coming down. From the bottom up:

| Row | Contents |
|---|---|
| vss rail | met1 over the one substrate tie (p-tap) of the block |
| vcas line | met1 under the four band inverters, which takes their NMOS sources to the vcas pin |
| ring NMOS | the five stages' NMOS as one diffusion of 60 fingers of 4 um, sources shared between neighbours, and the start-hold finger (4/0.15) at its left end |
| ring gap | each stage's poly bar and li1 gate strap, and three met2 tracks: A and B take alternate stage outputs to the next stage's gate pad, C brings tap back to stage 1 |
| ring PMOS | the five stages' PMOS, 60 fingers of 8 um, over the same pitch as the NMOS so every drain strap runs straight down |
| VRING | the met1 bus, with an n-tap row under it |
| switches | one 48/0.15 switch per leg as two fingers of 24 um, VRING on the middle column and mid on the two outer ones |
| leg gap | the li1 jumper that joins each switch's mid columns, the switch gate contacts, five met2 tracks (sel0 to sel3 and vcas) and a second n-tap row |
| sources | one 16/0.8 low-Vt finger per leg, vdd on its left column, mid on its right, under one lvtn rectangle |
| top | the vgp strap (li1 under a met2 line), the top n-tap row and the vdd rail |

The four band inverters and the enable inverter sit left of the ring, with their NMOS at the height of the ring's NMOS and their PMOS in the ring's well. The band inverters pull their outputs down to vcas, so a selected switch has its gate at the cascode bias, and the enable inverter's NMOS source stays on the substrate tie. The sel lines and the vcas line run up the left edge on met2 to their tracks, and a met1 strap on the left edge carries vdd down to the two lower n-tap rows.

The legs are 21 identical islands at a pitch of 1.6 um, one leg each and all in the same orientation. The 19 legs are placed in common centroid about the middle island, and the two end islands are dummies with gate, source and drain of both devices on vdd under one met1 plate, so LVS drops them. Counting from the middle island outwards, at equal distance on both sides:

| Distance | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Leg | b0 | b3 | base | b2 | b3 | b1 | b3 | base | b2 | b3 | dummy |

Each switch folds into two fingers of 24 um so that the leg keeps its 1.6 um pitch and the block keeps its width, and the cell grows by 12 um in height instead. The two gates sit at the minimum contact spacing either side of the VRING column, which keeps the switch drain on VRING to 0.29 um by 24 um, half the junction area that the schematic assumes for it. The lvtn rectangle covers the whole source row, dummies included, and stays 3.5 um clear of the standard-Vt switches. The farthest point of a switch finger is 12.3 um from an n-tap row, inside the 15 um of LU.3.

The gate line vgp only runs along the top of the source row, with the legs between it and the ring, so no ring node passes near it.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd | met1 | top rail |
| vss | met1 | bottom rail |
| vgp | met2 | line along the top of the source row |
| vcas | met2 | line on the left edge, from under the band inverters up to its track in the leg gap |
| tap | met2 | track C in the ring gap, stage 5's output |
| en, b3, b2, b1, b0 | met1 | gate pads of the enable and band inverters, left of the ring |

## Results

From `signoff run signoff/ring_osc.toml` at fea43c1, which ended SIGNOFF PASS with the planted via slip caught by LVS. The ringcore bench holds vgp at the voltage that a diode-connected copy of one low-Vt source device takes at 80 uA, about band 10's unit current at 750 MHz, and holds vcas where a copy of the VI's cascode bias (`vi_cascode` in `spice/vi.spice`) puts it for that vgp. It then counts the tap in band 0 and band 15 on the extracted core.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 59 devices and 10 ports match, after parallel fingers are merged and the dummies dropped |
| area | 2308.5 um2 |
| wiring capacitance | 791 fF in all, 26 to 29 fF on each ring node, 206 fF on VRING, 43 fF on vgp, 23 fF on vcas |

| Corner | vgp (V) | vcas (V) | band 0 (MHz) | band 15 (MHz) | core_span (at least 1.875) |
|---|---|---|---|---|---|
| tt | 0.974 | 0.407 | 247.4 | 942.3 | 3.809 |
| ss | 0.915 | 0.393 | 264.4 | 945.4 | 3.576 |
| ff | 1.068 | 0.462 | 242.7 | 957.8 | 3.946 |
| ss_cold | 0.737 | 0.181 | 208.7 | 830.4 | 3.979 |
| ff_hot_low | 1.063 | 0.532 | 320.0 | 1077.1 | 3.366 |

The last two rows are the crossings (`signoff sim crossings/ring_osc.toml ringcore`, both at 1.71 V) at the same commit. Each corner of the bench takes about 4.6 CPU-seconds.

Of VRING's 206 fF of wiring, 133 fF couples to the legs' mid nets, because each switch has its two mid straps beside its VRING strap over the whole 24 um finger. The wiring on the ring nodes did not move from the earlier drawing.

## VRING capacitance

The core node must stay at or below 2 pF. We measured it in a scratch deck on the extracted netlist with VRING brought out as a port and held by a source with an AC part, band 15 selected, en high, vgp and vcas at the ringcore bench's values and VRING at its mean in the band 15 run. The operating point is then the ring's metastable point (every ring node near 0.5 V), so the figure includes the ring nodes that follow VRING and is on the high side of the running average.

| Corner | VRING (V) | Extracted (pF) | Schematic (pF) |
|---|---|---|---|
| tt | 1.113 | 0.75 | 0.92 |
| ss | 1.079 | 1.20 | 1.38 |
| ff | 1.120 | 0.69 | 0.82 |

The extracted core stays below the schematic because the drawn switch drains are half the area that the schematic's ad and pd give them. Band 0 at tt gave 0.74 pF, so the off legs' switches add little beyond their drain junctions.

## Failures and fixes

- The KLayout deck first flagged every contact as off the 5 nm grid, because the contacts were spread evenly over each column with a pitch that was not on the grid. The script now rounds the pitch down to the grid and the first contact up to it.
- licon.5 (a contact over both poly and diffusion) came up on the inverters' output columns. The inverter's gate had been drawn from the diffusion's edge while its contacts were centred on the column, so the output contacts landed on the gate. Gate and diffusion now take the column centre as the reference, as the ring and the legs do.
- li.5 and m2.5 (end enclosure) were hit at the ends of each stage's gate strap and of the vgp met2 line, where the strap stopped flush with the last contact or via. Both now run 0.08 um past it.
- The first extraction gave each ring node 38 fF of wiring, 18 fF of it to VRING and 11 fF to vss. Every source column had a met1 strap beside the drain's met1 strap at 0.17 um, and the sidewall coupling along the fingers was most of the load. The sources now stay on li1 along the fingers, the NMOS sources drop straight into the substrate tie and the PMOS sources reach VRING over a short met1 stub at the top. Each ring node fell to 26 fF, and band 15 at tt rose from 932 to 966 MHz.
- Magic's full rules include the 15 um distance from every PMOS to an n-tap contact (LU.3). With 16 um source fingers one n-tap row at the top can't cover the legs, so the floorplan has n-tap rows under VRING and in the leg gap as well. This was planned in, not found by a failing run.
- The first drawing with the vcas pin failed via.5a and m2.5 (and Magic's met2.5 and via.5a) at the via that joins the vcas met1 line to its met2 line, where both metals were 0.26 um wide round a 0.15 um via. Both now have a 0.32 um pad there.

LVS matched at the first extraction of both drawings.

Magic's extraction gives six warnings, as many as the devices of the two dummy legs (a source and two switch fingers each), whose terminals are all on vdd. The drawing before the switches were folded gave four, placed on its four dummy devices. LVS drops the dummies as intended.
