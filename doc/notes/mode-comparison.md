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

The run is `make compare` at c538f3e (bench `compare` in `studies/pll.toml`, tt and ss), on the extracted ring core with the schematic bias, vi, vreg (its first cut), buffer and pump, at 750 MHz and N = 15. No model bench estimate existed for these netlists, so the current-mode estimate was made at the search fit's operating point, which is the band and lock voltage that the model bench uses (its rj of 4.373 ps at tt and 5.957 ps at ss is the README's figure to the digit). "Current" is the current feed, "vmode" the voltage-fed fallback mode.

| Figure | tt, current | tt, vmode | ss, current | ss, vmode |
|---|---|---|---|---|
| Random jitter, locked, 10 kHz to 25 MHz (ps) | 4.373 | 30.457 | 5.957 | 32.494 |
| from the ring's devices (ps) | 0.592 | 2.719 | 0.799 | 2.662 |
| from the feed (ps) | 2.720 | 30.150 | 3.797 | 32.117 |
| from the pump and filter resistor (ps) | 2.715 | 2.686 | 4.054 | 3.648 |
| L(100 kHz), free-running (dBc/Hz) | −72.3 | −51.6 | −72.2 | −53.3 |
| feed's share at 100 kHz (%) | 99.1 | 99.4 | 98.4 | 99.5 |
| ring's devices alone at 100 kHz (dBc/Hz) | −92.7 | −74.1 | −90.3 | −76.1 |
| L(1 MHz), free-running (dBc/Hz) | −99.6 | −79.4 | −98.2 | −80.3 |
| feed's share at 1 MHz (%) | 96.1 | 99.2 | 95.9 | 99.3 |
| ring's devices alone at 1 MHz (dBc/Hz) | −113.7 | −100.6 | −112.1 | −102.1 |
| d ln f/d vdd at DC (1/V) | 0.0705 | 0.6890 | 0.0599 | 0.4619 |
| d ln f/d vdd at 1 MHz (1/V) | 0.0601 | 0.3726 | 0.0468 | 0.3900 |
| ring's own term: fixed current, or body term with VRING held (1/V) | 0.0023 | −0.3894 | −0.0073 | −0.4061 |
| feed and ring's term at 10 Hz, against the DC pair (1/V) | 0.0729 | 0.7327 | 0.0626 | 0.5430 |
| Power of bias, vi, vreg, ring and buffer (mW) | 3.826 | 4.319 | 3.267 | 3.669 |
| Kvco (MHz/V) | 630.3 | 561.0 | 661.5 | 549.3 |
| band, vctrl (V) | 8, 0.9055 | 13, 0.8627 | 12, 0.8621 | 15, 0.9051 |

vmode less the current mode:

| Difference | tt | ss |
|---|---|---|
| Random jitter (ps) | 26.08 | 26.54 |
| L(100 kHz), whole (dB) | 20.7 | 18.9 |
| L(100 kHz), ring's devices alone (dB) | 18.7 | 14.1 |
| L(1 MHz), whole (dB) | 20.2 | 17.9 |
| L(1 MHz), ring's devices alone (dB) | 13.0 | 10.0 |
| Power (mW) | 0.49 | 0.40 |

![Phase noise by source in both modes](../img/mode_phase_noise.png)

The current feed buys about 18 to 21 dB of free-running phase noise and some 26 ps of locked jitter here, far more than the paper's 4 to 6 dB. Most of it is not the ring. vmode's feed is vreg's OTA, whose main pair sets VRING's noise at 75.2 and 30.6 nV/√Hz at 100 kHz and 1 MHz at tt (80.2 and 35.8 at ss), against the 4 nV/√Hz of its plan. Through the ring's slope of 4.95 GHz/V at tt (3.80 at ss) that gives 30 and 32 ps by itself. The current mode's feed (VI and source legs) is also the largest part of its free-running noise, but at 2.7 to 3.8 ps locked. vreg's noise is its first cut's and has no row yet, so the whole-mode difference describes this regulator and not a regulator at its budget.

