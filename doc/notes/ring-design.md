# ring and vi: first cut

The ring core is fed from a PMOS current source on the gate line vgp. Every source leg (ring_osc_leg) is one pfet_01v8 of W = 16 um and L = 0.8 um with a series pfet switch of W = 12 um and L = 0.15 um into VRING. Four legs are always on and the band bits switch 1, 2, 4 and 8 more, each leg on its own instance line. The VI's diode is four copies of the same source device, so I_core = (4 + band) * I_unit. The five ring stages are NMOS 48 um and PMOS 96 um at L = 0.15 um, wide enough that 750 MHz takes about 1.1 mA and the tap and wire loads matter little.

The VI sums a fixed share, copied at 1.2 times the 20 uA that the bias sinks at i_vi, with a degenerated NMOS transconductor on vctrl (27 kohm of res_high_po). The sum is mirrored x10 into vgp. The transconductor is folded through a short PMOS mirror because the long-channel PMOS threshold is near 1 V, which leaves vgp at only 0.41 to 0.53 V (see the fold note). With en low, vgp is pulled to vdd and the x10 mirror is switched off. The i_vi diode sits at about 0.53 V at tt, so the bias sink keeps about 0.2 V above the 0.3 V it needs.

This VI was later replaced, because its sum mirror set most of the ring's current noise (vi-noise.md). The figures below are from the first VI.

## Results

Figures from `signoff sim signoff/pll.toml ring --corner X` on the schematic, with the bias cell, buffer and divider chain in the deck. At ff the 940 MHz search ended at 934 MHz after its four runs, because band 15 reaches 940 MHz there only in the bend near 0.6 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_mhz (band 0, vctrl 0.45 V) | 203.4 | 200.9 | 227.3 |
| f_high_mhz (band 15, vdd - 0.5 V) | 1213.3 | 1059.6 | 1486.4 |
| overlap_pct | 63.4 | 57.9 | 68.3 |
| f0_vmid_mhz | 258.6 | 246.9 | 299.1 |
| f15_vmid_mhz | 982.8 | 890.3 | 1170.4 |
| vctrl for 940 MHz in band 15 (V) | 0.80 | 0.94 | 0.62 |
| vring_v at 940 MHz | 1.115 | 1.075 | 1.119 |
| triode_margin_v at 940 MHz | 0.32 | 0.217 | 0.448 |

At tt, band 10 puts 750 MHz nearest vmid (765 MHz at vmid, band 9 gives 719 MHz). There I_unit is 79 uA, I_core is about 1.09 mA and VRING is about 1.08 V. The whole deck (bias, VI, ring, buffer and divider) draws 1.9 mA. The triode margin is V_SD - V_DSAT of a base leg's source device, averaged over the measured cycles, with V_DSAT read from the model.

Note that f15_vmid_mhz at ss has only 12% above the 795 MHz row, while the extracted ring is expected at 0.8 to 0.95 of the schematic. The fastest frequency at ff (band 15 at vdd - 0.5 V) is about 1.49 GHz, so the first divider cell must work to about 1.93 GHz.
