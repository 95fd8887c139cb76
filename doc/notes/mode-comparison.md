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
5. The ring's devices with VRING regulated by vreg and decoupled by its capacitor: 16 node kicks, 16 kicks from VRING into the node and two doubled kicks, 34 periods apart, each step read 28 periods after its kick. A kick's answer through VRING lasts about 40 ns at ss (one kick of 40 fC from VRING into ring3 at band 10 moved the edges by −6.7 ps at once and by −15.8 ps after 40 ns, and by −15.4 ps after 80 ns).
6. The feed: `.noise` of bias, vi (parked), vreg and the 19 legs, with the running ring as noiseless G elements (its mean current, its conductance to VRING and its current's slope against vdd from step 1). vreg's devices are split into its reference (its bias lines, the diode and ladder, the tap tree, the buffer and filter, and the k reference) and its OTA (both pairs, fold, cascodes, output and decoupling switches). VRING's noise reaches the phase through Kring. The same deck gives VRING's complex answer to vdd at 10 Hz and 1 MHz, and vreg's output impedance at 10 Hz.
7. The pump with both sides on and the filter resistor, through the vmode loop, as in the current mode.

L(100 kHz) and L(1 MHz) are the free-running ring's, with the loop's error transfer taken out, and the feed's share is that of the feed's groups in the free-running phase noise at that offset. The jitter is the locked figure from 10 kHz to 25 MHz at 750 MHz, with the divider and buffers as the budget's 2 ps allowance in both modes.

d ln f/d vdd at 1 MHz is |G_feed + T_ring|, where G_feed is the feed's complex answer (the current path's ΔI/I times α in the current mode, ΔVRING times Kring/f in vmode) and T_ring is the ring's own term (at a fixed current in the current mode, the body term with VRING held in vmode). The same sum at 10 Hz is printed beside the DC pair as a check of the method.

TABLE

## What was not run

- Corners other than tt and ss, and the crossings.
- The vmode fit of the model, and so the vmode loop's cold start. Kvco in vmode comes from the pair of ring runs.
- Any noisy transient in vmode. The current mode's ring term was checked against one (`make ring-noise`); the vmode ring term was not.
- The divider and buffers' noise in either mode (a 2 ps allowance).
- vreg is its first cut (992c988 on its design branch), whose band table misses the range rule at ss and whose loop unity frequency at ss is about 11 MHz against 20 (`doc/notes/vreg-design.md`). Its noise has no row yet.
