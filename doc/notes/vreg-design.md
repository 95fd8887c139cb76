# vreg, first cut

vreg holds the ring's core node VRING at a reference in the voltage-fed fallback mode. The reference is V_c(band) + k·(vctrl − V_k), and the block drives the gate line vgp through a switch while every source leg of the ring is on. This note records the design as first committed (992c988) and the scratch runs behind it. Every figure below is from the schematic of bias, vi and vreg with the extracted ring, run in scratch decks under /work/runs/h-vreg/s, unless it says otherwise. The regulation bench, the fault and the top-level wiring are not built yet (see the end).

## Ports

| Port | Use |
|---|---|
| en | vmode, high in the fallback mode |
| fast | the bias's fast, shorts the reference filter |
| b3 b2 b1 b0 | band_reg, picks V_c |
| i_ref | the bias's i_reg sink, into a PMOS diode of vi's XMref size |
| vctrl | the loop filter, seen only at a gate |
| vring | the ring's core node, sensed and decoupled |
| vgp | the gate line, driven through the output switch |

## Design

**Band reference.** The ring's VRING at a fixed frequency follows a PMOS of the ring's own type, body on vdd, at the ring's current density. With VRING held by a source on the extracted ring, VRING at 750 MHz is 1.075, 1.027, 1.091, 1.222 and 0.878 V at tt, ss, ff, ss_cold and ff_hot_low, and a pfet_01v8 diode of W/L = 2/0.15 at a fixed 40 µA (source on the node, gate and drain on vss, body on vdd) gives 1.079, 1.027, 1.088, 1.228 and 0.873 V. The bias's unit current is not fixed, though: it is 21.5, 15.1, 28.1, 24.6 and 16.2 µA at the five corners. Fed from it, the diode's voltage spreads about twice as far as the ring's need. We feed the diode node with three units, send one of them down the band ladder to a sink, and take the taps below the node. The ladder drop rises with the unit current as the diode's voltage does, so the two cancel to first order at mid band (W = 0.7 µm, about 13 kΩ to mid band, within 16 mV of the need at every corner in an ideal-mirror search). A binary tree of transmission gates picks the tap, a unity-gain buffer drives the filter (3.2 MΩ, 10 pF, about 5 kHz), and fast shorts the filter resistor so the capacitor is charged by the buffer.

**k path.** A native NMOS pair (nfet_03v3_nvt, L = 0.9 µm) compares vctrl with V_k, with a resistor between its sources and a tail unit on each side, and sums its current into the fold nodes of the OTA. The native devices conduct with vctrl at 0.45 V at every corner. V_k comes from an NMOS diode near its zero-temperature point, less a ladder drop that cancels the unit current's spread. It lies between 0.84 and 0.87 V at the five corners in the search, and does not follow vdd.

**OTA and loop.** The main pair (W/L = 16/0.35, three tail units) compares VRING with the filtered reference in a folded cascode with low-Vt PMOS fold sources and a low-voltage NMOS cascode mirror. The output drives vgp, whose legs' gates make it the dominant pole. The second pole is the ring's conductance against 20 pF of MIM on VRING, whose bottom-plate switch puts a zero near it.

**Off state.** With en low every copy of the unit is off, the output switch is open, and vo is parked on i_ref, so both halves of the switch sit at least 0.3 V beyond their thresholds. The decoupling's bottom plate floats behind its switch.

## Figures of the first cut

The loop figures come from an .ac broken at vgp by Tian's two injections, with the ring core stopped and replaced by a secant conductance read off the held-VRING runs near the regulated VRING (not yet from two runs at the regulated point, as the bench is to do).

| Corner | Point | VRING (V) | DC gain (dB) | Unity (MHz) | Margin (°) |
|---|---|---|---|---|---|
| tt | band 10 at vmid | 1.06 | 44.2 | 18.6 | 72.5 |
| ss | band 10 at vmid | 1.02 | 40.4 | 11.1 | 74.5 |
| ff | band 10 at vmid | 1.10 | 46.5 | 27.0 | 71.2 |
| ss | band 4 at vmid (about 400 MHz) | 0.93 | 40.6 | 11.7 | 72.8 |

Regulated VRING from operating points (ring as a fixed conductance), frequency from the held-VRING runs, k = ΔVRING/Δvctrl between the end of vctrl and vmid, and vreg's supply current including its input diode:

| Corner | band 0 at vmid (MHz) | band 15 at vmid (MHz) | k, band 0 and 15 | current (mA) |
|---|---|---|---|---|
| tt | 243 | 851 | 0.127, 0.114 | 0.325 |
| ss | 324 | 708 | 0.160, 0.141 | 0.232 |
| ff | 242 | 1103 | 0.111, 0.102 | 0.423 |
| ss_cold | under 377 | 512 | 0.107, 0.095 | 0.347 |
| ff_hot_low | 530 | 909 | 0.136, 0.154 | 0.260 |

With en low and vgp swept from 0.4 to 1.2 V, vreg's current into vgp is at most 0.043 nA (ss and ff_hot_low), against 3.9 to 5.8 µA in the earlier build's output gate. VRING sees 0.168 pF from vreg with en low (AC at 10 MHz, all five corners), under the 0.3 pF allowance.

## What fails

- The band table misses the range rule at ss (band 15 at vmid 708 MHz), ss_cold (512 MHz) and ff_hot_low (band 0 at vmid 530 MHz). The ladder's drop is a unit current through res_high_po, which moves by about ±22% over the corners, so the cancellation that holds at mid band overshoots at the ends of the ladder. A ladder current set by a resistor of the same type across a fixed voltage would remove the spread and is the next attempt.
- The loop's unity frequency is 11.1 to 11.7 MHz at ss against 20 MHz, with 72° of margin to spare. More main-pair current or less capacitance on vgp trades margin for bandwidth.
- Noise, the reference's settling with fast high, and the k ratio from ring runs have not been measured.

## Failures met on the way

- The enable switch of the first unit copy was an NMOS in its drain. At ss, −40 °C its source sat at 0.83 V, and body effect left it too little overdrive to pass the unit, so every bias line ran at half current. It is now a PMOS.
- Half units made as half-width devices ratioed by up to 12% wrong (narrow-width threshold shift), which moved the ladder's sink off its unit. Every ratioed copy now repeats the same unit device, and only bias voltages use half-width devices.
- Low-Vt PMOS copies of W/L = 16/1 went into triode with 0.27 V across them at ss, −40 °C. The units are now 48/1.
