# Loop: the first cycles after the preset release

In the first locked run at tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic), vctrl fell from 0.874 V to 0.34 V within 40 ns of the preset release, and fb slipped a cycle before the loop pulled in. The loop still locked, 1.3 µs after the release.

The cause is the reference placed by phase alone. The band search left the ring 2.1% fast at vmid (band 10, 765.8 MHz open loop), and the PFD runs while the pump is off, so during the preset it settles into its frequency-detecting pattern: each fb edge sets DN and the next reference edge clears it. The reference does arrive 0.48 ns ahead of fb at the release, but that edge only clears the DN of the previous cycle, and the fb edge 0.48 ns later starts a DN pulse of 19.5 ns. The pump therefore sinks current for most of the first cycles, which is what a 2% fast loop should get.

Nothing in the circuit was changed for this. The logic releases the preset in the same way, so the transistor run shows what the product does. It matters for the model-agreement row: the model must start with the same PFD state (DN set) and the measured open-loop frequency, or its first 100 ns will not match. A 30-cycle debug run of the same deck with up, dn, vctrl and vc1 saved showed the pattern.
