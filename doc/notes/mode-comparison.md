# Current feed against the voltage-fed fallback mode

The ring can be fed two ways. In the current mode its core node VRING is free and the PMOS source legs set its current. In vmode the band inputs of the ring are held at 15, the VI's sinks are parked, and vreg's OTA drives the gate line so that VRING follows V_c(band) + k·(vctrl − V_k) on 20 pF of decoupling. The comparison bench (`benches/compare.py`, bench `compare` in `studies/pll.toml`, `make compare`) runs both feeds on the same extracted ring, buffer and loop at 750 MHz (N = 15) and prints what the current feed buys. The seed paper measured 4 to 6 dB less close-in phase noise in current mode with the source's noise included (Grözing and Berroth, "Reduction of CMOS Inverter Ring Oscillator Close-In Phase Noise by Current Mode Instead of Voltage Mode Supply", section IV). The difference is printed and gates nothing, and nothing in either feed was tuned to move it.

## Method

Every figure is an estimate in the sense of `doc/notes/jitter-estimate.md`: ngspice's devices are silent in transient, so phase noise comes from the ring's impulse sensitivity (charge kicks in one transient) and from `.noise` of the devices. Both modes use the same arithmetic (`benches/jitter.py`, `benches/phasenoise.py`).

**Current mode.** The current-mode estimate is the model bench's own. The model bench leaves its estimate, with the loop it went through, under `build/shared_fits/` keyed on its netlists and the project's sources, and the comparison reads it when it runs on the same netlists, so the estimate is not made twice. Without one it makes the same estimate at the operating point of the loop bench's search fit (band, lock voltage, Kvco and the logic's pump code at N = 15) and says so in its log. The bench then adds the supply current of bias, vi, ring and buffer in one ring run at the lock point, the ring's own supply term at a fixed current (a bench current source into VRING with the legs off, vdd ± 10 mV), and the current path's complex answer to vdd at 10 Hz and 1 MHz with VRING held, from the estimate's own current-path circuit.

**vmode.** The steps, all at the corner's process, supply and temperature:

1. VRING held by a bench source is searched for 750 MHz at band 15 (the legs off, vgp held at vdd). Runs at VRING ± 10 mV and vdd ± 10 mV there give the ring's slope against VRING (Kring), its mean current and conductance, its current's slope against vdd, and the body term, d ln f/d vdd with VRING held.
2. The ring's devices with VRING held: kicks and frozen stage-3 devices as in the current mode, with 32 points of the cycle. This is the voltage-fed ring with an ideal supply, for the ring's own share.
3. vreg's band is the logic's search at vmid for N = 15, on vmode ring runs with vreg regulating (`modelfit.search_path`), and vctrl for 750 MHz in that band comes from secant steps. There is no vmode fit yet, so Kvco comes from two ring runs at the lock vctrl ± 10 mV. The same deck gives the DC supply figure from vdd ± 10 mV with everything free, and the supply current.
4. The loop is the current mode's (the fitted filter, PFD reset and pump currents) with vmode's Kvco and the logic's vmode pump code for that band.
5. The ring's devices with VRING regulated by vreg and decoupled by its capacitor: 16 node kicks, 16 kicks from VRING into the node and two doubled kicks, 34 periods apart, each step read 28 periods after its kick. A kick's answer through VRING lasts about 40 ns at ss. In a scratch pair of runs (band 10, vctrl 0.83 V, with and without kicks), 40 fC from VRING into ring3 moved the edges by −6.7 ps at once, −15.8 ps after 40 ns and −15.4 ps after 80 ns.
6. The feed: `.noise` of bias, vi (parked), vreg and the 19 legs, with the running ring as noiseless G elements (its mean current, its conductance to VRING and its current's slope against vdd from step 1). vreg's devices are split into its reference (its bias lines, the diode and ladder, the tap tree, the buffer and filter, and the k reference) and its OTA (both pairs, fold, cascodes, output and decoupling switches). VRING's noise reaches the phase through Kring. The same deck gives VRING's complex answer to vdd at 10 Hz and 1 MHz, and vreg's output impedance at 10 Hz.
7. The pump with both sides on and the filter resistor, through the vmode loop, as in the current mode.

L(100 kHz) and L(1 MHz) are the free-running ring's, with the loop's error transfer taken out, and the feed's share is that of the feed's groups in the free-running phase noise at that offset. The jitter is the locked figure from 10 kHz to 25 MHz at 750 MHz, with the divider and buffers as the budget's 2 ps allowance in both modes.

d ln f/d vdd at 1 MHz is |G_feed + T_ring|, where G_feed is the feed's complex answer (the current path's ΔI/I times α in the current mode, ΔVRING times Kring/f in vmode) and T_ring is the ring's own term (at a fixed current in the current mode, the body term with VRING held in vmode). The same sum at 10 Hz is printed beside the DC pair as a check of the method.

