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

**Reference.** A plain beta multiplier (Mn_1 against four units Mn_2 over Rs) gives a current that rises with temperature. We add a current that falls with temperature: a quarter copy of the PTAT current biases a wide device Mc_1 deep in weak inversion, and Mc_x repeats its Vgs across Rc, so Rc carries about Vgs/Rc (4.7 uA at tt and 27 C). The sum branch takes eight quarter copies of the CTAT current (bias_quarter) and gives back two eighths of the PTAT current through nfet copies of Mn_1 (bias_eighth), into the diode sd. The result falls by 36% from -40 to 125 C at tt, which is the slope I_unit needs (ring-temperature.md). The two counts are the knob: one more eighth steepens I_unit's fall by about 1.3% and one more quarter raises its level by about 10%. Note that the pfet threshold in this kit is near 1 V, so every PMOS diode sits about 1.1 V below vdd. This is why the CTAT branch is open loop and its mirror uses L = 1. The closed Vgs/R loops we tried first ran out of headroom or oscillated (see bias-failures.md).

**Unit sinks.** Every NMOS unit (about 5.7 uA at tt and 27 C) is the nested cell bias_unit, an nfet of W/L = 20/1 over a 15 kohm source resistor. I_CP is two units on sd. I_VI is four units on vf, the filtered copy of sd. The units stay in saturation down to about 0.25 V at the port, and the current falls 3% from vdd - 0.8 V to 0.3 V.

**vi line filter.** Rf (six segments, 1.29 Mohm) and Cf (9 pF MIM) filter sd into vf, with the corner at 12.5 kHz at tt and 16.5 kHz with passives low. Cf can sit over the resistors. While fast is high, Cf is charged from bx, a copy of the sum branch at twice its current (sixteen quarters less four eighths) into four more units, so bx holds the same Vgs as sd. The boost is turned on and off at its PMOS gates, so no switch sits in its current path. When fast falls, vf is left within 0.4% of its final value, and the rest settles through Rf with a time constant of about 12 us. Without fast, vf charges through Rf alone and I_VI needs about 60 us. The sink units themselves sit after the filter, and their own noise is the subject of bias-noise.md.

**vmid.** A string of 41 equal res_high_po units (20 below the tap) makes vref = 0.4878 vdd. A five-transistor amplifier drives og, the gate of a replica follower (one unit) and of the output follower (four replicas, four units), and closes its loop around the replica only. The ratio is set 0.4% high to cancel the amplifier's systematic offset (about 4 mV), which comes from og sitting 0.9 V above the diode side. Because the loop does not include vmid, any load on vmid is stable, but the output is open loop with about 1.3 kohm of output resistance. For example, a steady 18 uA drawn from vmid lowers it by 23 mV at tt. In the preset the charging current has died away well before 1 us, so vmid has returned to within a millivolt by then.

**Enable.** en low clamps both PMOS gate lines to vdd, pulls the NMOS gate lines, og and vmid to vss, opens the divider at its foot and disables the start-up. The start-up pulls pg low through Ms_kick until nd rises.

## Supply current at tt

| Branch | Current (uA) |
|---|---|
| PTAT core, two branches | 7.4 |
| CTAT stack and branch | 4.1 |
| Sum branch | 10.1 |
| vmid divider | 4.4 |
| vmid amplifier, replica and output follower | 30 |
| Total, simulated | 57 |

While fast is high the boost adds 20 uA, and the peak current while vmid charges the 20.5 pF preset load is about 0.2 mA at tt.

## Results

Figures are from the schematic, from the dev bench benches/bias.py (the bias bench) with the PMOS diodes of vi and cp as loads and the preset switches into lf closed together with en. The decks used the kit's continuous models with the corner's FET, resistor and capacitor parameter files. "Settle" is the time from en until I_VI stays within 1% of its final value. The vmid error is against 0.486 vdd, and the vc1 error is vc1 at 1 us minus the final vmid.

| Corner | vdd (V) | T (C) | I_VI (uA) | I_CP (uA) | Settle (ns) | vmid error (mV) | vc1 at 1 us (mV) | Filter (kHz) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | -40 | 19.86 | 9.99 | 712 | -1.5 | -0.05 | 12.8 | 56.0 |
| tt | 1.80 | 27 | 19.99 | 10.05 | 699 | -0.6 | -0.02 | 12.5 | 57.1 |
| tt | 1.80 | 125 | 19.67 | 9.93 | 719 | +0.4 | -0.01 | 12.6 | 57.6 |
| ss | 1.71 | 125 | 17.70 | 8.94 | 870 | -0.2 | -0.70 | 9.6 | 51.4 |
| ff | 1.89 | -40 | 23.04 | 11.59 | 551 | -0.8 | 0.00 | 16.3 | 65.3 |
| ss | 1.71 | -40 | 16.32 | 8.24 | 906 | -2.8 | -7.8 | 10.4 | 46.5 |
| ff | 1.71 | 125 | 21.91 | 11.14 | 620 | 0.0 | +0.02 | 14.6 | 64.8 |
| tt, passives high | 1.80 | 27 | 17.17 | 8.65 | 855 | -0.5 | -0.22 | 9.8 | 49.2 |
| tt, passives low | 1.80 | 27 | 24.13 | 12.14 | 547 | -0.7 | 0.00 | 16.4 | 68.7 |
| sf | 1.80 | 27 | 19.20 | 9.66 | 701 | -0.5 | -0.01 | 12.5 | 55.2 |
| fs | 1.80 | 27 | 20.78 | 10.45 | 705 | -0.8 | -0.04 | 12.5 | 58.9 |

I_VI moves by -0.6% and +0.7% around its 27 C value from -40 to 125 C at tt. Across corners it follows the resistor, from 17.2 uA with passives high to 24.1 uA with passives low. With en low the block draws 0.1 nA at tt and under 10 nA at 125 C.

At ss and -40 C, vc1 is 7.8 mV short at 1 us, although vmid itself is within 1.8 mV. The preset switches pass vmid (0.83 V) there with the nfet barely on and the pfet off, so most of the lag is in the switch. The same sizes are used in spice/cp.spice.

The project's preset bench (`signoff sim signoff/pll.toml preset --corner CORNER`, schematic of bias, cp and lf) gave vctrl within 0.001 mV of vmid at the first count at tt, ss and ff, with vctrl ready after 0.61, 0.72 and 0.53 us.

## Running the bench

The bench is the bias bench of signoff/pll.toml (`signoff sim signoff/pll.toml bias --corner tt`), with the cells bias and lf. It takes a few seconds a corner, and its settle_ns is held by the project's row bias_settled at every corner.
