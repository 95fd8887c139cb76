# vreg

vreg holds the ring's core node VRING at a reference in the voltage-fed fallback mode. The reference is V_c(band) + k·(vctrl − V_k), and the block drives the gate line vgp through a switch while every source leg of the ring is on. This note describes the design as committed on fe11d16, its figures from the regulation bench, and the attempts behind it. Bench figures are from the schematic of bias, vi, buffer and vreg with the extracted ring. Scratch figures (marked as such) come from decks under the working area of this block, with the same models and the extracted ring.

## Ports

| Port | Use |
|---|---|
| en | vmode, high in the fallback mode |
| fast | the bias's fast; shorts the reference filter and speeds up its buffer |
| b3 b2 b1 b0 | band_reg, picks V_c |
| i_ref | the bias's i_reg sink, into a PMOS diode of vi's XMref size |
| vctrl | the loop filter, seen only at a gate |
| vring | the ring's core node, sensed and decoupled |
| vgp | the gate line, driven through the output switch |

## Design

**Band reference.** At a fixed current, a pfet_01v8 diode of the ring's own type with its body on vdd follows the VRING that the ring needs for a given frequency to within a few mV at all five corners. The bias's unit current is not fixed, though (21.5, 15.1, 28.1, 24.6 and 16.2 µA at tt, ss, ff, ss_cold and ff_hot_low). We feed the diode node with three units, send one of them down the band ladder to a sink, and take the taps below the node, so the ladder drop rises with the unit current as the diode's voltage does. The three feed devices copy their own low-Vt master of W/L = 400/4 rather than the shared 48/1 unit. At ss, −40 °C the diode node sits within 0.22 V of vdd, and the short copies lost 12% of their current there. The ladder is 6.8 kΩ to the top tap and then 15 segments of about 0.93 kΩ, 20 mV a band at tt. The span is wide on purpose. It covers the range rule at every corner with 28 mV or more to spare, although the middle of the table still sits up to 81 mV below the middle of the need (ss_cold). A binary tree of transmission gates picks the tap, a unity-gain buffer drives the filter (3.2 MΩ and 3.2 pF, about 15 kHz), and fast shorts the filter resistor through a wide transmission gate. While fast is high the buffer's tail runs at three units instead of one.

**k path.** A native NMOS pair (nfet_03v3_nvt, W/L = 6/0.9) compares vctrl with V_k, with a resistor between its sources and a one-unit tail on each side, and sums its current into the fold nodes of the OTA. V_k comes from an NMOS diode near its zero-temperature point, less a ladder drop that cancels the unit current's spread, and it does not follow vdd.

**OTA and loop.** The main pair (W/L = 48/0.35, five tail units, weak inversion) compares VRING with the filtered reference in a folded cascode with four-unit fold sources a side and quarter-unit cascode biases. The output drives vgp, whose legs' gates make it the dominant pole. The second pole is the ring's conductance against 20 pF of MIM on VRING.

**Off state.** With en low every copy of the unit is off, the output switch is open, and vo is parked on i_ref, so both halves of the switch sit at least 0.3 V beyond their thresholds. The decoupling's bottom plate floats behind its switch.

## Regulation bench

`benches/vreg.py` holds bias, vi in vmode, the extracted ring stopped with every leg on, and vreg. The running ring's current is a pwl load on VRING taken from held-VRING runs of the same ring at the same corner, 20 mV either side of band 10 at vmid and of the VRING that gives 400 MHz. A second pair is run when the first pair places 400 MHz more than 10% outside itself. The loop is broken at vgp with Tian's voltage and current injections. The k and current figures come from operating points at vctrl = 0.45 V, halfway and vdd − 0.5 V at bands 0 and 15, with the same load. One op with a first-guess load seeds every deck and places the first ring runs. The settling run steps band_reg from 6 to 10 and back with fast high and reads vcf 160 ns after each step against its operating point. The noise is the closed loop's output noise at VRING at band 10 and vmid.

Every operating point of this circuit takes gmin stepping, even from nodesets of a neighbouring point or from the previous point of a DC sweep. The bias alone shows the same in a DC sweep. The bench therefore keeps its points few and seeds each deck from one op.

The table gives the bench's figures on fe11d16 (`signoff sim signoff/pll.toml vreg`, and `crossings/pll.toml` for the two crossings). The margin is the lower of the two points, and CPU is the bench's own count on a host shared with other runs.

