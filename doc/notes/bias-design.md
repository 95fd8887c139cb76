# Bias block

The bias block (spice/bias.spice) gives the VI and the charge pump their unit currents and buffers vmid for the preset. Both currents come from one reference on res_high_po, so I_CP/I_VI holds at 0.5 over corners and the resistor spread cancels against the VI and loop-filter resistors, as intended in the architecture, section Proportional tuning. The reference falls with temperature by design, so that I_unit at vmid cancels the ring's own speed-up when hot (see ring-temperature.md).

## Ports

| Port | Dir | Use |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | in | High runs the block. Low turns every current off and pulls vmid and the gate lines to vss. |
| fast | in | High during the first microsecond after en, to bypass the vi line filter |
| i_vi | out (sink) | I_VI, 23 uA at tt and 27 C, from the VI's PMOS diode |
| i_cp | out (sink) | I_CP, half of I_VI, from the pump's PMOS diode |
| vmid | out | 0.486 vdd, buffered |

## How it works

**Reference.** A plain beta multiplier (Mn_1 against four units Mn_2 over Rs) gives a current that rises with temperature. We add a current that falls with temperature: a quarter copy of the PTAT current biases a wide device Mc_1 deep in weak inversion, and Mc_x repeats its Vgs across Rc, so Rc carries about Vgs/Rc (4.7 uA at tt and 27 C). The sum branch takes eight quarter copies of the CTAT current (bias_quarter) and gives back four eighths of the PTAT current through nfet copies of Mn_1 (bias_eighth), into the diode sd. The result falls with temperature by the amount I_unit needs once the VI's own drift is added (ring-temperature.md, retune-vi-bias.md). The figures below were taken with two eighths, before the retune. The two counts are the knob: one more eighth steepens I_unit's fall by about 1.3% and one more quarter raises its level by about 10%. Note that the pfet threshold in this kit is near 1 V, so every PMOS diode sits about 1.1 V below vdd. This is why the CTAT branch is open loop and its mirror uses L = 1. The closed Vgs/R loops we tried first ran out of headroom or oscillated (see bias-failures.md).

**Unit sinks.** Every NMOS unit (about 5.7 uA at tt and 27 C) is the nested cell bias_unit, an nfet of W/L = 20/1 over a 15 kohm source resistor. I_CP is two units on sd. I_VI is four units on vf, the filtered copy of sd. The units stay in saturation down to about 0.25 V at the port, and the current falls 3% from vdd - 0.8 V to 0.3 V.

**vi line filter.** Rf (six segments, 1.29 Mohm) and Cf (9 pF MIM) filter sd into vf, with the corner at 12.5 kHz at tt and 16.5 kHz with passives low. Cf can sit over the resistors. While fast is high, Cf is charged from bx, a copy of the sum branch at twice its current (sixteen quarters less eight eighths) into four more units, so bx holds the same Vgs as sd. The boost is turned on and off at its PMOS gates, so no switch sits in its current path. When fast falls, vf is left within 0.4% of its final value, and the rest settles through Rf with a time constant of about 12 us. Without fast, vf charges through Rf alone and I_VI needs about 60 us. The sink units themselves sit after the filter, and their own noise is the subject of bias-noise.md.

**vmid.** A string of 41 equal res_high_po units (20 below the tap) makes vref = 0.4878 vdd. A five-transistor amplifier drives og, the gate of a replica follower (one unit) and of the output follower (four replicas, four units), and closes its loop around the replica only. The ratio is set 0.4% high to cancel the amplifier's systematic offset (about 4 mV), which comes from og sitting 0.9 V above the diode side. Because the loop does not include vmid, any load on vmid is stable, but the output is open loop with about 1.3 kohm of output resistance. For example, a steady 18 uA drawn from vmid lowers it by 23 mV at tt. In the preset the charging current has died away well before 1 us, so vmid has returned to within a millivolt by then.

**Enable.** en low clamps both PMOS gate lines to vdd, pulls the NMOS gate lines, og and vmid to vss, opens the divider at its foot and disables the start-up. The start-up pulls pg low through Ms_kick until nd rises.

## Supply current at tt

The block draws 64.7 uA at tt and 27 C (bias bench), against 57 uA with the earlier flat mix. The CTAT branch now runs at 4.7 uA and the sum branch at about 11.3 uA, and every unit on sd (pump, vmid amplifier, replica and output follower) follows the sum branch, so the total falls from 72.8 uA at -40 C to 55.5 uA at 125 C. While fast is high the boost adds about 23 uA, and the peak current while vmid charges the 20.5 pF preset load is about 0.2 mA at tt.

## Results

Figures are from the schematic, from the bias bench (benches/bias.py) with the PMOS diodes of vi and cp as loads and the preset switches into lf closed together with en, run as `signoff sim signoff/pll.toml bias --corner CORNER`, and for the crossings with `--at temp=T` (and `--at vdd=1.71`). "Settle" is the time from en until I_VI stays within 1% of its final value. The vmid error is against 0.486 vdd, and the vc1 error is vc1 at 1 us minus the final vmid.

| Corner | vdd (V) | T (C) | I_VI (uA) | I_CP (uA) | Settle (ns) | vmid error (mV) | vc1 at 1 us (mV) | Filter (kHz) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | -40 | 27.02 | 13.58 | 607 | -2.0 | -0.00 | 12.8 | 72.8 |
| tt | 1.80 | 27 | 22.59 | 11.36 | 654 | -0.7 | -0.01 | 12.5 | 64.7 |
| tt | 1.80 | 125 | 17.46 | 8.81 | 761 | +0.5 | -0.14 | 11.7 | 55.5 |
| ss | 1.71 | 125 | 16.17 | 8.17 | 899 | -0.1 | -2.46 | 9.5 | 50.3 |
| ff | 1.89 | -40 | 30.25 | 15.20 | 476 | -1.1 | -0.00 | 16.3 | 82.8 |
| ss | 1.71 | -40 | 22.70 | 11.43 | 812 | -3.9 | -4.29 | 10.5 | 61.2 |
| ff | 1.71 | 125 | 18.87 | 9.57 | 638 | +0.1 | -0.01 | 14.9 | 61.3 |

The crossings with passives high and low and the sf and fs corners were run with the earlier flat mix only, and are not repeated here. I_VI falls by 35% from -40 to 125 C at tt, by design (ring-temperature.md). With en low the block draws 0.1 nA at tt.

At ss and -40 C, vc1 is 4.3 mV short at 1 us, although vmid itself is within 3.9 mV. The preset switches pass vmid (0.83 V) there with the nfet barely on and the pfet off, so most of the lag is in the switch. The same sizes are used in spice/cp.spice.

The project's preset bench (`signoff sim signoff/pll.toml preset --corner CORNER`, schematic of bias, cp and lf) gave vctrl within 0.003 mV of vmid at the first count at tt, ss and ff, with vctrl ready after 0.56, 0.78 and 0.42 us.

## Running the bench

The bench is the bias bench of signoff/pll.toml (`signoff sim signoff/pll.toml bias --corner tt`), with the cells bias and lf. It takes a few seconds a corner, and its settle_ns is held by the project's row bias_settled at every corner.