## Results

The run is `make compare` at 9913217 (bench `compare` in `studies/pll.toml`, tt and ss), on the extracted ring core with the schematic bias, vi, vreg (its second design, `doc/notes/vreg-design.md`), buffer and pump, at 750 MHz and N = 15. No model bench estimate existed for these netlists, so the current-mode estimate was made at the search fit's operating point, which is the band and lock voltage that the model bench uses. At 9913217 the logic's vmode pump half still repeated the current mode's table. "Current" is the current feed, "vmode" the voltage-fed fallback mode.

| Figure | tt, current | tt, vmode | ss, current | ss, vmode |
|---|---|---|---|---|
| Random jitter, locked, 10 kHz to 25 MHz (ps) | 4.397 | 19.716 | 5.967 | 21.910 |
| from the ring's devices (ps) | 0.746 | 1.973 | 0.871 | 3.256 |
| from the feed (ps) | 2.718 | 19.328 | 3.794 | 21.264 |
| of which vreg's OTA, and its reference ladder (ps) | – | 18.53, 5.47 | – | 20.56, 5.41 |
| from the pump and filter resistor (ps) | 2.718 | 2.692 | 4.056 | 3.646 |
| L(100 kHz), free-running (dBc/Hz) | −72.3 | −52.7 | −72.2 | −55.3 |
| feed's share at 100 kHz (%) | 98.7 | 99.8 | 98.2 | 98.6 |
| ring's devices alone at 100 kHz (dBc/Hz) | −91.0 | −79.4 | −89.7 | −73.7 |
| L(1 MHz), free-running (dBc/Hz) | −99.5 | −83.5 | −98.2 | −84.1 |
| feed's share at 1 MHz (%) | 93.9 | 99.1 | 95.2 | 97.6 |
| ring's devices alone at 1 MHz (dBc/Hz) | −111.7 | −103.9 | −111.4 | −100.3 |
| d ln f/d vdd at DC (1/V) | 0.0699 | 0.4101 | 0.0592 | 0.2874 |
| d ln f/d vdd at 1 MHz (1/V) | 0.0592 | 0.3395 | 0.0467 | 0.3700 |
| ring's own term: fixed current, or body term with VRING held (1/V) | 0.0013 | −0.3894 | −0.0074 | −0.4061 |
| feed and ring's term at 10 Hz, against the DC pair (1/V) | 0.0719 | 0.4036 | 0.0625 | 0.3267 |
| Power of bias, vi, vreg, ring and buffer (mW) | 3.827 | 4.503 | 3.267 | 3.716 |
| Kvco (MHz/V) | 631.4 | 563.8 | 662.0 | 548.5 |
| band, vctrl (V) | 8, 0.9058 | 10, 0.9547 | 12, 0.8621 | 12, 0.8897 |

vmode less the current mode:

| Difference | tt | ss |
|---|---|---|
| Random jitter (ps) | 15.32 | 15.94 |
| L(100 kHz), whole (dB) | 19.6 | 16.9 |
| L(100 kHz), ring's devices alone (dB) | 11.5 | 16.0 |
| L(1 MHz), whole (dB) | 16.0 | 14.0 |
| L(1 MHz), ring's devices alone (dB) | 7.8 | 11.1 |
| Power (mW) | 0.68 | 0.45 |

![Phase noise by source in both modes](../img/mode_phase_noise.png)

The current feed buys about 17 to 20 dB of free-running phase noise at 100 kHz and some 15 to 16 ps of locked jitter here, far more than the paper's 4 to 6 dB. Most of it is not the ring. vmode's feed is vreg's OTA, whose main pair puts 66.2 and 19.0 nV/√Hz on VRING at 100 kHz and 1 MHz at tt (63.8 and 22.9 at ss), against the 4 nV/√Hz of its plan (the vreg_noise row is pending). Through the ring's slope of 4.95 GHz/V at tt (3.80 at ss) that gives 18.5 and 20.6 ps by itself. The current mode's feed (VI and source legs) is also the largest part of its free-running noise, but at 2.7 to 3.8 ps locked. The whole-mode difference therefore describes this regulator and not a regulator at its budget.

