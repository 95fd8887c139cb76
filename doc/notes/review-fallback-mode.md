# Review of the voltage-fed fallback mode as planned and built

This review covers the fallback mode as the plan describes it and as it was first built: vreg (`spice/vreg.spice`, `doc/notes/vreg-design.md`), the vmode hooks in vi, bias and ring_osc (`doc/notes/vmode-hooks.md`), and the logic's CTRL.vmode, band_reg and end-band hold (`doc/logic.md`, `doc/notes/logic-end-band-lock.md`). Figures marked "note" are the design notes' own results. Figures marked "run" come from short runs made for this review on the schematic bias, vi and vreg with the buffer, div23 and the extracted ring with its vring port. The runs took about 12 CPU-minutes in all.


## Findings

**47. The vmode band table misses 400 MHz at the cold crossing and puts the low multiplication factors in band 0 with edge set at tt and ff, so the 2048-cycle hold pushes their cold start to about 49 µs (serious)**

In vmode the ring's band inputs are held at 15 and the frequency follows VRING alone, so the band placement at vmid is whatever the ladder gives. The runs, on the vmode range deck at vctrl = 0.4857·vdd (the bias's vmid within 4 mV):

| Corner | band 0 at 0.45 V (MHz) | band 0 at vmid | band 1 at vmid | band 14 at vmid | band 15 at vmid | band 15 at vdd − 0.5 V |
|---|---|---|---|---|---|---|
| tt | 317.0 | 488.7 | 545.6 | 1336.7 | 1401.3 | 1585.5 |
| ss, −40 °C, 1.71 V | 463.8 | 628.2 | 709.0 | 1770.0 | 1850.0 | 1937.9 |
| ff, 125 °C, 1.71 V | 205.9 | 346.3 | 377.2 | 804.8 | 843.7 | 1106.6 |
| ss | 223.1 | 332.6 | 362.2 | 833.7 | 875.0 | 1028.6 |
| ff | 363.3 | 609.2 | 703.2 | 1886.7 | 1978.4 | 2212.7 |

At the cold crossing the lowest band starts at 463.8 MHz, so N = 8 and 9 (400 and 450 MHz) can't lock in vmode there at all. The specification asks for 400 to 750 MHz at every corner, and the crossings rule asks for a block that misses a row there to be mended or listed. N = 10 to 12 land in band 0 with edge set.

At tt band 0 at vmid runs at 488.7 MHz, and at ff at 609.2 MHz. N = 8 and 9 at tt, and N = 8 to 12 at ff, count fast in band 0, the search ends there with edge set, and the loop still locks because band 0 reaches 317.0 MHz (tt) and 363.3 MHz (ff) at 0.45 V. That is the legitimate end-band lock that CONFIRM holds for 2048 cycles, which the logic bench reports 2480 cycles (49.6 µs) after start, against the 25 µs of the cold-start row. `doc/logic.md` says the cold-start row does not see the hold because of the current mode's range rule (band 0 at vmid at most 377 MHz at ff, band 15 at vmid at least 795 MHz at ss), but vreg's budget asks only for coverage and overlap at the compliance edges, and the table above breaks that rule at tt, at ff and at the cold crossing. The logic bench's vmode case can't show it, because its oscillator follows band_reg through the current mode's table. An edge-set lock is also the fragile kind, because any later drop of lock raises cal_fail with no new search, whatever auto_recal says.

Fix: give vreg the current mode's range rule at vmid, at every corner and at both crossings, and hold the vmode cold start to the same 25 µs. The table spans 4.2 to 5.4 times between band 0 at 0.45 V and band 15 at the top, far more than 750/400, so the room is there once the temperature slope of finding 48 is fixed. A shift of the whole table can't meet the rule by itself. The cold crossing needs band 0 at vmid about 50 mV lower (628.2 to 377 MHz at about 5 GHz/V), and the same shift would take band 15 at vmid at the hot crossing from 843.7 MHz to about 630 MHz, under 795.

Test: the vmode bench prints f0_vmid_mhz and f15_vmid_mhz, with rows at tt, ss and ff, and the crossings run it once. The model bench's cold start in vmode at N = 8 and 15 at every corner, held to the cold-start line, once the vmode fit exists.

**48. The ladder's reference falls about twice as fast with temperature as the VRING the ring needs (serious)**

