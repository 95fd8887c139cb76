# Charge pump first cut

The pump steers an UP current and a DN current between vctrl and a dump node, so the sources stay on while the loop runs and only the steering pairs switch. up high (with upb low) sends the UP current into vctrl and raises the frequency. dn high (with dnb low) pulls the DN current out of vctrl. When neither is asserted, both currents flow through the dump node, which a follower holds at vctrl.

## Current setting

The bias block sinks 10 µA from i_cp. That current flows through five PMOS units (W = 4, L = 2, 2 µA each) in a diode, and every UP source is built from the same unit. The fixed leg has four units and the code legs have 1, 2, 4 and 8, so I_cp = 8 + 2·icp µA. Each leg has a series PMOS switch driven by NAND(bit, en), so en low opens every leg. The DN sink has a series NMOS switch on en, which leaves no pump current into vctrl while en is low.

Note that the i_cp port sits at vdd − 1.17 V at tt (0.63 V), because the pfet threshold is close to 1 V at L = 2. The bias sink still sees at least 0.63 V at every corner (0.66 V at ss and 0.64 V at ff).

## UP/DN matching

A replica of the UP DAC, with its switches held on, feeds a replica of the DN path into the node rep. An amplifier compares rep with vctrl and sets the gate vbn of both DN sinks, so DN equals UP at the present vctrl. The amplifier is an NMOS and a PMOS five-transistor stage in parallel (cp_gm), so one of them works over the whole vctrl range. The DN sink and the replica form its second stage, and a 1 pF MIM capacitor from vbn to rep gives Miller compensation. Five more cp_gm stages in unity gain hold the dump node at vctrl, with 2 pF on dump to absorb one-sided pulses.

## Preset

preset high closes transmission gates from vmid to vctrl (W = 1/2) and to vc1 (W = 4/8). The vc1 gate is the large one because it charges C1. The pump must be disabled (en low) while preset is high.

## Results

Every figure below is from the schematic. The dev decks (cp_dc, cp_code, cp_tran, cp_step, cp_leak) use an ideal 10 µA sink on i_cp and an ideal vmid, which is why they are kept out of the project benches.

Pump current against the code at vctrl = vmid (cp_code), with the error against 8 + 2·icp µA:

| Corner | Code 0 (µA) | Code 6 (µA) | Code 7 (µA) | Code 15 (µA) | Error |
|---|---|---|---|---|---|
| tt | 7.95 | 19.84 | 21.82 | 37.64 | −0.7% to −0.9% |
| ss | 7.97 | 19.87 | 21.85 | 37.68 | −0.4% to −0.8% |
| ff | 7.94 | 19.83 | 21.81 | 37.63 | −0.8% to −1.0% |

With en low, code 15 and up asserted, the current into vctrl is 0.24 nA at tt, 0.02 nA at ff and 13 nA at ss. The ss figure is subthreshold leakage through the open leg switches at 125 °C. It only flows while the pump is disabled, which is when preset holds vctrl anyway. With preset low and the pump idle, the leakage into vctrl and vc1 stays below 0.04 nA at ss (125 °C) for vctrl at either end of the range (cp_leak), far below the 5 nA that would cost 5 ps of static phase error.

Supply current of the pump alone, including the 10 µA reference (cp_leak):

| Corner | Code 0 (µA) | Code 7 (µA) | Code 15 (µA) |
|---|---|---|---|
| tt | 42.8 | 70.6 | 102.2 |
| ss | 48.0 | 75.8 | 107.5 |

DC match of UP against DN with one side held on, swept over vctrl (cp_dc, codes 0, 6, 7 and 15):

| Corner | vctrl range (V) | Worst UP/DN mismatch | UP current change over the range, code 7 |
|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.45 to 1.30 | below 0.05% | −0.9% |
| ss, 1.71 V, 125 °C | 0.45 to 1.21 | below 0.05% | −1.0% |
| ff, 1.89 V, −40 °C | 0.45 to 1.39 | below 0.1% | −0.9% |

PFD and pump together at 50 MHz, code 7, vctrl held at vmid, net charge into vctrl per reference cycle (cp_tran):

| Corner | fb 10 ps early (fC) | Aligned (fC) | fb 10 ps late (fC) | Offset for zero net charge |
|---|---|---|---|---|
| tt | −0.117 | 0.157 | 0.429 | fb 5.7 ps early |
| ss | 0.023 | 0.290 | 0.567 | fb 10.9 ps early |
| ff | −0.180 | 0.092 | 0.368 | fb 3.4 ps early |

The charge is linear through zero with a slope of about 1.25·I_cp, the PFD's own gain near lock, so there is no dead zone. The residual offset of 3 to 11 ps comes from switch charge and the PFD's 4 to 5 ps of UP/DN width offset, and is inside the 15 ps given to pump mismatch. The same runs give 87 to 94 µA for the PFD and pump together, including the 10 µA reference.

The replica loop was checked with vctrl stepped between 0.45 V and 1.30 V in 10 ns at tt (cp_step). rep settles within 5 mV of vctrl in 370 to 410 ns, limited by the 2 µA tails charging the Miller capacitor. The dump follower slews at about 5 mV/ns. Both only matter during acquisition, since a 20 mV step in lock moves the DN current by far less than 1% through the sinks' output resistance.

Preset bench (`signoff sim signoff/pll.toml preset`), bias, pump and filter from 0 V with code 6:

| Corner | vmid (V) | vctrl error in the first count (mV) | vc1 error (mV) | vctrl within 10 mV after en (µs) |
|---|---|---|---|---|
| tt | 0.874 | 0.0002 | 0.0003 | 0.61 |
| ss | 0.831 | 0.0008 | 0.0025 | 0.72 |
| ff | 0.918 | 0.0002 | 0.0002 | 0.53 |

vctrl follows vmid closely all the way up, because the bias brings vmid up more slowly than the transmission gates charge C1. The settling time is set by the bias block.

## Not run yet

The match was checked at tt, ss and ff only, with no mismatch samples and no temperature or supply crossings. The pump has not been run with the bias block's own i_cp in any transient other than the preset bench, and not yet inside the loop.
