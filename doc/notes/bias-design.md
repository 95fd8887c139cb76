# Bias block

The bias block (spice/bias.spice) gives the VI and the charge pump their unit currents and buffers vmid for the preset. Both currents come from one reference on res_high_po, so I_CP/I_VI holds at 0.5 over corners and the resistor spread cancels against the VI and loop-filter resistors, as intended in the architecture, section Proportional tuning. The reference falls with temperature by design, so that I_unit at vmid cancels the ring's own speed-up when hot (see ring-temperature.md).

## Ports

| Port | Dir | Use |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | in | High runs the block. Low turns every current off and pulls vmid and the gate lines to vss. |
| fast | in | High during the first microsecond after en, to bypass the vi line filter |
| i_vi | out (sink) | I_VI, 21.6 uA at tt and 27 C, from the VI's PMOS diode |
| i_cp | out (sink) | I_CP, half of I_VI, from the pump's PMOS diode |
| vmid | out | 0.486 vdd, buffered |

## How it works

**Reference.** A plain beta multiplier (Mn_1 against four units Mn_2 over Rs) gives a current that rises with temperature. We add a current that falls with temperature: a quarter copy of the PTAT current biases a wide device Mc_1 deep in weak inversion, and Mc_x repeats its Vgs across Rc, so Rc carries about Vgs/Rc (4.35 uA at tt and 27 C). The sum branch takes twelve quarter copies of the CTAT current (bias_quarter) and gives back five eighths of the PTAT current through nfet copies of Mn_1 (bias_eighth), into the diode sd. The result falls with temperature by the amount I_unit needs once the VI's own drift is added (ring-temperature.md, retune-vi-bias.md). The two counts are the knob: one more eighth steepens I_VI's fall from -40 to 125 C by about 2.4% and one more quarter raises its level by about 10%. The closed Vgs/R loops we tried first for the CTAT current ran out of headroom or oscillated (see bias-failures.md), so that branch is open loop.

**CTAT mirror.** The standard pfet threshold in this kit is near 1 V, so a standard PMOS diode sits 1.1 to 1.2 V below vdd, and at 1.71 V and -40 C that left Mc_x in triode (finding 26 of the design review). The diode Mc_d and the quarters are therefore low-Vt pfets, which sit only 0.3 to 0.76 V below vdd. Low-Vt pfets have several times the drain conductance of standard ones, so the mirror is a low-voltage cascode mirror. Rc_shift drops about 0.1 V between cpg and the cascode gate line vcp, and Mc_d (four quarters in series with the cascode Mc_dc) and every group of four quarters (with its cascode Mc_sum_k or Mb_cas_k) sit at the same V_SD of 0.1 to 0.2 V whatever vdd does. Mc_x's drain is vcp, which keeps it at least 0.22 V out of saturation at 1.71 V and -40 C on every process. The quarters are W/L = 8/2, because at L = 1 the cascodes' own drain dependence still moved the sum current about 0.03/V. Their gates add up to about 6 pF on cpg while the boost is on, so a second start-up kick (Ms_kick_c) pulls cpg down until the PTAT core is up.

**Unit sinks.** Every NMOS unit (about 5.4 uA at tt and 27 C) is the nested cell bias_unit, an nfet of W/L = 20/1 over a 15 kohm source resistor. I_CP is two units on sd. I_VI is four units on vf, the filtered copy of sd. Each port is cascoded by low-Vt nfets (two for i_vi and one for i_cp, at one density), because the port follows vdd through the diode it feeds and the units' own drain conductance alone moved I_VI by 0.05/V. The cascode gate vcn is one CTAT quarter into a diode of the cascodes' density over Rb (178 kohm), so the units' drains sit about 0.21 V up at 27 C, falling hot with the units' own drop. The current falls 0.2% from vdd - 0.8 V at the port to 0.3 V (3% without the cascodes). At 1.71 V and -40 C the reference diode of vi puts i_vi at only 0.34 V at ss, where the vi cascodes have little margin left (7 mV at sf), which is why I_VI's supply slope is largest there.

**vi line filter.** Rf (six segments, 1.29 Mohm) and Cf (9 pF MIM) filter sd into vf, with the corner at 12.5 kHz at tt and 16.5 kHz with passives low. Cf can sit over the resistors. While fast is high, Cf is charged from bx, a copy of the sum branch at twice its current (twenty-four quarters less ten eighths) into four more units, so bx holds the same Vgs as sd. The boost is turned on and off at its PMOS gates through a transmission gate, so no switch sits in its current path. When fast falls, vf is left within 0.4% of its final value, and the rest settles through Rf with a time constant of about 12 us. Without fast, vf charges through Rf alone and I_VI needs about 60 us. The sink units themselves sit after the filter, and their own noise is the subject of bias-noise.md.

**vmid.** A string of 41 equal res_high_po units (20 below the tap) makes vref = 0.4878 vdd. A five-transistor amplifier drives og, the gate of a replica follower (one unit) and of the output follower (four replicas, four units), and closes its loop around the replica only. The ratio is set 0.4% high to cancel the amplifier's systematic offset (about 4 mV), which comes from og sitting 0.9 V above the diode side. Because the loop does not include vmid, any load on vmid is stable, but the output is open loop with about 1.3 kohm of output resistance. For example, a steady 18 uA drawn from vmid lowers it by 23 mV at tt. In the preset the charging current has died away well before 1 us, so vmid has returned to within a millivolt by then.

