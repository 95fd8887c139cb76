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