| Corner | Unity, band 10 (MHz) | Unity, 400 MHz point (MHz) | Margin (°) | Current (mA) | Current, fast high (mA) | Settle (mV) | Noise 1 MHz / 100 kHz (nV/√Hz) | k min to max | k ratio | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.62 | 27.04 | 63.2 | 0.377 | 0.416 | 0.117 | 18.95 / 66.2 | 0.084 to 0.111 | 1.325 | 63.0 |
| ss | 17.78 | 17.32 | 66.0 | 0.268 | 0.296 | 0.176 | 23.07 / 64.3 | 0.100 to 0.146 | 1.471 | 51.9 |
| ff | 41.62 | 39.64 | 61.2 | 0.491 | 0.543 | 0.067 | 17.79 / 74.9 | 0.078 to 0.094 | 1.216 | 76.6 |
| ss_cold | 27.68 | 28.22 | 59.1 | 0.409 | 0.455 | 0.234 | 17.36 / 58.9 | 0.071 to 0.100 | 1.408 | 76.1 |
| ff_hot_low | 20.19 | 16.00 | 69.6 | 0.298 | 0.327 | 0.305 | 23.42 / 78.4 | 0.111 to 0.161 | 1.452 | 53.6 |

With en low, vgp swept from 0.4 to 1.2 V and VRING held at 0.6·vdd, vreg's current into vgp is at most 43 pA (ss and ff_hot_low) and about 1 pA at the cold corners and tt. In a scratch AC run at 10 MHz of bias and vreg with en low, vreg adds 197 to 199 fF to VRING at the five corners (168 fF in the first cut, before the main pair grew to W = 48), under the 0.3 pF allowance, and draws only its input diode's unit.

The rows met at every corner are the margin, the current, the settling and the k ratio. The unity frequency misses at ss and ff_hot_low and the noise everywhere (see below). The bench's CPU is 52 to 77 s a corner against an aim of 60, on a host shared with other runs, and the user and system time of `signoff sim` was 65, 54, 79, 79 and 57 s at tt, ss, ff, ss_cold and ff_hot_low. The operating points, each with gmin stepping, take about a third of it. At tt, ss and ff the bench adds about 3.3 CPU-minutes to `make test`, and its fault about 19 s at each corner it runs, as the faulty bench stops after its first ring runs.

The fault vreg_inputs_swapped (`tests/faults/vreg_inputs_swapped.patch`) swaps the main pair's VRING and reference gates. Applied to a copy of fe11d16 and run at tt, the loop latches with VRING at 0.14 V, the bench stops at its first ring run, and vreg_loop_unity and every other vreg row are reported as not measured, which fails them.

## Band placement

The range rule (band 0 at vmid at most 377 MHz, band 15 at vmid at least 795 MHz) was checked in scratch decks on fe11d16, by operating points of the regulated VRING with the ring as a pwl load, against the VRING that the extracted ring needs for 377 and 795 MHz in held-VRING runs.

| Corner | band 0 at vmid (V) | needed for 377 MHz (V) | band 15 at vmid (V) | needed for 795 MHz (V) |
|---|---|---|---|---|
| tt | 0.870 | at most 0.989 | 1.164 | at least 1.086 |
| ss | 0.825 | at most 0.920 | 1.070 | at least 1.042 |
| ff | 0.886 | at most 1.021 | 1.208 | at least 1.098 |
| ss_cold | 0.926 | at most 1.150 | 1.294 | at least 1.232 |
| ff_hot_low | 0.745 | at most 0.777 | 0.946 | at least 0.891 |

The tightest ends are band 15 at ss (28 mV over) and band 0 at ff_hot_low (32 mV under). At 6/V near 750 MHz, 28 mV is about 18% in frequency. The vmode bench's own band table will be the figure of record.

## Attempts

**Band placement.** The first cut (992c988) missed at ss (band 15 23 mV short), ss_cold (52 mV short) and ff_hot_low (band 0 45 mV high).

1. Diode feed from its own master of W/L = 192/2: ss −22, ss_cold −28, ff_hot_low +38 mV. The copies still lost 7.5% at ss_cold.
2. Master and copies of W/L = 400/4: ss −23, ss_cold −14, ff_hot_low +31 mV, copies within 5%.
3. Ladder segments from 12 to 20 mV a band at tt, top resistor shortened to hold the mid tap: met at all five corners (table above).

**Loop unity at ss.** Scratch .ac with the ring as a fixed conductance, band 10 at vmid.

1. Main pair W from 16 to 48: 12.2 to 13.4 MHz (tt 20.5 to 23.1).
2. Five tail units instead of three, fold sources four a side: 17.7 MHz, 0.483 mA at ff. The diode's master was fed from a half-unit device here, and its narrow-width shift lowered the diode node by 30 mV. The master went back to a full unit, paid for by quarter-unit cascode biases: 18.8 MHz, 0.489 mA at ff.
3. k pair widened to W = 6 to bring k back to about 0.1: 18.0 MHz in scratch, and in the bench 17.32 MHz at ss and 16.00 MHz at ff_hot_low, both at the 400 MHz point (fe11d16). At ff_hot_low the 400 MHz point sits near the ring's threshold, where its conductance changes fast, and the same circuit read 17.91 MHz with a held-run pair placed 7 mV lower.