The ring's own devices are the part that the paper's theory is about. With VRING held exactly they are 16.7 dB (tt) and 15.0 dB (ss) worse at 100 kHz than current-fed, and 11.4 and 10.4 dB worse at 1 MHz. With VRING regulated by vreg and decoupled the figures are 18.7 and 14.1 dB at 100 kHz and 13.0 and 10.0 dB at 1 MHz. The gap is largest where the ring's flicker sets the noise, as the paper's section II.B expects, and larger than its 4 to 9 dB because the current mode's reduction factor R is 0.12 to 0.15 here (`doc/notes/jitter-estimate.md`).

The supply figure follows the same pattern. The ring's PMOS bodies alone give −0.389/V at tt and −0.406/V at ss with VRING held, against 0.002 and −0.007/V for the ring at a fixed current. vreg then adds VRING's own answer to vdd (0.188 V/V at DC at ss), which has the other sign, so the DC figure is 0.69/V at tt and 0.46/V at ss and the 1 MHz figure 0.37 and 0.39/V, five to eight times the current mode's. The sum at 10 Hz agrees with the DC pair within 6% at tt and 18% at ss, so the 1 MHz figures, which rest on the same linear model, carry that much uncertainty.

## Checks in the run

| Check | tt | ss |
|---|---|---|
| VRING held for 750 MHz (V) | 1.0746 | 1.0295 |
| vmode's mean VRING in the ring run, and in the feed's operating point (V) | 1.0754, 1.0755 | 1.0301, 1.0301 |
| vreg's output impedance at 10 Hz (Ω) | 0.39 | 0.57 |
| VRING's DC sensitivity from the vmode kicks, and from −Kring·Z/f (s/C) | 58.4, −2.6 | 3.8, −2.9 |
| Doubled vmode kick over twice the single (1) | 1.198 | 0.901 |
| Doubled kick with VRING held | 1.089 | 1.055 |
| vmode loop: pump code, crossover (MHz), margin (°) | 2, 1.80, 65.5 | 2, 1.48, 66.8 |

The vmode kicks are the weakest part. VRING's DC sensitivity should be near zero behind the regulator, and the kicks give 58 s/C at tt (against the current mode's −770 s/C), and the doubled kicks stray 10 to 20% from linear, because a kick's slow tail through the regulation loop is read against the ring's period drift over 34 periods. We take the vmode ring term as good to about 20% (under 1 dB), which does not move the comparison. The vmode pump code is the logic's vmode half, which still repeats the current mode's table, so the vmode loop's crossover at ss (1.48 MHz) sits just under the specification's 1.5 MHz. A vmode pump table from a vmode fit would move it, and with it the pump and filter shares, by a small amount.

## Cost

`make compare` took 3644 CPU-seconds and 32 minutes for both corners, on a machine shared with other simulations. The bench printed cpu_s of 1858 at tt and 1774 at ss. Of the tt run, 336 CPU-s went to the current-mode estimate, which a model bench run on the same netlists would have saved, about 420 to the held-VRING runs and kicks, and about 1020 to the vmode ring runs and kicks (117,797 time points). The bench is not run by CI.

## Failures met on the way

- A regulated ring started from its operating point runs 2% slow 40 ns later and takes some 80 ns to settle within 0.1%, because the metastable ring of the operating point draws another current than the running one and vreg's loop must move vgp. The vmode runs now start with VRING and vgp at a nearby run's values (`.ic`), and the band search's runs, which have none, measure after 60 ns.
- The feed's `.noise` deck first failed on devices that belonged to no group: the bench's logic drivers and the pump's input diode. The drivers are left out of the feed and the run fails if they reach a thousandth of it, and the diode counts with the bias.
- `$&{real(...)}` is not an expression that ngspice's echo reads; the complex answers are taken into vectors with `let` first.

## What was not run

- Corners other than tt and ss, and the crossings.
- The vmode fit of the model, and so the vmode loop's cold start. Kvco in vmode comes from the pair of ring runs.
- Any noisy transient in vmode. The current mode's ring term was checked against one (`make ring-noise`); the vmode ring term was not.
- The divider and buffers' noise in either mode (a 2 ps allowance).
- The reuse of a model bench estimate in a real run. The model bench now leaves its estimate and holds vreg in its cells so that the comparison's netlists match, and a test covers the hand-over, but no model bench ran on these netlists before this comparison, so the comparison made its own.
- vreg is its first cut (992c988), whose band table misses the range rule at ss and whose loop unity frequency at ss is about 11 MHz against 20 (`doc/notes/vreg-design.md`). Its noise has no row yet.