The ring's own devices are the part that the paper's theory is about. With VRING held exactly they are 14.9 dB (tt) and 14.4 dB (ss) worse at 100 kHz than current-fed, and 9.4 and 9.7 dB worse at 1 MHz. With VRING regulated by vreg and decoupled the figures are 11.5 and 16.0 dB at 100 kHz and 7.8 and 11.1 dB at 1 MHz, but these rest on the vmode kicks, which are the weakest part of the run (see the checks). The gap is largest where the ring's flicker sets the noise, as the paper's section II.B expects, and larger than its 4 to 9 dB because the current mode's reduction factor R is 0.12 to 0.15 here (`doc/notes/jitter-estimate.md`).

The supply figure follows the same pattern. The ring's PMOS bodies alone give −0.389/V at tt and −0.406/V at ss with VRING held, against 0.001 and −0.007/V for the ring at a fixed current. vreg then adds VRING's own answer to vdd, which has the other sign, so the DC figure is 0.41/V at tt and 0.29/V at ss and the 1 MHz figure 0.34 and 0.37/V, five to eight times the current mode's. The sum at 10 Hz agrees with the DC pair within 2% at tt and 14% at ss, so the 1 MHz figures, which rest on the same linear model, carry that much uncertainty.

## Checks in the run

| Check | tt | ss |
|---|---|---|
| VRING held for 750 MHz (V) | 1.0746 | 1.0295 |
| vmode's mean VRING in the ring run, and in the feed's operating point (V) | 1.0752, 1.0754 | 1.0300, 1.0300 |
| vreg's output impedance at 10 Hz (Ω) | 0.32 | 0.47 |
| VRING's DC sensitivity from the vmode kicks, and from −Kring·Z/f (s/C) | 21.2, −2.1 | 52.4, −2.4 |
| Doubled vmode kick over twice the single (1) | 1.011 | 0.767 |
| Doubled kick with VRING held | 1.089 | 1.056 |
| vmode loop: pump code, crossover (MHz), margin (°) | 2, 1.81, 65.4 | 2, 1.48, 66.8 |

The vmode kicks are the weakest part. VRING's DC sensitivity should be near zero behind the regulator, and the kicks give 21 s/C at tt and 52 s/C at ss (against the current mode's −770 s/C), and the doubled kick at ss strays 23% from linear, because a kick's slow tail through the regulation loop is read against the ring's period drift over 34 periods. We take the vmode ring term as good to about 20% at tt and no better than 30% at ss (about 1 dB), which moves the ring's share but not the whole-mode comparison, where vreg's noise is six to ten times the ring's. The vmode pump code in this run is the logic's vmode half as it stood at 9913217, a copy of the current mode's table, so the vmode loop's crossover at ss (1.48 MHz) sits just under the specification's 1.5 MHz. The vmode half is now generated from the vmode fit (`doc/notes/vmode-bench.md`), which moves the pump and filter shares by a small amount; the comparison was not rerun on it.

## Cost

`make compare` took 2207 CPU-seconds at tt and 2097 at ss (the bench's own cpu_s) and about 48 minutes for both corners, on a machine shared with a CI run and other simulations. The bench is not run by CI.

## Failures met on the way

- A regulated ring started from its operating point runs 2% slow 40 ns later and takes some 80 ns to settle within 0.1%, because the metastable ring of the operating point draws another current than the running one and vreg's loop must move vgp. The vmode runs now start with VRING and vgp at a nearby run's values (`.ic`), and the band search's runs, which have none, measure after 60 ns.
- The feed's `.noise` deck first failed on devices that belonged to no group: the bench's logic drivers and the pump's input diode. The drivers are left out of the feed and the run fails if they reach a thousandth of it, and the diode counts with the bias.
- `$&{real(...)}` is not an expression that ngspice's echo reads; the complex answers are taken into vectors with `let` first.

## What was not run

- Corners other than tt and ss, and the crossings.
- The vmode fit of the model. Kvco in vmode comes from the pair of ring runs.
- Any noisy transient in vmode. The current mode's ring term was checked against one (`make ring-noise`); the vmode ring term was not.
- The divider and buffers' noise in either mode (a 2 ps allowance).
- The reuse of a model bench estimate in a real run. The model bench now leaves its estimate and holds vreg in its cells so that the comparison's netlists match, and a test covers the hand-over, but no model bench ran on these netlists before this comparison, so the comparison made its own.
- The vmode pump half generated from the vmode fit, which reached the main line after this run.
