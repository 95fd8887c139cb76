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
     - The loop bench runs the transistor ring, buffer and divider open-loop at the preset for 20 reference cycles and prints that frequency (``f_preset_mhz``). The model will start from it.
     - The loop bench prints the open-loop figure, and the model's ``phase_step`` starts from it. The agreement figure and the 5 mV preset case are not run yet (pending ``pll:spec:model_agreement``).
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
     - Model rows ``bandwidth_n8``, ``bandwidth_n15``, ``phase_margin_n8`` and ``phase_margin_n15`` at every corner, in the band and pump code that the logic picks in the cold start.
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
     - The bias current is made temperature-compensated, and I_0 and I_cp come from that one current.
     - The bias current now holds within 0.7% from -40 to 125 °C at tt (bias bench, schematic, in ``doc/notes/bias-design.md``). A run of band 10 at vmid with bias, VI and ring (``doc/notes/ring-temperature.md``) still moves 23.7% from -40 to 125 °C, because the ring runs faster hot at the same current. A band chosen at vmid at -40 °C then needs vctrl near 0.52 V at 125 °C, just inside the 0.45 V edge. The case is still open, and the row for a band chosen cold and held hot, and the reverse, is not built yet (pending ``review_band_temperature``).
   * - 2
     - Lock asserts on a saturated loop. With band 15 0.5% slow, fb slips one edge in 200 cycles, four clean windows come well within 500 cycles, and cal_fail never rises.
     - serious
     - A phase test restarts the lock windows whenever UP and DN differ by more than about 1 ns in a cycle. An exhaustion case runs with band 15 saturated 0.5% slow.
     - Logic-bench cases with band 15 saturated 0.5% and 0.05% slow, with auto_recal set (row ``logic_bench``), and the model's saturated exhaust case under the bring-up code (row ``firmware_exhaust``).