The unity frequency is about gm1·gm_legs/(2π·C_gp·g_ring). The ring fixes the second factor and the gate line's capacitance, and the main pair is in weak inversion, so gm1 follows its current. The current is capped at ff, where the unit is 28 µA and vreg draws 0.49 mA, while at ss and ff_hot_low the unit is 15 to 16 µA. A bias for the OTA that rises with temperature would give the hot corners more and the cold ones less. It has not been tried.

**Settling.** With the 20 mV bands a four-band step is 60 to 100 mV.

1. The first cut's 10 pF filter capacitor and W = 8 buffer at one unit: 18.1 mV at tt (bench, 9ed27b1).
2. Filter capacitor of 3.2 pF and a W = 16 buffer: 0.8 and 1.2 mV at tt, 3.3 and 3.7 mV at ss (scratch, rising and falling step).
3. Two more tail units while fast is high (9e55471): 0.075 mV at tt and 0.29 mV at ss in the bench, but 5.07 mV at ss_cold on the falling step. There the filter switch's PMOS (W = 4) had too little overdrive with its body on vdd, and vcf trailed the buffer by 45 mV after 30 ns. At W = 16 (037ff8a) the falling step is 0.20 mV short in scratch and 0.234 mV in the bench.

The extra tail units cost 0.03 to 0.05 mA while fast is high (table above). fast is high only through the bias wait, the band search and the compare step.

**k ratio.** The k pair's tails carry one unit a side, and the differential current that the pair can steer is that unit. To stay linear over 0.45 V of vctrl at k = 0.12 against the five-unit main pair, each tail would need about 2.8 units at ff_hot_low, where the unit is smallest.

1. Native pair widened from W = 2 to 6 (9e55471), to bring k back to about 0.1 next to the wider main pair: 1.583 at ff_hot_low in the bench, whose points then used a first-guess ring load (none below 0.8 V) in place of the ring's measured one. Taken with the ring's measured load, the same circuit gives 1.452 there (fe11d16), and the row is met at every corner.
2. Tails of one and a half units and twice the degeneration, paid for by a half-unit k reference and quarter-unit cascode branches (cc75823): k ratio 1.19 to 1.38 at the five corners. But the cascode branches' lower gm put the fold nodes' pole near the crossover, and the unity frequency fell to 16.2 MHz at ss and 10.7 MHz at ss_cold. The change was taken back (fe11d16).
3. A half-unit feed of the shared PMOS master from two stacked unit devices, to pay for the cascode branches instead: the stack gave well under half a unit, the fold sources fell short of the pairs, and the unity frequency at ss fell to 13.5 MHz (scratch). Not kept.

Summing k into the reference path, where it would not scale with the main pair's gm, is the next attempt.

**Noise.** At 1 MHz the noise at VRING is 17 to 24 nV/√Hz against about 4 (9.1 to 16.5 in the first cut). Below the loop's unity frequency VRING carries the OTA's input-referred noise. A .noise breakdown at tt at 1 MHz (scratch, on the bench's band-10 deck of fe11d16) puts 80% of the power in the main pair's flicker noise, about 11 nV/√Hz from each device of W/L = 48/0.35. The filter resistor gives 3.6 nV/√Hz (4%), more than before because its capacitor went from 10 to 3.2 pF for the settling, and the fold sources and the NMOS mirror 7%. Lengthening the main pair to L = 0.7 and 1 µm lowers the total only to 17.1 and 16.7 nV/√Hz (scratch), while its gate adds to VRING's capacitance with en low, so it was not kept. A PMOS input pair, with its lower flicker noise, would need the fold turned over. The 100 kHz figure (58 to 78 nV/√Hz) is the same flicker noise.

## Failures met on the way

- The enable switch of the first unit copy was an NMOS in its drain. At ss, −40 °C its source sat at 0.83 V, and body effect left it too little overdrive to pass the unit, so every bias line ran at half current. It is now a PMOS.
- Half units made as half-width devices ratioed by up to 12% wrong (narrow-width threshold shift). Every ratioed copy repeats the same unit device, and only bias voltages use narrower devices. A half-unit feed of the diode's master failed the same way in the attempts above.
- Low-Vt PMOS copies of W/L = 16/1 went into triode with 0.27 V across them at ss, −40 °C. The bias copies are 48/1, and the diode feed 400/4.
- The falling band step at ss, −40 °C, through the filter switch (above).
