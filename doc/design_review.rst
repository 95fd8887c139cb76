Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the specification and working concrete cases through it. Each finding below is kept with its failing case, its severity, the fix that is now in the design, and the test or run that covers it. Where that test is not built yet, its key in ``signoff/pending`` is given.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The band search counts at vmid, but the range was budgeted at the compliance edges. At ss with N = 15, band 15 at vmid reads 25 to 31 of 32 and the search gives up on a loop that could lock. A four-step search from the MSB never counts band 0.
     - serious
     - Coverage is budgeted at vmid (band 15 at least 795 MHz at ss, band 0 at most 377 MHz at ff). The source has 4 base legs. Two more counts compare the chosen band with the band above, and a search that ends in band 0 or 15 closes the loop there and sets edge.
     - Ring bench rows ``band0_vmid`` and ``band15_vmid`` at every corner. Logic-bench cases with the target below band 0, between two bands and above band 15's reach (row ``logic_bench``, ``logic_exhaust``). ``firmware_lock`` on the model at N = 8 and 15 at every corner.
   * - 2
     - The lock detector samples the fb count at the edge it is locked to, so a locked window reads 15, 16 or 17 and lost sets in steady lock.
     - serious
     - The count is captured on the falling edge of ref. lost can set only after lock has asserted.
     - Logic-bench cases with fb a few picoseconds either side of ref, in both orders, for 200 windows (row ``logic_bench``), and the model's ``lock_us`` (row ``cold_start``).
   * - 3
     - The model-agreement row measured the fit error at the preset. A starting error of 0.16% alone uses up the 20% agreement.
     - serious
     - The loop bench runs the whole transistor loop open at the lock voltage for 111 ns and prints that frequency (``f_preset_mhz``). The model's phase step and the settling run start from it.
     - Row ``model_agreement`` at every corner (loop bench, the model against the transistor run's 13 edges, ``doc/notes/loop-two-runs.md``). The 5 mV preset case is not run.
   * - 4
     - The planted DAC slip (an 8 leg drawn with 4 units) failed no row.
     - serious
     - The planted slip is the 8 leg instantiated once instead of eight times. ``overlap_pct`` scores a pair out of order as -100%.
     - ``tests/test_measure.py`` scores a band table with one pair swapped. The ``[[fault]]`` entry ``dac_leg_once`` must fail ``range_high``.
   * - 5
     - The beta multiplier's noise reached the ring current at full strength, about 17 ps at ss by itself.
     - serious
     - The I_0 line into the VI is filtered at 20 kHz or below, and bypassed by fast during the bias wait.
     - The filter is in ``spice/bias.spice``, and the VI filters its fixed share again. The model bench prints the jitter estimate split by source (``rj_bias_ps`` and the others) and the noise bench holds the bias share at 1 MHz (row ``bias_current_noise``).
   * - 6
     - The source's headroom was budgeted at 750 MHz, but the extracted ring runs at the schematic's 940 MHz current.
     - serious
     - VRING at most vdd - 0.45 V at the schematic's 940 MHz point at ss, with the source 0.1 V out of triode.
     - Ring bench rows ``vring_headroom`` (ss) and ``source_saturation`` (every corner).
   * - 7
     - At N = 8 in a low band the bandwidth fell to 1.58 MHz, and the margin to 52° with the passives at ss.
     - serious if alpha moves at a corner
     - f_c is centred at 2.1 MHz, C1/C2 is 40, the gate-line pole is above 100 MHz, the pump LSB is 2 µA on a 4-bit code, and the search keeps the nearer of two bands.
     - Model rows ``bandwidth_n8``, ``bandwidth_n15``, ``phase_margin_n8`` and ``phase_margin_n15`` at every corner, in the band and pump code that the logic picks in the cold start. The model's detector gain is 1 against the PFD's 1.22, so the transistor loop crosses over about 1.2 times higher, over 3.5 MHz at ff for N = 15 in band 6. Pending ``pfd_gain_model``.
   * - 8
     - vctrl was not settled at the first count, because the preset charged C1 through R from a resistor divider.
     - serious with a weak vmid
     - vmid is buffered, preset rises with en_bias, and the preset drives vctrl and vc1 directly.
     - Preset bench row ``preset_settled``, from every node at 0 V.
   * - 9
     - The 2/3 cell had no divided-clock output, so the second and third cells had no clock.
     - minor
     - div23 has an ``out`` port. The chain wires out to clk and modout to modin.
     - Divider bench row ``divider_counts``, N = 8 to 15 at every corner at 1.3 times the ring's fastest frequency at ff.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A band chosen at -40 °C can't hold lock once the die reaches 125 °C, because a plain beta multiplier's current rises 1.7 to 2.2 times while the ring needs about the same current, and the VI only spans ±30%.
     - serious
     - The bias current was first made temperature-compensated. The ring itself still runs 14.5 to 16% faster hot at a fixed current (temperature bench), so the bias now gives I_unit a falling slope (eight CTAT quarter units less two PTAT eighths in its sum branch), and I_cp follows the same branch.
     - Project row ``band_temperature`` (temperature bench) at every corner, at N = 8 and 15, both directions. See findings 12 and 18 below.
   * - 2
     - Lock asserts on a saturated loop. With band 15 0.5% slow, fb slips one edge in 200 cycles, four clean windows come well within 500 cycles, and cal_fail never rises.
     - serious
     - A phase test restarts the lock windows whenever UP and DN differ by more than about 1 ns in a cycle. An exhaustion case runs with band 15 saturated 0.5% slow.
     - Logic-bench cases with band 15 saturated 0.5% and 0.05% slow, with auto_recal set (row ``logic_bench``), and the model's saturated exhaust case under the bring-up code (row ``firmware_exhaust``).

Review after the first transistor loop
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - At ff the 27 ps trap step adds 2.8 ps rms of numerical period jitter, the fb edge wanders 31 ps and the loop fails the lock test.
     - serious
     - The transistor loop starts at N = 15 in the band that the model's fit picks, with vctrl and vc1 at the fitted lock voltage and the reference 0.5 ns early, so the run is a short phase step. Each corner runs at a step that an open-loop run shows to add under 0.3 ps rms (18 ps at every corner, ``doc/notes/loop-step.md``).
     - Rows ``lock_typical`` and ``lock_corners`` (loop bench) at tt, ss and ff. The whole-loop run is now the two runs that the specification allows, a settling run with the fitted oscillator and divider and a 12-cycle transistor run at 18 ps (``doc/notes/loop-two-runs.md``). The open-loop step runs are the ``loopstep`` bench (``make loopstep``), kept in the note.
   * - 11
     - .noise of the bias gave 1.2e-14/Hz of fractional I_VI noise at 1 MHz at ss after the 20 kHz filter, about 10 ps of jitter on its own.
     - serious
     - The VI filters its fixed share's gate line after the bias sinks (8 to 13 kHz), so the sinks reach I_core only below that corner.
     - Project rows ``bias_current_noise`` and ``vi_current_noise`` (noise bench, .noise at every corner), and the model's jitter estimate split by source.
   * - 12
     - Band 10 at vmid ran 23.7% faster at 125 °C than at -40 °C, so a band chosen cold needed vctrl near 0.52 V hot.
     - serious
     - I_unit at vmid gets a falling slope from the bias block, sized from the ring's own speed-up at a fixed current (finding 18), and I_cp keeps coming from the same branch.
     - Project row ``band_temperature`` at every corner (temperature bench).
   * - 13
     - With band 15 saturated 0.5% slow, most 16-cycle windows read 16, lock asserts and auto_recal repeats the search for ever.
     - serious
     - A phase test samples up on ref_late and dn on fb_late (about 1 ns taps in the pfd block) and restarts the lock windows on any error.
     - Logic-bench cases at 0.5% and 0.05% slow with auto_recal (row ``logic_bench``), the model's saturated exhaust case under the bring-up code (row ``firmware_exhaust``), and project rows ``late_tap`` and ``late_tap_mismatch`` (pfd_late bench).
   * - 14
     - The ring's devices are at minimum length while its range and power leave room.
     - to decide
     - Decided from the jitter estimate. The ring's own flicker is the smallest share of all (0.09 ps at tt and 0.18 ps at ss with the first VI), so the ring stays at the minimum length.
     - The model's jitter estimate split by source, in ``doc/notes/jitter-estimate.md``.
   * - 15
     - At ss the phase error still moved 0.3 ps a cycle at the end of the run, so spe_ps was a point on the tail.
     - minor
     - The run starts near lock. The settling run (transistor bias, pfd, cp and lf with the fitted oscillator and divider) ends 2.5 µs after the step, at reltol 1e-4.
     - Project row ``spe_settled`` (loop bench, slope over the settling run's last ten cycles).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The VI's new 20 kHz filter had no fast path, so the band search counted before I_unit existed.
     - serious
     - vi has a fast port, driven by bias_fast, that shorts the filter resistor and adds eight reference units while the bias settles.
     - Project row ``preset_unit_current`` (preset bench, I_unit's error at the first band count from every node at 0 V) at every corner. At ss, 1.71 V and -40 °C it misses (7.99%, ``doc/crossings.md``), listed as ``crossing_fast_port``.
   * - 17
     - The source's headroom was only checked hot; at ss, 1.71 V and -40 °C the ring needs more core voltage.
     - serious
     - The headroom rule holds at the slow-and-cold crossing too.
     - The ring bench prints VRING and the source's margin at 750 MHz at every corner (``vring_750_v``, ``triode_margin_750_v``), and ``make crossings`` runs it at ss, 1.71 V and -40 °C on the extracted ring: 753 MHz at VRING 1.224 V with the source 0.178 V out of triode (``doc/crossings.md``).
   * - 18
     - The temperature slope was set against the whole 23.7%, half of which was I_unit's own rise.
     - serious
     - The ring's speed-up at a fixed current was measured on the temperature bench (16.0% at tt, 14.5% at ss, 14.9% at ff, α of 0.84 to 0.86) and the slope sized from it.
     - Row ``band_temperature`` at N = 8 and 15, and ``doc/notes/ring-temperature.md``.
   * - 19
     - A loop saturated by under 0.08% passed the windows, asserted lock, slipped much later and restarted the search for ever.
     - serious
     - The phase test keeps running after lock, and a loss of lock while edge is set raises cal_fail.
     - Logic-bench case of a loss of lock in band 15 with edge set, and the 0.05% case (row ``logic_bench``).
   * - 20
     - Once the ring is drawn, a DAC slip in the schematic alone no longer moves the ring bench.
     - minor
     - The patch changes the layout script as well, where the seven missing legs are left undrawn, and the fault redraws the GDS before its runs.
     - ``[[fault]] dac_leg_once`` on the extracted ring, which must fail ``range_high``.
   * - 21
     - A 100 µA front end does not meet the VI's own noise line.
     - minor
     - The VI sums at the gate line at the full diode current (about 0.5 mA at tt), with degenerated sinks.
     - Row ``vi_current_noise``.

Noise of the current path
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - .noise gave 9.6e-14/Hz of fractional I_core noise at 1 MHz at tt, 77% of it from the VI's small sum-mirror input device copied ten times into the gate line.
     - serious
     - The VI was redesigned. No small device copies into the gate line with gain. The fixed share is one large degenerated NMOS on a filtered gate, and the transconductor share is folded and copied 1:1 by a degenerated pair.
     - Rows ``vi_current_noise`` and ``bias_current_noise``, and the model's jitter estimate (row ``jitter``). Before and after in ``doc/notes/vi-noise.md``.

The findings below came after the logic, the model and the drawn ring had landed. Their fixes are planned and mostly not built yet, so each names the key under which ``signoff/pending`` lists it.

Review of the landed design at the crossings
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - vdd ± 10 mV with vctrl at vmid, band 10 and VRING held: I_core moves 0.41/V at tt and 0.54/V at 1 MHz, about 280 MHz/V of ring frequency at tt and 1350 MHz/V at ss, −40 °C and 1.71 V. The VI's sinks set it, not the source legs (0.065/V).
     - serious
     - Built. The source legs, gate-line diodes and park diode are low-threshold PMOS, which lifts vgp to about 0.95 V at tt. The band switch is the leg's cascode at W = 48 µm, with its gate at vcas from a follower in vi whose body sits on its source, so vcas follows vdd with a gain near 0.95. The bias's sinks are cascoded (finding 26), the VI's transconductor sinks straight from the gate line and its input mirror is longer. d ln f/d vdd at 750 MHz on the model bench fell from 0.365, 0.234 and 0.464/V at tt, ss and ff (1.682/V at ss, −40 °C, 1.71 V) to 0.0705, 0.0603 and 0.0982/V (0.215/V), which does not reach 0.05/V after the attempts recorded in ``doc/notes/vi-supply-rejection.md``.
     - Project row supply_sensitivity (model bench, d ln f/d vdd from the jitter estimate's pair of runs at vdd ± 10 mV, at most 0.05/V at tt, ss and ff), unmet and listed as ``pll:spec:supply_sensitivity`` with its best figure. ripple_jitter is printed at every corner.
   * - 24
     - At −40 °C and 1.71 V the pump's DN current dies above about 1.27 V of vctrl, because cp_gm's NMOS pair loses its load's headroom.
     - serious
     - Built. The loads of cp_gm are low-threshold, and the DN sinks are W = 12 µm, L = 4 µm so the main and replica sinks match over the range (``doc/notes/cp-top-headroom.md``). At ss_cold the worst UP to DN gap is 2.89% over 8 samples against 44.5% at 1.28 V before.
     - Project row pump_match (pump bench, UP and DN within 5% from 0.45 V to vdd − 0.4 V, 8 samples at every corner) and the model case top_start (vctrl and vc1 at vdd − 0.4 V must lock, row top_start). The recovery run at ss_cold on the model is in ``doc/crossings.md``.
   * - 25
     - XMfix is 0.10 to 0.14 V into triode at −40 °C and 1.71 V on every process, and I_unit spans 0.81 to 1.22 of its vmid value.
     - serious
     - Built with finding 23. With the gate line raised, the transconductor sinks straight from the gate line next to XMfix, and the fold and share mirror are gone (``doc/notes/vi-direct-transconductor.md``). The least sink margin is 0.184, 0.176 and 0.219 V at tt, ss and ff and 0.121 V at ss, −40 °C, 1.71 V.
     - Project row vi_sink_margin (noise bench, at least 0.1 V over 0.45 V to vdd − 0.5 V at every corner). I_unit spans 0.72 to 1.47 of its vmid value at tt, so its low end is 1.7 points short of the plan's ±30% (``vi_tuning_span``).
   * - 26
     - The bias's CTAT branch leaves saturation at −40 °C and 1.71 V, so I_VI and I_CP move 1.2 to 1.7% per 10 mV of supply.
     - serious
     - Built. Mc_d and the quarters are low-threshold at W = 8 µm, L = 2 µm in a cascoded mirror, the I_VI and I_CP sinks are cascoded, and the counts are retuned to the old temperature table within 1.1% (``doc/notes/bias-supply.md``). Mc_x has 225 mV of margin at ss_cold against −78 mV before.
     - Project row bias_supply_sensitivity (bias bench, the largest d ln I/d vdd over 1.71 to 1.89 V, at most 0.05/V at every corner): 0.034, 0.040 and 0.035/V, and 0.050/V at ss_cold.
   * - 27
     - At ss, −40 °C and 1.71 V the VI's fast port is cut off and I_unit is off at the first band count.
     - serious
     - Built. Low-threshold PMOS halves on the boost switch and on XMfast, driven by an inverter of fast.
     - Preset bench at ss_cold: I_unit 0.72% off at the first band count against 7.99% before (``doc/crossings.md``).
   * - 28
     - Kvco falls at both ends of vctrl, where a band held across the temperature range locks.
     - moderate
     - Built. The model bench finds the lock voltage of a band chosen at one temperature extreme and held at the other from ring points at both extremes, and reads bandwidth and margin there (``doc/model.md``). The direct transconductor of finding 25 also removed the droop of G_m/I_unit at the top of vctrl.
     - Project rows bandwidth_held (1.5 to 3.5 MHz) and phase_margin_held (at least 50°) on the model bench.
   * - 29
     - With band 15 saturated 0.05% slow, lock is high for 36 cycles and the bring-up code reports success before cal_fail rises.
     - serious
     - Built. With edge set, the sequencer holds a first lock in a state of its own (CONFIRM) and shows lock only after the detector has held it for 2048 cycles, longer than one slip period at 0.05%. A drop there raises cal_fail. A legitimate lock in band 0 or 15 is reported about 41 µs later (``doc/logic.md``, Lock in an end band).
     - Logic bench case ``saturated_0p05pct`` with auto_recal, which fails on any lock and checks that the detector did pass four windows, beside the 0.5% case (row ``logic_bench``). Model row ``firmware_saturated_0p05``: the same case from a cold start under the bring-up code, which must return a failure with lock never shown.
   * - 30
     - A DIV written while locked with auto_recal set is applied by the next hardware search after a loss of lock.
     - serious
     - Built. n takes DIV only at a start write.
     - Logic bench case ``n_while_locked`` with auto_recal set: DIV written while locked, a 3 ns phase step, a second search that relocks with n unchanged, then n applied at the next start (row ``logic_bench``).
   * - 31
     - The divider bench clocks at a fixed 1937 MHz, 1.18 times f_high at ff, not 1.3 times.
     - moderate
     - Built. The divider bench runs bias, vi and the drawn ring in band 15 at vdd − 0.5 V at its corner and clocks the divider at 1.3 times that frequency (``doc/notes/div-test-clock.md``).
     - divider_counts at the measured clock, 2400.6 MHz at ff.
   * - 32
     - The spur is interpolated from three runs, never simulated at its offset.
     - moderate
     - Built. A fourth run at the offset found by the interpolation gives the ripple and the spur, and the bench prints the interpolated ripple and the gap beside it. The gap reached 17.4 dB in one sample at ff.
     - The spur row on the fourth run's ripple (pump bench, 8 samples at every corner).
   * - 33
     - Benches load i_cp with a copy that differs from the pump's diode, and write vmid by hand.
     - minor
     - Built. The benches load i_cp with a copy of the pump's own input diode taken from ``spice/cp.spice`` and read vmid from the bias's operating point in their own deck.
     - The ring, temperature, noise, duty, pump and jitter benches rerun in CI.
   * - 34
     - The buffer has no enable, so with the ring stopped it and the divider draw 0.23 to 0.57 mA.
     - minor
     - Built. The buffer has an en input from en_ring. With en low its first stage's foot is open and the outputs park low (``doc/notes/buffer-enable.md``). The divider behind it still draws 41 to 230 µA with its clock parked, listed as ``divider_parked_current``.
     - Project row buffer_off_current (buffer bench, at most 10 µA with en low, 10 samples at every corner).
   * - 35
     - The ring's share of the jitter estimate has no independent check.
     - moderate
     - Built. ``make ring-noise`` runs the ring at tt with seeded noise currents on every ring device, sized from .noise, and compares its phase noise at 1 and 3 MHz with the estimate's ring term (``doc/notes/jitter-estimate.md``).
     - ``make ring-noise``, outside CI, with its result recorded in the jitter note.
   * - 36
     - The model's filter is plain elements where the specification names a Verilog-A filter.
     - minor
     - Built. ``model/filter.va`` holds the fitted R, C1 and C2, the fit code lives in ``model/modelfit.py`` beside its Verilog-A, and the vmid ratio is defined once, in the bias bench.
     - The model bench's bandwidth, margin and lock rows unchanged to their printed digits at tt with and without the Verilog-A filter (bcd82eb), and model_agreement at every corner.

Review of the supply rejection, fallback mode and quadrature output
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - A 3:1 interpolator on ring2 and ring4 gives about 74°, and its front ends slow the ring by 2.6%.
     - serious
     - The quadrature output is planned as a delay-locked line on clk_out. Not built yet.
     - Pending ``quadrature_output``.
   * - 38
     - vmode through the VI's en pulls vgp to vdd and loads the OTA with about 2 mS.
     - serious
     - vi's vmode input parks the sinks, holds the pull-up off and opens the diodes' drain switch. The logic drives the ring's band to 15 in vmode and the searched band out on band_reg, which drives vreg's band inputs in the top.
     - The noise bench prints vgp's DC load in vmode up to 1.4 V (``doc/notes/vmode-hooks.md``), the logic bench checks the band outputs, and the vreg bench's vreg_current row reads bands 0 and 15 at both ends of vctrl.
   * - 39
     - A vmode reference from a bias sink is noisy and follows vdd.
     - serious
     - vreg's band reference is a ladder under a PMOS of the ring's type, buffered into a filter of 3.2 MΩ and 3.2 pF that fast bypasses, and it takes nothing from vmid. The comparison prints the ring's body term with VRING held on its own (−0.389/V at tt, −0.406/V at ss) beside vmode's supply figure at DC and 1 MHz.
     - vreg_settle on the vreg bench, and ``make compare`` (``doc/notes/mode-comparison.md``).
   * - 40
     - Neither cascode width first planned keeps the source out of triode at ss.
     - serious
     - Built with finding 23. The band switch is W = 48 µm, folded in two fingers in the drawn core. VRING carries 0.75, 1.20 and 0.69 pF on the extracted core at tt, ss and ff, under its 2 pF.
     - source_saturation at every corner (ring bench), and the 750 MHz point at ss_cold in ``doc/crossings.md``.
   * - 41
     - The new benches would pass the 180 CPU-minute line.
     - serious
     - vmode runs in the vmode and vreg benches of its own, and the comparison and the vmode loop outside CI. The two benches took about 25 and 3.3 CPU-minutes over the three corners, over the 25 planned. The quadrature line is not built.
     - make test prints its CPU total. Pending ``vmode_bench_cpu``, ``ci_budget`` and ``quadrature_output``.

Review of the delay-locked quadrature line
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - Start-up can stick at the shortest delay when a clk edge reaches the detector first.
     - serious
     - Planned: the detector's clk side held until the first line edge after en.
     - Pending ``quadrature_output``.
   * - 43
     - The delay range allows a lock at two periods.
     - serious
     - Planned: two ranges picked from N, en dropped on a loss of lock, and a self-check.
     - Pending ``quadrature_output``.
   * - 44
     - Only the first cell carries the tap's load.
     - serious
     - Planned: a copy of the driver's input on cells 2 to 4.
     - Pending ``quadrature_output``.
   * - 45
     - Nothing holds the falling edge at 90°.
     - serious
     - Planned: cells of two equal inverters, angle rows on both edges, duties within 0.8%.
     - Pending ``quadrature_output``.
   * - 46
     - Locked mismatch samples do not fit in CI.
     - serious
     - Planned: each sample's lock control from open-loop points, one closed-loop run a corner.
     - Pending ``quadrature_output``.

Review of the fallback mode as first built
------------------------------------------

One fresh reviewer read the specification, the plan and the design notes of the first vreg, the vmode hooks and the logic's vmode, with short transistor runs of its own. The findings are in full in ``doc/notes/review-fallback-mode.md``. The sources of that first vreg never reached the main line, so vreg was designed again with these findings as its requirements (``doc/notes/vreg-design.md``). The fixes below are the second design's, and the figures come from the vreg bench on fe11d16 (schematic of bias, vi, buffer and vreg with the extracted ring).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 47
     - In vmode band 0 starts at 463.8 MHz at ss, −40 °C, 1.71 V, so N = 8 and 9 can't lock there, and at tt and ff the low N end in band 0 with edge set, where the 2048-cycle hold shows lock at about 49.6 µs.
     - serious
     - The band reference is a PMOS of the ring's type fed from its own master under a ladder of 20 mV a band, so band 0 at vmid runs at 25.6 to 149.4 MHz and band 15 at vmid at 910.4 to 1575.6 MHz at tt, ss and ff, and the cold start in vmode locks in 8.70 to 9.02 µs (vmode bench, a1ac232 and ca3dd84).
     - vmode_band0_vmid, vmode_band15_vmid and the vmode cold-start row at every corner. Pending ``review_vmode_bands`` for the crossings.
   * - 48
     - The diode-referred reference falls −2.04 mV/K against −1.19 mV/K for the VRING of 750 MHz, so a band held across the temperature range loses lock after about 30 to 50 K.
     - serious
     - The reference diode is chosen to follow the ring's VRING at a fixed current, and band 10 at vmid now moves −1.11 mV/K at ss against the ring's −1.19. At N = 15 the held band keeps 128 mV or more, but at N = 8 the band taken at one extreme needs vctrl outside its range at the other.
     - vmode_band_temperature on the vmode bench, pending.
   * - 49
     - k moves from 0.042 to 0.159 over corners and vctrl, against 0.12.
     - moderate
     - The k pair is a native pair on its own tails, compared with a reference near 0.85 V that follows neither the diode nor vdd. Within a corner k moves by at most 1.47 times. Over the five corners it runs from 0.071 to 0.161, and the vmode half of the pump table, generated from the tt fit, keeps the bandwidth in vmode at 1.53 to 2.90 MHz with at least 61.7° at tt, ss and ff.
     - vreg_k_ratio, and the vmode bandwidth and margin rows at N = 8 and 15.
   * - 50
     - The vmode benches as first built add about 18 CPU-minutes before the fit, loop and comparison.
     - serious
     - The vmode bench solves vreg at DC with VRING held and runs the ring at seven to nine held VRING values a temperature, checked against the whole chain in three bands. It still takes 411.5 to 607.8 CPU-s a corner, and the vreg bench about 60 more.
     - make test prints its CPU total. Pending ``vmode_bench_cpu`` and ``ci_budget``.
   * - 51
     - vreg's noise is 16.4 nV/√Hz at 1 MHz and 27.0 at 100 kHz at ss, against about 4; the VRING pair alone gives 9.3.
     - moderate
     - None within 0.5 mA. The second design gives 17.4 to 23.4 nV/√Hz at 1 MHz, 80% of it the main pair's flicker noise at tt, and the comparison prints the regulator's share.
     - vreg_noise on the vreg bench, pending with its best figure.
   * - 52
     - The regulation rows read band 10 at vmid (51.6° at ss); near 400 MHz the margin is 46.6° and at the bottom of the range 39.4°.
     - minor
     - The rows take the worse of band 10 at vmid and the point that runs the ring at 400 MHz, with the ring's load from its own held-VRING runs at that point. The margin is 59.1 to 69.6°, and the unity frequency at the 400 MHz point is 16.0 MHz at ff, 125 °C, 1.71 V and 17.3 MHz at ss.
     - vreg_loop_unity and vreg_loop_margin. vreg_loop_unity is pending at ss.
   * - 53
     - The diode's body on vdd cancels the ring's body term only at DC, because the 10 kHz filter blocks it at 1 MHz.
     - moderate
     - The comparison prints vmode's supply figure at DC and at 1 MHz (0.410 and 0.340/V at tt, 0.287 and 0.370/V at ss) with the body term on its own.
     - ``make compare`` at tt and ss, outside CI.
   * - 54
     - With en low, the first vreg's output gate leaks 3.9 to 5.8 µA into vgp at ff, 125 °C, 1.71 V.
     - minor
     - With en low the output switch's inner side is parked on i_ref and the switches are standard-Vt, so vreg drives at most 43 pA into vgp. Every current-mode deck holds vreg's port devices with en low, and the ring, noise and preset figures stay within their benches' numerical noise (``doc/notes/vmode-hooks.md``).
     - off_leak_ua on the vreg bench, and vring_load on the ring bench.
   * - 55
     - vreg draws 0.514 mA at ff with vctrl at 0.45 V, and vgp reaches 1.386 V in vmode.
     - minor
     - The current row reads bands 0 and 15 at both ends of vctrl, 0.491 mA at most (ff). With fast high vreg draws 0.543 mA at ff, which no row covers.
     - vreg_current on the vreg bench. Pending ``vreg_fast_current``.
   * - 56
     - With fast high the band reference follows a band change with about 0.5 µs, so 54 of a 72 mV step is missing after the search's 160 ns wait.
     - serious
     - A buffer with two extra tail units while fast is high drives a 3.2 pF filter capacitor, so the reference is within 0.07 to 0.31 mV 160 ns after a four-band step.
     - vreg_settle on the vreg bench.