At 1.71 V on the ss process, band 10 at vmid regulates VRING to 0.982 V at 125 °C (587 MHz) and to 1.319 V at −40 °C (1368 MHz) (note), so the reference moves −2.04 mV/K. From the run table of finding 47 the VRING for 750 MHz is near 1.028 V at 125 °C (between band 1 and band 14 at vmid) and near 1.224 V at −40 °C (note: 1.22 V), so the need moves −1.19 mV/K. The gap of 0.85 mV/K is some 140 mV over the temperature range, against about 50 mV by which vctrl's whole range moves VRING at the cold crossing and 80 mV at ss (same table). The diode carries 20 µA in W/L = 4/0.15, near threshold, where the PMOS threshold's slope passes straight through, while the ring's devices run at a much higher overdrive.

The result is the table of finding 47: at the same process and 1.71 V, band 0 at vmid runs at 332.6 MHz at 125 °C and 628.2 MHz at −40 °C, so the cold crossing loses 400 MHz and a band chosen at one end of the range can't hold lock after some 30 to 50 K of drift (estimate, from the gap and vctrl's reach either side of vmid). The current mode has a designed I_unit slope and a row for this (the band chosen at one temperature extreme held at the other). vmode has neither, and its range bench ran at tt, ss and ff only.

Fix: give the reference the ring's temperature slope. Either run the diode at the ring's current density (a longer, narrower device or more current, near the ring's overdrive), or stack an NMOS and a PMOS diode of the ring's types so that the ladder sits above the sum of both thresholds as the ring's core voltage does, which also follows the sf and fs corners. Trim what is left with the ladder current's own slope, as the current mode does with I_unit.

Test: a vmode temperature row like the ring bench's (the band chosen at −40 °C held at 125 °C and the reverse, at 400 and 750 MHz, vctrl at least 50 mV inside its range) at ss and ff supply, and the vmode range bench at both crossings.

**49. The k pair's zero follows the diode while vctrl's range does not, so k, and with it Kvco in vmode, changes almost fourfold over corners and vctrl (moderate)**

The vctrl pair compares vctrl with the filtered mid tap, 22 mV above the diode. The diode moves with process and temperature (band 10, a fixed step above it, regulates to 0.80 to 1.32 V over the note's corners), while vctrl's range is fixed at 0.45 V to vdd − 0.5 V. The pair is pseudo-differential on 9 kΩ tails from vdd, so the side at the higher gate starves. From the run table of finding 47, k = ΔVRING/Δvctrl is:

| Corner | band 0, 0.45 V to vmid | band 15, vmid to vdd − 0.5 V |
|---|---|---|
| tt | 0.100 | 0.083 |
| ss | 0.114 | 0.102 |
| ff | 0.093 | 0.072 |
| ss, −40 °C, 1.71 V | 0.086 | 0.042 |
| ff, 125 °C, 1.71 V | 0.146 | 0.159 |

The design value is 0.12. Kvco in vmode follows k, so the crossover at one pump code moves by up to 3.8 times between those points, and the vmode half of the pump table is a copy of the current mode's. The plan's "within a factor of 1.5 of the current mode's Kvco" does not hold.

Fix: reference the k pair to a voltage that moves neither with the diode nor with vdd, such as a unit current through a res_high_po string from vss (an I·R near 0.85 V, which moves about ±12% over process), and give the pair a tail current from the bias so that neither side starves. Then fit the vmode half of the pump table from the measured f(band, vctrl).

Test: the vmode bench prints k at both ends of vctrl at tt, ss and ff, with a row on the ratio of its largest to its smallest value. The model's bandwidth and margin rows in vmode at N = 8 and 15 once the vmode fit exists.

**50. vmode's benches already take CI past its 180 CPU-minute line, before the fit, the comparison and the vmode loop (serious)**

Finding 41 gave vmode at most 25 CPU-minutes, in a CI that must stay under 180. The clean-clone run of 5350487 took 173.2 CPU-minutes for `make test` (README), so 6.8 were left before vmode and the quadrature line. The vmode benches as built add the range bench at 286, 248 and 463 CPU-s (tt, ss, ff, note) and the regulation bench at about 20 s a corner, plus the vreg_inputs_swapped fault's two regulation runs: about 18.3 CPU-minutes, which gives some 191.5. Still to come under the same 25 minutes are the vmode fit, the jitter estimate in both modes at tt and ss (the estimate is about 40% of the model bench, which takes 980 CPU-s at tt), and a vmode transistor loop at tt, which in current mode takes about 25 CPU-minutes a corner by itself. That comes to roughly 55 CPU-minutes for vmode.

Fix: in vmode every band runs the same ring at band 15, so the band table is one curve f(VRING) and a DC question of where the regulator puts VRING. The range bench can take the 32 references from one operating-point sweep of the regulation deck and run the ring at six or so VRING values held by a source, then check a few bands in the full deck for the regulation error. That should cut it to about a fifth. The vmode transistor loop runs as a make target with its result recorded, as the plan already allows for vmode's other transistor runs, and the current-mode half of the comparison reuses the model bench's own estimate instead of a second run.

Test: make test's CPU total, with the vmode benches, under 180 CPU-minutes in a clean-clone run. The range bench's shortcut is checked once against the full 32-run table at tt, ss and ff, within 1% on every band edge.

**51. The regulator's noise misses its budget by 2.3 to 4.1 times at 1 MHz and by about 7 times at 100 kHz, and the bench looks only at 1 MHz (moderate)**

The note gives 9.1 to 16.5 nV/√Hz at 1 MHz against about 4. With the plan's own figure of d ln f/d VRING ≈ 6/V and f_c = 2.1 MHz, white noise of e_n on VRING gives about √(36·e_n²/f_c)/(2π) of jitter: 2.6 ps for 4 nV, 7.8 ps at tt (11.8 nV) and 10.9 ps at ss (16.5 nV) (estimate). At ss the regulator alone is near the 12 ps that the specification sets for the current mode, before the ring's own devices, which the plan expects 16 to 20 dB worse when voltage-fed. The comparison is printed and not held to a line, but a vmode figure dominated by the regulator says little about what the current feed buys.

The run at ss (band 10 at vmid, the bench's own closed-loop .noise, split by device) gives 16.4 nV/√Hz at 1 MHz, 27.0 at 100 kHz and 16.6 at 10 MHz at VRING. At 1 MHz the VRING pair gives 6.6 nV from each device (9.3 together), the two fold sources 6.1 each (8.7 together) and the mirror 4.9 each (7.0 together, and 10.2 each at 100 kHz, nearly all flicker). The pair's own channel noise refers to its input as 4kTγ/g_m whatever the degeneration, so the pair alone is more than twice the budget, and cutting the fold sources and the mirror to nothing would still leave 9.3 nV. The note's "four times the Gm" is therefore optimistic. Reaching 4 nV needs the pair's g_m raised at least five times, and the fold sources' and mirror's shares cut with it, which the 0.5 mA budget can't hold. The plan's 4 nV and 0.5 mA are not consistent with each other on these devices.

The bench reads the noise at 1 MHz only, while the comparison prints L(100 kHz), where the figure at ss is 1.6 times the 1 MHz one because of the mirror's flicker.

Fix: record vreg_noise as unmet with its best figure, with the analysis above and the attempts, as the specification allows for a row out of reach, and keep the comparison honest by printing the regulator's share next to the ring's in each mode, as the plan already asks for each feed's share. The mirror's flicker can still be cut at no current by longer devices, which lowers the 100 kHz figure. If the comparison is to describe a regulator as a conventional ring PLL would have it, a second vmode estimate with the regulator's noise scaled to 4 nV can be printed beside it, labelled as such.

Test: vreg_noise at 100 kHz, 1 MHz and 10 MHz at tt and ss on the vreg bench, listed as unmet against about 4 nV at 1 MHz, and the comparison's table of shares.

**52. The regulation rows read band 10 at vmid, where the margin is 5° better than at 400 MHz and 12° better than at the bottom of the range at ss (minor)**

The note's second pole is the ring's conductance against the 24 pF, and it falls with the ring's current. The vmode_loop_unity and vmode_loop_margin rows read band 10 at vmid only. Runs of the bench's loop deck at ss, with the ring frequency that of the load runs with VRING held:

| Case at ss | VRING (V) | ring (MHz, mA, mS) | DC gain (dB) | unity (MHz) | margin (°) |
|---|---|---|---|---|---|
| band 10 at vmid (the row's point) | 0.983 | 587.4, 0.805, 5.96 | 42.0 | 24.03 | 51.6 |
| band 2 at vmid, load at the regulated VRING | 0.917 | 363.7, 0.452, 4.30 | 38.0 | 22.78 | 46.6 |
| band 0 at 0.45 V, ring load at the tap | 0.864 | 320.2, 0.390, 3.92 | 32.3 | 19.61 | 47.7 |
| band 0 at 0.45 V, ring load at the regulated VRING | 0.864 | 227.0, 0.261, 2.99 | 35.3 | 21.85 | 39.4 |

The third row also shows a limit of the bench's method. It measures the ring's load 10 mV either side of the filtered tap, but the regulated VRING sits k·(vctrl − v_mid tap) away from the tap, 37 mV here, where the ring runs 30% slower. At vmid the offset is at most 13 mV (note), close to the secant's reach, so the present rows are sound, but any other vctrl needs the load taken at the regulated VRING.

Band 2 at vmid runs the ring near 364 MHz, just under the lowest locked frequency, so the loop at 400 MHz at ss has about 47° and passes, by less than the row's 52° suggests. Below that the margin falls under 45°, which only acquisition visits. With the ring stopped the loop is slow and stable (at ss, band 10, with a 20 µS load: 16.0 dB, unity at 0.93 MHz, 88°, run), because the legs then sit in weak inversion with vgp at 1.51 V.

Fix: make the regulation rows the worse of band 10 at vmid and the lowest-current point the loop can lock at (400 MHz) at each corner, with the load measured at the regulated VRING. Where a later change costs margin there, the decoupling switch's zero is the lever the note already names.

Test: the vreg bench runs both points at tt, ss and ff, with the rows on the worse one. One transient of the start in vmode at ss, from en of bias, vreg and ring rising together with vgp and VRING discharged, showing VRING within 1% of its reference before the first band count.

**53. The diode's body on vdd cancels the ring's body term at DC only, so vmode's supply figure must be taken at 1 MHz and the body term can't be printed as planned (moderate)**

The ring's PMOS bodies are on vdd, and the plan expects about −0.4/V of d ln f/d vdd from that alone with VRING held. The ladder's diode also has its body on vdd, so its threshold and every tap rise with vdd by the body coefficient, which the note counts as tracking. That cancellation passes through the 1.6 MΩ and 10 pF filter (near 10 kHz). At 1 MHz, where the stretch row ripple_jitter reads 20 mV of ripple, the filter holds the taps still and the ring's body term acts in full. The OTA's own rejection at 1 MHz depends on a loop gain of about 25 to 60 there (runs) and on the 0.2 pF from vo to vdd, and nothing has been measured. Finding 39 asked for the body term to be printed on its own, and no vmode supply figure exists yet.

Fix: no design change is needed to measure it. The comparison prints vmode's d ln f/d vdd at DC and at 1 MHz, with the ring's body term from a run with VRING held by a bench source, as the plan's −0.4/V was taken, and the diode's share as the difference between the DC and 1 MHz figures.

Test: vmode supply sensitivity at DC and 1 MHz at tt and ss, printed beside the current mode's, in the vmode bench.

**54. In current mode vreg's output gate leaks into vgp when hot, and the current-mode figures were taken without vreg on vgp (minor)**

The output transmission gate is XMo_n (low-Vt NMOS, W = 10 µm) and XMo_p (low-Vt PMOS, W = 20 µm, L = 0.35 µm). With en low, vo is pulled to vdd by XMvo_off and XMo_p's gate is at vdd, so XMo_p sits at V_SG = 0 between vdd and vgp, the same case the hooks note found leaking in vi's first drain switch. Run, vreg with en low and vgp held by a source: vreg drives 3.9 to 5.8 µA into vgp (vgp from 1.1 to 0.5 V) at ff, 125 °C, 1.71 V, 0.15 to 0.25 µA at ss and about 0.01 µA at tt. The VI's diode branch absorbs it, which moves I_core by somewhat over 1% at the hot crossing only (estimate, from the diode branch's quarter share of I_core). The current-mode runs in the hooks note end i_reg on a diode and leave vreg off vgp, so neither this leakage nor the gate's junctions on the gate line (gate_line_mhz) were measured.

Fix: with en low, park vo near the gate line's level (vmid, 0.486·vdd, is within a few hundred millivolts of vgp's current-mode values, up to 1.07 V at 1.71 V in the hooks note) instead of at vdd. Both halves of the gate are then off by several hundred millivolts with little voltage across them.

Test: the noise bench's current-mode figures (vi_source_noise, i_unit_ua, gate_line_mhz) and the ring bench's temperature hold with vreg on vgp and en low, and vreg's current into vgp with en low printed at every corner and at the hot crossing.

**55. vreg's current and vgp's range are read only at vmid and band 10, while both grow towards the ends of vctrl and of the bands (minor)**

The k pair runs on 9 kΩ tails from vdd, so its current follows vctrl. Run at ff, band 10: vreg draws 0.5139 mA with vctrl at 0.45 V, against 0.475 mA at vmid (note), over the 0.5 mA budget.

vgp's load in vmode was swept from 0.35 V to vdd − 0.5 V (1.21 V at 1.71 V), but vreg puts vgp at 1.236 V for band 10 at vmid and 1.386 V for band 0 at 0.45 V at ff, 125 °C, 1.71 V (runs). The note's regulation run there drew 7.24 µA from vgp with the scratch vi, whose diode switch was a low-Vt PMOS. With the built vi the same point draws 0.006 µA (run), with 25.3 MHz and 46.5° (note: 24.3 MHz and 48.7°), so the built switch holds, but the rows were taken on the scratch copy.

Fix: in the circuit, none beyond finding 49, whose tail current would also fix the current. The bench reads vreg's current at both ends of vctrl, the vgp load sweep goes to 1.4 V, and the rows are rerun on the built vi.

Test: vreg_current on the largest of those points at every corner, and vmode_vgp_load_ua over 0.35 to 1.4 V.

**56. With fast high, the band reference takes about 0.5 µs to follow a band change, so every count of the vmode search is taken on a moving VRING (serious)**

fast shorts the 1.6 MΩ filter resistors, but the 10 pF stays on vcf and is charged through the tap tree, four low-Vt PMOS switches of W = 1 µm and L = 0.35 µm in series with their bodies on vdd. Run, vreg and the bias alone with fast high and VRING held by a source, so that only the reference path is measured, with a step from band 0 to band 8 and back:

| Time after the band change | tt, error of vcf | ff, 125 °C, 1.71 V |
|---|---|---|
| 20 ns | −71.3 of 71.9 mV | −49.5 of 49.7 mV |
| 160 ns (end of the search's wait) | −53.7 mV | −39.4 mV |
| 480 ns | −27.4 mV | −23.1 mV |
| 560 ns | −22.8 mV | −20.1 mV |

The time constant is 0.5 to 0.6 µs. A search step waits 8 cycles (160 ns) and counts for 32 (640 ns), so the first step from band 8 to band 12 or 4 (about 36 mV) counts on a VRING that averages some 15 mV short of its band, 60 MHz or more (8% at 750 MHz) with the tt band table, worth two to three counts of 32. The error always leans towards the band counted before, so the search can settle one or two bands off, and the COMPARE step inherits the same lag. The range bench can't see this, because each of its points starts from an operating point.

Fix: widen the tree's switches so that the tree and the 10 pF settle to under 0.5 mV in 100 ns (about 2 kΩ for the whole path, so some 20 to 30 times the present width, which costs only junction capacitance on the taps), or keep the capacitor off vcf while fast is high and connect it at release.

Test: a vreg bench figure, vcf within 1 mV of its final value 160 ns after a four-band step with fast high, at tt, ss and ff. A vmode search on the logic bench's model whose oscillator follows VRING through the measured time constant, with the chosen band equal to the one a static table gives.

## Checked and found to hold

- **VRING's load in current mode.** The bottom-plate switch leaves 0.219 to 0.249 pF on VRING with en low (note), under the 0.3 pF allowance, and with the extracted core's 1.28 pF at ss the node stays near 1.53 pF, under 2 pF. The 150 fF wire estimate on the plates' node is what holds it there, so the plates must sit over field with no routing under them when vreg is drawn.
- **The diode's drain switch in vi (finding 38).** With vmode high the sinks park, the pull-up has a series device on vmode, and the six diodes leave vgp through XMclose, which carries only vgp's charging current. The current-mode figures of the noise bench and the ring bench match main to their printed digits except the gate line's bandwidth, which rises (note). vgp's DC load in vmode is under 9 nA up to vdd − 0.5 V (but see finding 55).
- **The ladder's use of the ring's PMOS type with its body on vdd.** It follows the process spread of the pull-up's threshold and its supply dependence, and it brings the need above the reference down to 0.05 to 0.18 V where 0.78 to 1.22 V from vss was unworkable (note). Its mismatch (W·L = 0.6 µm², a few millivolts of threshold) moves every tap together, so it shifts the table by a fraction of one band's 10 to 13 mV and leaves the 82 to 88% overlap alone. The faults are in its temperature slope (finding 48) and in the mid tap's use as the k pair's zero (finding 49).
- **The filtered reference and its bypass (finding 39).** Both taps pass 1.6 MΩ and 10 pF, shorted by fast, which follows bias_fast, so the filters are shorted through the bias wait and the search and released when the loop closes with no step on them. Their flaw is the time the shorted path still takes (finding 56). The 1.6 MΩ's own noise is about 190 nV/√Hz below 10 kHz and 1.9 nV/√Hz at 1 MHz. Through the closed PLL, which high-passes the oscillator's noise at f_c, that is well under 1 ps (estimate).
- **The .ac with the ring as a conductance.** A running ring has no operating point, and the note shows that the metastable one draws about 3.6 mA at the wrong VRING. A secant conductance from two runs 10 mV either side of the reference is the right small-signal load for frequencies well under the ring's own, and the unity-gain frequencies (23.6 to 46.8 MHz) are 18 to 35 times below the ring frequencies of the same runs (449 to 1368 MHz). At vmid the regulated VRING differs from the point of measurement by at most 12.9 mV (ss, −40 °C), close to the ±10 mV secant. Tian's two injections keep the loading on both sides of the break. The gaps are the operating points it does not visit (finding 52).
- **The planted fault.** Swapping VRING and the reference at the OTA latches the operating point and gives loop_unity_mhz = 0, which fails vmode_loop_unity (note).
- **CTRL.vmode and band_reg in the logic.** vmode is taken only with en_cp low, reads back the mode in use, and changes on the same edge as band, band_reg and icp. The logic bench covers the start from IDLE in vmode and the write while locked.
- **The end-band hold in current mode.** The range rule at vmid keeps the search out of band 0 and 15 with edge set at tt, ss and ff and at both crossings (f0_vmid_mhz 318.1 at ff, 125 °C, 1.71 V and f15_vmid_mhz 918.9 at ss, −40 °C, hooks note), so the current mode's cold start does not meet the hold. The hold itself does what finding 29 asked: the 0.05% case never shows lock, and the phase test catches saturation above about 0.002% within the 2048 cycles.

## What findings 38, 39 and 41 asked for

| Finding | Asked for | State |
|---|---|---|
| 38 | vmode input on vi, band 15 on the ring and band_reg, vreg's current | Built and holding at band 10 and vmid. vreg's current passes 0.5 mA at the low end of vctrl (finding 55), vgp's load is swept short of vreg's range (finding 55), and vreg's off-state leaks into vgp hot (finding 54). |
| 39 | filtered ladder reference with a fast bypass, body term printed on its own | The filter and bypass are built, but the bypass settles in 0.5 µs (finding 56). No supply figure or body term exists in vmode, and the diode's body makes the DC and 1 MHz figures differ (finding 53). |
| 41 | vmode in a bench of its own within 25 CPU-minutes | The bench exists and already uses about 18 of the 25 with most of vmode still to come, and CI is past 180 (finding 50). |

## What was not run

- The vmode range bench in full at the crossings. The six points a corner above were run instead, which settle coverage and the placement at vmid.
- A start-up transient of vreg with the ring (finding 52), the search in vmode on transistors (finding 56), and any supply run in vmode (finding 53).
- Anything at sf and fs, which the diode of finding 48 does not track by design.

## Next

- Rerun the vmode rows on the built vi, bias and ring once their ports are on main, at the points of findings 52 and 55.
- After a fix of finding 48, rerun the six-point table at all five corners, then the full range bench once at the crossings.