**Enable.** en low clamps both PMOS gate lines to vdd, pulls the NMOS gate lines, og and vmid to vss, opens the divider at its foot and disables the start-up. The start-up pulls pg low through Ms_kick until nd rises.

## Supply current

The block draws 65.4 uA at tt and 27 C (bias bench). The CTAT branch runs at 4.35 uA, the sum branch at about 11 uA and the cascode bias at 1.2 uA, and every unit on sd (pump, vmid amplifier, replica and output follower) follows the sum branch. While fast is high the boost adds about 22 uA, and the peak current while vmid charges the 20.5 pF preset load is about 0.35 mA at tt. With en low the low-Vt quarters leak, so the block draws 0.3 nA at tt but 21 nA at ss and 0.39 uA at ff, 1.71 V and 125 C (7 and 10 nA with standard-Vt quarters).

## Results

Figures are from the schematic, from the bias bench (benches/bias.py) on commit 296c847, run as `signoff sim signoff/pll.toml bias --corner CORNER` and for the crossings as `signoff sim crossings/pll.toml bias --corner CORNER`. The bench loads i_vi and i_cp with copies of the PMOS diodes of vi and cp and closes the preset switches into lf together with en. "Settle" is the time from en until I_VI stays within 1% of its final value. The vmid error is against 0.486 vdd, and the vc1 error is vc1 at 1 us minus the final vmid. The supply slope is the largest size of d ln I/d vdd of I_VI and I_CP over 1.71 to 1.89 V at the corner's temperature (bias-supply.md), and the Mc_x margin is its V_DS - V_DSAT at the corner's own supply.

| Corner | vdd (V) | T (C) | I_VI (uA) | I_CP (uA) | Settle (ns) | vmid error (mV) | vc1 at 1 us (mV) | Filter (kHz) | Supply (uA) | Supply slope (1/V) | Mc_x margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 21.52 | 10.77 | 692 | -0.7 | -0.02 | 12.5 | 65.4 | 0.034 | 593 |
| ss | 1.71 | 125 | 15.03 | 7.57 | 913 | -0.0 | -4.04 | 9.5 | 50.6 | 0.040 | 679 |
| ff | 1.89 | -40 | 28.09 | 14.06 | 510 | -1.0 | -0.00 | 16.4 | 81.9 | 0.035 | 580 |
| ss_cold | 1.71 | -40 | 24.52 | 12.32 | 902 | -4.3 | -6.24 | 10.4 | 67.2 | 0.050 | 225 |
| ff_hot_low | 1.71 | 125 | 16.29 | 8.15 | 577 | +0.3 | -0.03 | see below | 59.6 | 0.033 | 847 |
| sf | 1.80 | 27 | 18.95 | 9.49 | 771 | -0.5 | -0.05 | 12.5 | 60.2 | 0.034 | 500 |
| fs | 1.80 | 27 | 24.01 | 12.02 | 630 | -1.0 | -0.04 | 12.5 | 70.5 | 0.034 | 688 |
| tt_rc_high | 1.80 | 27 | 18.66 | 9.36 | 835 | -0.6 | -0.20 | 9.8 | 56.8 | 0.034 | 614 |
| tt_rc_low | 1.80 | 27 | 25.59 | 12.81 | 554 | -0.8 | -0.00 | 16.4 | 77.9 | 0.034 | 564 |

I_VI falls by 40% from -40 to 125 C at tt, by design (ring-temperature.md, and bias-supply.md for the table). The bench reads the filter corner as the ratio of vf to sd with the supply as the stimulus. At ff_hot_low sd moves only 0.22 mV/V with vdd, less than vf picks up by other paths (0.25 to 0.3 mV/V), so the bench prints 21.5 kHz there. Rf, Cf and the units on vf are those that gave 14.9 kHz at that crossing before, so the corner itself has not moved, but the printed figure at that crossing should not be read as the filter.

At ss and -40 C, vc1 is 4.3 mV short at 1 us, although vmid itself is within 3.9 mV. The preset switches pass vmid (0.83 V) there with the nfet barely on and the pfet off, so most of the lag is in the switch. The same sizes are used in spice/cp.spice.

The project's preset bench (`signoff sim signoff/pll.toml preset --corner CORNER`, schematic of bias, cp, lf and vi) gave vctrl within 0.006 mV of vmid at the first count at tt, ss and ff on 296c847, with vctrl ready after 0.60, 0.83 and 0.46 us, and I_unit 0.13, 0.45 and 0.11% from its settled value (row preset_unit_current, at most 1%). At ss_cold I_unit is 11.46% off at the first count, against 7.99% on bcd82eb with the same bench. That crossing is the VI's fast-port case of finding 27, and the bias now delivers about 13% more I_VI there, because the old Mc_x was in triode. We did not separate the two causes.

## Running the bench

The bench is the bias bench of signoff/pll.toml (`signoff sim signoff/pll.toml bias --corner tt`), with the cells bias and lf. It runs three decks a corner (start-up, static checks and the supply sweep) in 6 to 10 CPU-seconds, of which the supply sweep takes 1.2 to 3.6 s. Its settle_ns is held by the project's row bias_settled and its supply_slope_per_v by bias_supply_sensitivity, both at every corner.
