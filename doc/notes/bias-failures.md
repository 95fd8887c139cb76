# Bias block: failures on the way to the first cut

Each note gives what failed, why, and what we changed. All runs were dev decks on the schematic.

## Closed Vgs/R loop for the CTAT current

The usual self-biased Vgs/R reference (follower into Rc, its drain into a PMOS diode) came out in triode at -40 C, because the PMOS diode sits about 1.2 V below vdd in this kit and left the follower's drain below its gate. We then closed the loop with a second gain stage and a PMOS driving Rc. The start-up transient at tt showed a relaxation oscillation near 9 MHz, since the loop had two high-gain stages and needed several picofarads of compensation. The CTAT branch is now open loop (a Vgs stack copied by Mc_x across Rc), which has no loop to stabilise and starts by itself once the PTAT core runs.

## Filter capacitor on the sum diode

The first cut bypassed Rf with a switch from sd to vf, so the sum diode had to charge the 9 pF of Cf with its own 10 uA. sd took about 0.7 us to reach its value, and the vmid amplifier, which is biased from sd, started late. Cf is now charged from bx, a separate copy of the sum branch, and sd only carries its own gate load.

## Boost copy off by 2 to 3%

The boost PMOS copies were first drawn as one device of three times the width of Mp_sum. The wide device fell in another model bin and delivered 2.9 times the current, so vf was left 2% low when fast fell and recovered only through Rf (12 us). Repeated instances of the same unit fixed it. A PMOS switch in the boost drain did not pass 0.7 V at all, and an NMOS drain switch lost its overdrive at ss and -40 C once the units were degenerated. The boost is now switched at its PMOS gates, which carry no current.

## vmid amplifier offset

With a plain diode load, the 5-transistor amplifier left vmid 5 mV low, because og sits about 0.9 V above the diode side. Taking the mirror gate through a follower from a node near og removed most of the offset, but the follower inside the mirror oscillated at about 2 MHz with the wide loads. We went back to the diode load and set the divider to 20 of 41 units, which cancels the offset to within 1.5 mV at tt from -40 to 125 C and within 2.8 mV at ss and -40 C.

## Charging tail at ss

With two output follower units, vc1 was 3 to 6 mV short of the final vmid at 1 us at ss, because the follower approaches its final voltage with a time constant of C/gm at its bias current. Four units (20 uA) bring it to 0.7 mV.

## Current spikes in the start-up run

The current through the 0 V sense sources rang under trap integration and read up to 8% off for whole stretches of the run while the node voltages were flat. The bench averages currents over a window and smooths the settling test over ten samples.

## Slow ctat gate line after the temperature mix

The first sum branch with a temperature slope took thirteen ctat quarters of W/L = 4/2 and three ptat eighths, and its boost copy twice that. At ss the ctat gate line cpg then carried about 3 pF of gate, slewed from vdd by the 3 uA of Mc_x, and sd reached its value only 0.6 us after en. The boost had too little time left to charge Cf, vf was 6% short when fast fell, and the bias bench gave settle_ns = 3770 at ss. We raised the ctat current to 4.7 uA (Rc of 98 kohm, Mc_x widened to match), which needs fewer quarters, and moved the ctat mirror to L = 1, which halves its gate area and gives Mc_x 0.1 V more drain room at ss and -40 C. settle_ns is now 654, 899 and 476 ns at tt, ss and ff (bias bench, schematic).

## Ctat branch in triode at 1.71 V and -40 C

The design review of the architecture (finding 26) found Mc_x with 13 to 23 mV of V_DS against 77 to 91 mV of V_DSAT at 1.71 V and -40 C on every process. The standard-Vt diode Mc_d sits 1.19 V below vdd there, which left Mc_x's drain 13 mV above its source. We measured I_VI moving 1.55/V with vdd at ss_cold on the bias bench, and even at tt, 1.8 V and -40 C Mc_x had only 6 mV to spare. The review's low-Vt Mc_d and quarters raise cpg by about 0.4 V, but on their own they made things worse elsewhere. A low-Vt pfet at L = 2 has several times the drain conductance of a standard one, so the quarters, whose drains sit at sd, moved 0.08/V more than Mc_d, and the sum current rose 0.16/V at tt. With the quarters cascoded but Mc_d not, the quarters' share of Mc_d moved 13% over temperature, because Mc_d's V_SD (its Vsg) falls from 0.57 to 0.24 V while the quarters stay near 0.15 V. The mirror is now a low-voltage cascode mirror on both sides (Mc_dc, the sum and boost cascodes, Rc_shift), and Mc_d is four quarters, so the ratio is exact. The temperature shape of the ctat current then differed from the old one, which got part of its curvature from narrow standard-Vt quarters, and Mc_1's width, Rc and the eighth count were retuned to bring the old table back within about 1%.

## Gate switch of the boost

With cpg now 0.3 to 0.76 V below vdd, the nfet switch from cpg to bcg no longer passed it, the boost stayed off, vf charged through Rf alone and the bias bench reported that I_VI never settled. A low-Vt pfet in parallel fixed the start-up, but at ff and 125 C it leaked enough from bcg (at vdd) into cpg, while fast was low, to lower the sum current by 3%. vf had been charged by the boost to the value with fast high, so settle_ns was 4553 at ff_hot_low. The switch is now a standard-Vt pfet with a low-Vt nfet, which is off with its gate at vss whatever cpg is. Both halves had to go from W = 1 to W = 4 um once the quarters moved to L = 2, because at ss_cold the boost gates otherwise came up too late (settle_ns 2007).

## Start-up with L = 2 quarters

The L = 2 quarters quadruple the gate area on cpg, to about 6 pF with the boost gates, and Mc_x pulls it from vdd with 4 uA. At ss settle_ns rose from 920 to 1482. A second start-up kick, Ms_kick_c from cpg to vss on st, brings it back to 913. Pulling cpg below its value is harmless, since the diode Mc_d then conducts strongly and lifts it again.

## Sink cascodes from sd

A first cascode on the sink units took its gate from sd (or vf). The low-Vt cascode's Vgs did not track the units' own, so the units went into triode at tt and ss (8 to 33 mV short) and I_VI fell by 10%. The cascode gate vcn now comes from its own small branch, a ctat quarter into a diode of the cascodes' density over Rb, which puts the units' drains near 0.2 V.
