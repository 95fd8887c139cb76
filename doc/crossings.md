# Crossings

The sign-off corners pair slow process with hot and low supply, and fast process with cold and high supply. The specified range also allows the other pairings, so each block's shortest bench was run once at the crossings below, outside CI, by `make crossings` (`tools/crossings.py`, four runs side by side, one core each). The corners are defined in `crossings/corners.toml`, and `crossings/pll.toml` and `crossings/ring_osc.toml` add them to the sign-off configurations without changing a row.

| Crossing | Process | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | −40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| tt_rc_high | tt | 1.80 | 27 | high |
| tt_rc_low | tt | 1.80 | 27 | low |
| sf, fs | sf, fs | 1.80 | 27 | typical |

| Block | Bench | Crossings |
|---|---|---|
| ring_osc | ring (extracted ring, other blocks schematic) and ringcore (extracted core alone) | the first four |
| buffer | buffer, 10 mismatch samples | all six |
| vi | noise | the first four |
| cp, lf | preset | the first four |
| div23 | divider | the first four |
| bias | bias | the first four |
| pfd | pfd_late | the first four |
| cp | pump, 8 mismatch samples | ss_cold and ff_hot_low |
| current path and pump on the model | model | ss_cold |
| vreg | vreg | ss_cold and ff_hot_low |

## Results

The runs below were made by `make crossings` on 05369f1, which holds the repairs of the design review's findings 23 to 27. Every row of every bench is met at every crossing except two. The supply sensitivity misses its 0.05/V line at ss_cold as it does at the sign-off corners, and the preset bench's I_unit error is 1.38% at ff_hot_low against its 1% line. The second is listed in `signoff/pending` as crossing_preset_hot_low. The first stands with the row's own pending entry.

## Repairs at −40 °C and 1.71 V

The design review ran the blocks at ss, −40 °C and 1.71 V and found five of them out of their operating region there (findings 23 to 27). The table gives each finding's figure at ss_cold before the repair and after it.

| Finding | Figure at ss_cold | Before | After (05369f1) |
|---|---|---|---|
| 23, supply rejection | d ln f/d vdd at 750 MHz, model bench's free-running pair at vdd ± 10 mV | 1.682/V (model bench on 4b19e4e) | 0.215/V, against 0.05/V |
| 24, pump at the top of vctrl | worst UP to DN gap from 0.45 V to vdd − 0.4 V, pump bench | 44.5% at 1.28 V (nominal run on 53aa703) | 2.89% over 8 samples |
| 24, pump at the top of vctrl | model case from vctrl and vc1 at vdd − 0.4 V | not locked, vctrl stuck at 1.391 V (4b19e4e) | locked |
| 25, VI sinks | least V_DS − V_DSAT of the VI's sinks from 0.45 V to vdd − 0.5 V, noise bench | −0.020 V (1824c5e) | 0.121 V |
| 26, bias | largest d ln I_VI/d vdd over 1.71 to 1.89 V, bias bench | 1.555/V (bcd82eb), Mc_x 78 mV into triode | 0.047/V, Mc_x 225 mV out of triode |
| 27, fast port | I_unit's error at the first band count, preset bench | 7.99% (8e6eb5b) | 0.72% |

The supply figure fell by nearly eight times but still misses its line. At ss_cold the bias gives 0.047/V by itself, and the rest comes from the source legs' finite cascode gain and the VI's input mirror (`doc/notes/vi-supply-rejection.md`).

**Fast, hot and low supply, the preset.** At ff_hot_low I_unit is 1.38% off its settled value at the first band count. It was 1.37% after the bias redesign, before the VI's last two changes, and its cause has not been traced. The bias bench puts I_VI 0.45% off its final value 1 µs after en at this crossing. With α near 0.85 a 1.4% error in I_unit moves the ring about 1.2%, under half an edge of the search's 32-cycle count. The search itself has not been run at this crossing.

**Source headroom.** At ss_cold the 940 MHz point now exists on the extracted ring. VRING is 1.258 V against vdd − 0.45 V = 1.26 V and the source is 0.144 V out of triode, and at 750 MHz 1.224 V and 0.182 V. At ff_hot_low the source is 0.111 V out of triode at 940 MHz, with vcas following vgp 0.50 V down.

Over 10 samples the buffer's duty cycle stays between 46.86% (ss_cold) and 49.59% (ff_hot_low), and 47.41 to 48.96% at sf and fs, and the buffer draws at most 1.59 µA with en low (ff_hot_low). The divider counts every modulus at 1.3 times the ring's fastest frequency at each crossing (1543.6 MHz at ss_cold to 2072.1 MHz at tt_rc_low). The bias settles within 901.9 ns at worst (ss_cold), the late taps stay between 1.001 and 1.21 ns, and the pump's spur stays under −89 dBc.

## After the vmode hooks

vi's vmode input, the bias's i_reg and the ring's vring port changed those three blocks and the top after the runs above, so each block's shortest bench was run again at ss_cold and ff_hot_low with `signoff sim crossings/pll.toml BENCH --corner X` (schematic, the ring extracted). The ring, preset and noise runs were made on 03c81e8 and the bias runs on b83b4b6. Every row is met at both crossings, and every figure is within the bench's tolerance of the results above.

| Bench | Crossing | Figures |
|---|---|---|
| ring | ss_cold | f_low 195.6 MHz, f_high 1187.3 MHz, overlap 63.8%, f15_vmid 918.9 MHz, VRING 1.258 V at 940 MHz, source 0.144 V out of triode |
| ring | ff_hot_low | f_low 227.9 MHz, f_high 1438.9 MHz, overlap 79.5%, VRING 0.925 V at 940 MHz, source 0.111 V out of triode |
| preset | ss_cold | I_unit 0.73% off at the first band count |
| preset | ff_hot_low | I_unit 1.38% off at the first band count, the listed crossing_preset_hot_low (1.38% before the hooks) |
| noise | ss_cold | vi_source_noise 0.5371e-15/Hz, gate-line pole 246.9 MHz, vgp's load in vmode under 1 nA |
| noise | ff_hot_low | vi_source_noise 0.7525e-15/Hz, gate-line pole 181.0 MHz, vgp's load in vmode 9 nA |
| bias | ss_cold | settle 901.9 ns, d ln I/d vdd 0.04707/V, I_VI 24.52 uA |
| bias | ff_hot_low | settle 582 ns, d ln I/d vdd 0.03341/V, I_VI 16.29 uA |

## vreg

The regulation bench of vreg was run at both crossings on fe11d16 with `signoff sim crossings/pll.toml vreg --corner X` (schematic of bias, vi, buffer and vreg, the ring extracted). Its rows and their figures at the sign-off corners are in `doc/notes/vreg-design.md`.

| Crossing | Unity, lower of the two points | Margin | Current | Settle | Noise at 1 MHz | k ratio |
|---|---|---|---|---|---|---|
| ss_cold | 27.68 MHz, met | 59.1°, met | 0.409 mA, met | 0.234 mV, met | 17.36 nV/√Hz, missed | 1.408, met |
| ff_hot_low | 16.00 MHz, missed | 69.6°, met | 0.298 mA, met | 0.305 mV, met | 23.42 nV/√Hz, missed | 1.452, met |

The two misses are listed in `signoff/pending` under the rows themselves (pll:spec:vreg_loop_unity and pll:spec:vreg_noise). The unity frequency at ff_hot_low is as low as at ss because the unit current is as low there (16.2 µA).

## Every result

The table below is written by `tools/crossings.py` (`build/crossings/table.md`) from the logs of those runs. Status and figure are as `signoff sim` printed them, and each bench's own printed figures follow its rows.

| Block | Bench | Crossing | Exit | Row | Status | Figure |
|---|---|---|---|---|---|---|
| model (current path, pump) | model | ss_cold | 1 | jitter | met on the schematic | 4.253 ps (at most 12) |
| model (current path, pump) | model | ss_cold | 1 | jitter_typical | met on the schematic | 4.253 ps (at most 10) |
| model (current path, pump) | model | ss_cold | 1 | ripple_jitter | measured on the schematic | 222.446 ps (no limit) |
| model (current path, pump) | model | ss_cold | 1 | bandwidth_n8 | met on the schematic | 2.472 MHz (at least 1.5, at most 3.5) |
| model (current path, pump) | model | ss_cold | 1 | bandwidth_n15 | met on the schematic | 2.274 MHz (at least 1.5, at most 3.5) |
| model (current path, pump) | model | ss_cold | 1 | phase_margin_n8 | met on the schematic | 62.06 deg (at least 50) |
| model (current path, pump) | model | ss_cold | 1 | phase_margin_n15 | met on the schematic | 63.24 deg (at least 50) |
| model (current path, pump) | model | ss_cold | 1 | cold_start | met on the schematic | 8.66 us (at most 25) |
| model (current path, pump) | model | ss_cold | 1 | firmware_lock | met on the schematic | 1 (at least 1) |
| model (current path, pump) | model | ss_cold | 1 | firmware_exhaust | met on the schematic | 1 (at least 1) |
| model (current path, pump) | model | ss_cold | 1 | supply_sensitivity | missed on the schematic | 0.215 1/V (at least -0.05, at most 0.05) |
| model (current path, pump) | model | ss_cold | 1 | bandwidth_held | met on the schematic | 1.71 MHz (at least 1.5, at most 3.5) |
| model (current path, pump) | model | ss_cold | 1 | phase_margin_held | met on the schematic | 62.78 deg (at least 50) |
| model (current path, pump) | model | ss_cold | 1 | top_start | met on the schematic | 1 (at least 1) |
| model (current path, pump) | model | ss_cold | 1 | (printed) | | vmid_v=0.8268, r_kohm=26.335, c1_pf=22.5, c2_pf=0.5712, pfd_reset_ps=285.3, pfd_gain=1.206, ref_late_ns=1.209, fb_late_ns=1.209, pump_mismatch_ppm=-13.7, shape_residual_pct=0.11, band8=3, vlock8_v=0.8595, kvco8_mhz_per_v=338.7, icp8_code=2, icp8_ua=14.57, bw8_mhz=2.472, pm8_deg=62.06, cold8_vctrl_v=0.8595, band15=11, vlock15_v=0.8171, kvco15_mhz_per_v=581.22, icp15_code=2, icp15_ua=14.57, bw15_mhz=2.274, pm15_deg=63.24, cold15_vctrl_v=0.8171, lock8_us=8.66, lock15_us=8.18, exhaust_slow_reported=1, exhaust_fast_reported=1 and 48 more |
| cp | pump | ss_cold | 0 | spur | met on the schematic | -89.48 dBc (at most -35), worst sample; 8 values from -95.34 to -89.48 |
| cp | pump | ss_cold | 0 | pump_match | met on the schematic | 2.894 % (at most 5), worst sample; 8 values from 0.643 to 2.894 |
| cp | pump | ss_cold | 0 | (printed) | | band=10..11(sigma 0.354), vmid_v=0.8234..0.8295(sigma 0.00279), f_vmid_mhz=723.87..755.4(sigma 10.6), vctrl_lock_v=0.8153..0.8707(sigma 0.0199), kvco_mhz_per_v=539.68..639.05(sigma 33.8), kappa_per_v=0.7196..0.8521(sigma 0.0451), icp_code=2, phase_offset_ps=-30.76..41.909(sigma 21.6), offset_position=0.436..1.232(sigma 0.25), pump_runs=1..2(sigma 0.463), zero_run_offset_ps=-30.63..41.82(sigma 21.6), zero_run_drift_uv=-0.5936..0.5336(sigma 0.362), ripple_uv=3.1078..5.6202(sigma 0.876), ripple_interp_uv=2.5815..5.8424(sigma 1.05), ripple_gap_db=-3.98..2.92(sigma 2.32), spur_dbc=-95.34..-89.48(sigma 1.86), match_code_low=2, match_code_high=4, updn_mismatch_pct=0.643..2.894(sigma 0.706), updn_worst_v=0.54..0.68(sigma 0.0573), updn_worst_code=2..4(sigma 1.04), ring_cpu_s=20.5..29.3(sigma 2.81), zero_run_cpu_s=9.8..15.8(sigma 2.21), match_cpu_s=5..7.9(sigma 0.858), cpu_s=60.6..112.8(sigma 21) |
| cp | pump | ff_hot_low | 0 | spur | met on the schematic | -89.19 dBc (at most -35), worst sample; 8 values from -101.5 to -89.19 |
| cp | pump | ff_hot_low | 0 | pump_match | met on the schematic | 2.364 % (at most 5), worst sample; 8 values from 0.556 to 2.364 |
| cp | pump | ff_hot_low | 0 | (printed) | | band=7..8(sigma 0.354), vmid_v=0.8277..0.8345(sigma 0.00302), f_vmid_mhz=721.51..758.49(sigma 12.1), vctrl_lock_v=0.8162..0.8775(sigma 0.0197), kvco_mhz_per_v=665.92..741.13(sigma 21.9), kappa_per_v=0.8879..0.9882(sigma 0.0292), icp_code=3..4(sigma 0.354), phase_offset_ps=-16.986..-6.321(sigma 3.85), offset_position=0.123..0.53(sigma 0.136), pump_runs=1, zero_run_offset_ps=-17.056..-6.461(sigma 3.83), zero_run_drift_uv=-0.1314..0.0749(sigma 0.0705), ripple_uv=1.1657..5.2156(sigma 1.4), ripple_interp_uv=0.768..5.3209(sigma 1.45), ripple_gap_db=-1.23..3.62(sigma 1.48), spur_dbc=-101.5..-89.19(sigma 4.61), match_code_low=2, match_code_high=4, updn_mismatch_pct=0.556..2.364(sigma 0.587), updn_worst_v=0.5..1.31(sigma 0.283), updn_worst_code=2..4(sigma 0.707), ring_cpu_s=22.1..37.2(sigma 4.95), zero_run_cpu_s=8.5..14(sigma 1.72), match_cpu_s=5..7.8(sigma 1.01), cpu_s=55.5..83.4(sigma 10.1) |
| ring_osc | ring | ss_cold | 0 | range_low | met on the schematic | 195.8 MHz (at most 400) |
| ring_osc | ring | ss_cold | 0 | range_high | met on the schematic | 1187.3 MHz (at least 750) |
| ring_osc | ring | ss_cold | 0 | band_overlap | met on the schematic | 63.9 % (at least 10) |
| ring_osc | ring | ss_cold | 0 | band0_vmid | met on the schematic | 234 MHz (at most 377) |
| ring_osc | ring | ss_cold | 0 | band15_vmid | met on the schematic | 919 MHz (at least 795) |
| ring_osc | ring | ss_cold | 0 | vring_headroom | met on the schematic | 1.258 V (at most 1.26) |
| ring_osc | ring | ss_cold | 0 | source_saturation | met on the schematic | 0.144 V (at least 0.1) |
| ring_osc | ring | ss_cold | 0 | (printed) | | f_low_mhz=195.8, f_high_mhz=1187.3, overlap_pct=63.9, f0_vmid_mhz=234, f15_vmid_mhz=919, band_750=14, f_750_mhz=748, vring_750_v=1.224, triode_margin_750_v=0.182, band_940=15, vctrl_940_v=0.857, f_940_mhz=940.4, vring_v=1.258, vgp_940_v=0.713, triode_margin_v=0.144 |
| ring_osc | ring | ff_hot_low | 0 | range_low | met on the schematic | 227.9 MHz (at most 400) |
| ring_osc | ring | ff_hot_low | 0 | range_high | met on the schematic | 1438.8 MHz (at least 750) |
| ring_osc | ring | ff_hot_low | 0 | band_overlap | met on the schematic | 79.5 % (at least 10) |
| ring_osc | ring | ff_hot_low | 0 | band0_vmid | met on the schematic | 318.1 MHz (at most 377) |
| ring_osc | ring | ff_hot_low | 0 | band15_vmid | met on the schematic | 1072.9 MHz (at least 795) |
| ring_osc | ring | ff_hot_low | 0 | vring_headroom | met on the schematic | 0.925 V (at most 1.26) |
| ring_osc | ring | ff_hot_low | 0 | source_saturation | met on the schematic | 0.111 V (at least 0.1) |
| ring_osc | ring | ff_hot_low | 0 | (printed) | | f_low_mhz=227.9, f_high_mhz=1438.8, overlap_pct=79.5, f0_vmid_mhz=318.1, f15_vmid_mhz=1072.9, band_750=14, f_750_mhz=748.9, vring_750_v=0.88, triode_margin_750_v=0.125, band_940=15, vctrl_940_v=0.693, f_940_mhz=941.3, vring_v=0.925, vgp_940_v=1.0972, triode_margin_v=0.111 |
| ring_osc | ring | tt_rc_high | 0 | range_low | met on the schematic | 184.6 MHz (at most 400) |
| ring_osc | ring | tt_rc_high | 0 | range_high | met on the schematic | 1305.6 MHz (at least 750) |
| ring_osc | ring | tt_rc_high | 0 | band_overlap | met on the schematic | 75.9 % (at least 10) |
| ring_osc | ring | tt_rc_high | 0 | band0_vmid | met on the schematic | 251.5 MHz (at most 377) |
| ring_osc | ring | tt_rc_high | 0 | band15_vmid | met on the schematic | 959.3 MHz (at least 795) |
| ring_osc | ring | tt_rc_high | 0 | vring_headroom | met on the schematic | 1.113 V (at most 1.26) |
| ring_osc | ring | tt_rc_high | 0 | source_saturation | met on the schematic | 0.145 V (at least 0.1) |
| ring_osc | ring | tt_rc_high | 0 | (printed) | | f_low_mhz=184.6, f_high_mhz=1305.6, overlap_pct=75.9, f0_vmid_mhz=251.5, f15_vmid_mhz=959.3, band_750=15, f_750_mhz=750, vring_750_v=1.076, triode_margin_750_v=0.153, band_940=15, vctrl_940_v=0.851, f_940_mhz=940.2, vring_v=1.113, vgp_940_v=0.9722, triode_margin_v=0.145 |
| ring_osc | ring | tt_rc_low | 0 | range_low | met on the schematic | 244.1 MHz (at most 400) |
| ring_osc | ring | tt_rc_low | 0 | range_high | met on the schematic | 1593.2 MHz (at least 750) |
| ring_osc | ring | tt_rc_low | 0 | band_overlap | met on the schematic | 74.2 % (at least 10) |
| ring_osc | ring | tt_rc_low | 0 | band0_vmid | met on the schematic | 323.9 MHz (at most 377) |
| ring_osc | ring | tt_rc_low | 0 | band15_vmid | met on the schematic | 1203.6 MHz (at least 795) |
| ring_osc | ring | tt_rc_low | 0 | vring_headroom | met on the schematic | 1.113 V (at most 1.26) |
| ring_osc | ring | tt_rc_low | 0 | source_saturation | met on the schematic | 0.145 V (at least 0.1) |
| ring_osc | ring | tt_rc_low | 0 | (printed) | | f_low_mhz=244.1, f_high_mhz=1593.2, overlap_pct=74.2, f0_vmid_mhz=323.9, f15_vmid_mhz=1203.6, band_750=10, f_750_mhz=749.8, vring_750_v=1.075, triode_margin_750_v=0.149, band_940=15, vctrl_940_v=0.492, f_940_mhz=938.5, vring_v=1.113, vgp_940_v=0.9726, triode_margin_v=0.145 |
| buffer | buffer | ss_cold | 0 | duty | met on the schematic | 46.86 % (at least 45, at most 55), worst sample; 10 values from 46.86 to 47.91 |
| buffer | buffer | ss_cold | 0 | buffer_off_current | met on the schematic | 1.434e-05 uA (at most 10), worst sample; 10 values from 1.42e-05 to 1.434e-05 |
| buffer | buffer | ss_cold | 0 | (printed) | | duty_pct=46.86..47.91(sigma 0.383), f_out_mhz=746.65..750.47(sigma 1.31), band=10..11(sigma 0.316), vctrl_v=0.805..0.8645(sigma 0.0202), div_duty_pct=47.62..48.93(sigma 0.38), off_current_ua=1.42e-05..1.434e-05(sigma 3.74e-08), div_off_current_ua=0.0005796..0.002343(sigma 0.000615), cpu_s=35.4..74.9(sigma 11.8) |
| buffer | buffer | ff_hot_low | 0 | duty | met on the schematic | 48.47 % (at least 45, at most 55), worst sample; 10 values from 48.47 to 49.59 |
| buffer | buffer | ff_hot_low | 0 | buffer_off_current | met on the schematic | 1.586 uA (at most 10), worst sample; 10 values from 1.431 to 1.586 |
| buffer | buffer | ff_hot_low | 0 | (printed) | | duty_pct=48.47..49.59(sigma 0.318), f_out_mhz=749.93..750.12(sigma 0.0648), band=8, vctrl_v=0.8016..0.8621(sigma 0.0187), div_duty_pct=49.17..49.87(sigma 0.234), off_current_ua=1.431..1.586(sigma 0.0558), div_off_current_ua=83.76..90.76(sigma 2.22), cpu_s=31.1..48.1(sigma 4.83) |
| buffer | buffer | tt_rc_high | 0 | duty | met on the schematic | 47.57 % (at least 45, at most 55), worst sample; 10 values from 47.57 to 48.54 |
| buffer | buffer | tt_rc_high | 0 | buffer_off_current | met on the schematic | 0.002082 uA (at most 10), worst sample; 10 values from 0.001701 to 0.002082 |
| buffer | buffer | tt_rc_high | 0 | (printed) | | duty_pct=47.57..48.54(sigma 0.287), f_out_mhz=748.04..748.49(sigma 0.156), band=9..10(sigma 0.316), vctrl_v=0.873..0.9237(sigma 0.0184), div_duty_pct=48.2..48.95(sigma 0.243), off_current_ua=0.001701..0.002082(sigma 0.000131), div_off_current_ua=44.41..50.44(sigma 2), cpu_s=35.1..50.6(sigma 5.21) |
| buffer | buffer | tt_rc_low | 0 | duty | met on the schematic | 47.58 % (at least 45, at most 55), worst sample; 10 values from 47.58 to 48.54 |
| buffer | buffer | tt_rc_low | 0 | buffer_off_current | met on the schematic | 0.002082 uA (at most 10), worst sample; 10 values from 0.001701 to 0.002082 |
| buffer | buffer | tt_rc_low | 0 | (printed) | | duty_pct=47.58..48.54(sigma 0.284), f_out_mhz=747.93..748.79(sigma 0.329), band=6..7(sigma 0.316), vctrl_v=0.8285..0.9011(sigma 0.0219), div_duty_pct=48.25..48.94(sigma 0.234), off_current_ua=0.001701..0.002082(sigma 0.000131), div_off_current_ua=44.41..50.44(sigma 2), cpu_s=34.3..48.5(sigma 5.02) |
| buffer | buffer | sf | 0 | duty | met on the schematic | 47.41 % (at least 45, at most 55), worst sample; 10 values from 47.41 to 48.34 |
| buffer | buffer | sf | 0 | buffer_off_current | met on the schematic | 0.0003676 uA (at most 10), worst sample; 10 values from 0.0002966 to 0.0003676 |
| buffer | buffer | sf | 0 | (printed) | | duty_pct=47.41..48.34(sigma 0.286), f_out_mhz=746.88..748.28(sigma 0.489), band=9..10(sigma 0.483), vctrl_v=0.8625..0.9245(sigma 0.0206), div_duty_pct=48.26..49.01(sigma 0.245), off_current_ua=0.0002966..0.0003676(sigma 2.52e-05), div_off_current_ua=49.09..118.6(sigma 20.9), cpu_s=30.9..45.3(sigma 5.02) |
| buffer | buffer | fs | 0 | duty | met on the schematic | 47.88 % (at least 45, at most 55), worst sample; 10 values from 47.88 to 48.96 |
| buffer | buffer | fs | 0 | buffer_off_current | met on the schematic | 0.008848 uA (at most 10), worst sample; 10 values from 0.007473 to 0.008848 |
| buffer | buffer | fs | 0 | (printed) | | duty_pct=47.88..48.96(sigma 0.307), f_out_mhz=748.66..749.2(sigma 0.174), band=7..8(sigma 0.483), vctrl_v=0.8486..0.919(sigma 0.0295), div_duty_pct=48.4..49.13(sigma 0.248), off_current_ua=0.007473..0.008848(sigma 0.000462), div_off_current_ua=49.11..55.39(sigma 2.03), cpu_s=33.5..46.8(sigma 4.27) |
| vi | noise | ss_cold | 0 | bias_current_noise | met on the schematic | 0.0003 1e-15/Hz (at most 1.2) |
| vi | noise | ss_cold | 0 | vi_current_noise | met on the schematic | 0.537 1e-15/Hz (at most 1.2) |
| vi | noise | ss_cold | 0 | vi_sink_margin | met on the schematic | 0.1212 V (at least 0.1) |
| vi | noise | ss_cold | 0 | (printed) | | bias_noise=0.0003, vi_source_noise=0.537, largest_device_pct=8.89, bench_noise=2.17e-06, i_unit_ua=83.55, vi_supply_ma=0.6152, i_unit_low_ratio=0.8209, i_unit_high_ratio=1.4002, gate_line_mhz=236.6, filter_khz=10.03, vi_sink_margin_v=0.1212 |
| vi | noise | ff_hot_low | 0 | bias_current_noise | met on the schematic | 0.0095 1e-15/Hz (at most 1.2) |
| vi | noise | ff_hot_low | 0 | vi_current_noise | met on the schematic | 0.7519 1e-15/Hz (at most 1.2) |
| vi | noise | ff_hot_low | 0 | vi_sink_margin | met on the schematic | 0.216 V (at least 0.1) |
| vi | noise | ff_hot_low | 0 | (printed) | | bias_noise=0.0095, vi_source_noise=0.7519, largest_device_pct=18.8, bench_noise=1.15e-05, i_unit_ua=78.2, vi_supply_ma=0.542, i_unit_low_ratio=0.6565, i_unit_high_ratio=1.4877, gate_line_mhz=167.9, filter_khz=12.64, vi_sink_margin_v=0.216 |
| vi | noise | tt_rc_high | 0 | bias_current_noise | met on the schematic | 0.0009 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_high | 0 | vi_current_noise | met on the schematic | 0.6128 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_high | 0 | vi_sink_margin | met on the schematic | 0.2052 V (at least 0.1) |
| vi | noise | tt_rc_high | 0 | (printed) | | bias_noise=0.0009, vi_source_noise=0.6128, largest_device_pct=12.06, bench_noise=3.95e-06, i_unit_ua=77.73, vi_supply_ma=0.5563, i_unit_low_ratio=0.709, i_unit_high_ratio=1.4778, gate_line_mhz=210, filter_khz=9.4, vi_sink_margin_v=0.2052 |
| vi | noise | tt_rc_low | 0 | bias_current_noise | met on the schematic | 0.0012 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_low | 0 | vi_current_noise | met on the schematic | 0.4681 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_low | 0 | vi_sink_margin | met on the schematic | 0.154 V (at least 0.1) |
| vi | noise | tt_rc_low | 0 | (printed) | | bias_noise=0.0012, vi_source_noise=0.4681, largest_device_pct=14.11, bench_noise=2.81e-06, i_unit_ua=103.3, vi_supply_ma=0.7381, i_unit_low_ratio=0.7277, i_unit_high_ratio=1.4628, gate_line_mhz=226.9, filter_khz=14.41, vi_sink_margin_v=0.154 |
| cp, lf | preset | ss_cold | 0 | preset_settled | met on the schematic | 0.4397 mV (at most 10) |
| cp, lf | preset | ss_cold | 0 | preset_unit_current | met on the schematic | 0.7223 % (at most 1) |
| cp, lf | preset | ss_cold | 0 | (printed) | | vmid_v=0.8266, vctrl_error_mv=0.4397, vc1_error_mv=0.5259, vctrl_ready_us=0.905, icp_port_v=0.4156, supply_ma=1.8928, i_unit_ua=83.539, i_unit_error_pct=0.7223 |
| cp, lf | preset | ff_hot_low | 1 | preset_settled | met on the schematic | 0.0012 mV (at most 10) |
| cp, lf | preset | ff_hot_low | 1 | preset_unit_current | missed on the schematic | 1.3832 % (at most 1) |
| cp, lf | preset | ff_hot_low | 1 | (printed) | | vmid_v=0.8313, vctrl_error_mv=0.0012, vc1_error_mv=0.0034, vctrl_ready_us=0.611, icp_port_v=0.708, supply_ma=1.7668, i_unit_ua=78.194, i_unit_error_pct=1.3832 |
| cp, lf | preset | tt_rc_high | 0 | preset_settled | met on the schematic | 0.0023 mV (at most 10) |
| cp, lf | preset | tt_rc_high | 0 | preset_unit_current | met on the schematic | 0.3669 % (at most 1) |
| cp, lf | preset | tt_rc_high | 0 | (printed) | | vmid_v=0.8741, vctrl_error_mv=0.0023, vc1_error_mv=0.005, vctrl_ready_us=0.684, icp_port_v=0.6326, supply_ma=1.7419, i_unit_ua=77.719, i_unit_error_pct=0.3669 |
| cp, lf | preset | tt_rc_low | 0 | preset_settled | met on the schematic | 0.0004 mV (at most 10) |
| cp, lf | preset | tt_rc_low | 0 | preset_unit_current | met on the schematic | 0.0728 % (at most 1) |
| cp, lf | preset | tt_rc_low | 0 | (printed) | | vmid_v=0.8739, vctrl_error_mv=0.0004, vc1_error_mv=0.0007, vctrl_ready_us=0.523, icp_port_v=0.6015, supply_ma=2.3216, i_unit_ua=103.29, i_unit_error_pct=0.0728 |
| div23 | divider | ss_cold | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | ss_cold | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_high_mhz=1187.4, f_test_mhz=1543.6, i_buffer_test_ma=0.521, i_div_test_ma=0.122, miscounts=0, cpu_s=42.5 |
| div23 | divider | ff_hot_low | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | ff_hot_low | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_high_mhz=1438.8, f_test_mhz=1870.5, i_buffer_test_ma=0.661, i_div_test_ma=0.169, miscounts=0, cpu_s=50.1 |
| div23 | divider | tt_rc_high | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | tt_rc_high | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_high_mhz=1305.6, f_test_mhz=1697.3, i_buffer_test_ma=0.62, i_div_test_ma=0.146, miscounts=0, cpu_s=41.1 |
| div23 | divider | tt_rc_low | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | tt_rc_low | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_high_mhz=1593.9, f_test_mhz=2072.1, i_buffer_test_ma=0.739, i_div_test_ma=0.178, miscounts=0, cpu_s=47.6 |
| bias | bias | ss_cold | 0 | bias_settled | met on the schematic | 901.9 ns (at most 1000) |
| bias | bias | ss_cold | 0 | bias_supply_sensitivity | met on the schematic | 0.04707 1/V (at most 0.05) |
| bias | bias | ss_cold | 0 | (printed) | | i_vi_ua=24.52, i_cp_ua=12.32, i_vi_1us_pct=-0.2648, settle_ns=901.9, vmid_error_mv=-4.293, vctrl_1us_mv=-3.362, vc1_1us_mv=-6.24, idd_start_peak_ua=385.5, vmid_load_mv=-15.78, vmid_load_ua=16.22, idd_ua=67.24, idd_off_na=0.07407, i_off_na=0.0024, filter_khz=10.44, i_vi_m40c_ua=24.66, i_cp_m40c_ua=12.33, i_vi_27c_ua=20.59, i_cp_27c_ua=10.3, i_vi_125c_ua=15.12, i_cp_125c_ua=7.572, i_vi_low_pct=-0.1602, i_cp_low_pct=-0.1606, i_vi_noise_10k_per_hz=6.524e-13, i_vi_noise_1m_per_hz=5.209e-15, i_vi_noise_10m_per_hz=4.788e-15, mc_x_margin_mv=225.4, quarter_margin_mv=137.8, i_vi_supply_per_v=0.04707, i_cp_supply_per_v=0.03796, supply_slope_per_v=0.04707 |
| bias | bias | ff_hot_low | 0 | bias_settled | met on the schematic | 577 ns (at most 1000) |
| bias | bias | ff_hot_low | 0 | bias_supply_sensitivity | met on the schematic | 0.03341 1/V (at most 0.05) |
| bias | bias | ff_hot_low | 0 | (printed) | | i_vi_ua=16.29, i_cp_ua=8.147, i_vi_1us_pct=0.4498, settle_ns=577, vmid_error_mv=0.2725, vctrl_1us_mv=-0.01805, vc1_1us_mv=-0.025, idd_start_peak_ua=344.6, vmid_load_mv=-32.61, vmid_load_ua=18.27, idd_ua=59.64, idd_off_na=392.9, i_off_na=2.815, filter_khz=21.51, i_vi_m40c_ua=28.02, i_cp_m40c_ua=14.01, i_vi_27c_ua=22.99, i_cp_27c_ua=11.49, i_vi_125c_ua=16.24, i_cp_125c_ua=8.151, i_vi_low_pct=-0.2759, i_cp_low_pct=-0.2771, i_vi_noise_10k_per_hz=2.543e-12, i_vi_noise_1m_per_hz=1.771e-14, i_vi_noise_10m_per_hz=1.658e-14, mc_x_margin_mv=847, quarter_margin_mv=110.6, i_vi_supply_per_v=0.03341, i_cp_supply_per_v=0.03296, supply_slope_per_v=0.03341 |
| bias | bias | tt_rc_high | 0 | bias_settled | met on the schematic | 835.3 ns (at most 1000) |
| bias | bias | tt_rc_high | 0 | bias_supply_sensitivity | met on the schematic | 0.0337 1/V (at most 0.05) |
| bias | bias | tt_rc_high | 0 | (printed) | | i_vi_ua=18.66, i_cp_ua=9.355, i_vi_1us_pct=-0.01414, settle_ns=835.3, vmid_error_mv=-0.5819, vctrl_1us_mv=-0.1161, vc1_1us_mv=-0.1955, idd_start_peak_ua=353.9, vmid_load_mv=-21.73, vmid_load_ua=16.03, idd_ua=56.77, idd_off_na=0.2991, i_off_na=0.007631, filter_khz=9.81, i_vi_m40c_ua=22.71, i_cp_m40c_ua=11.35, i_vi_27c_ua=18.72, i_cp_27c_ua=9.36, i_vi_125c_ua=13.38, i_cp_125c_ua=6.704, i_vi_low_pct=-0.187, i_cp_low_pct=-0.1871, i_vi_noise_10k_per_hz=1.052e-12, i_vi_noise_1m_per_hz=9.702e-15, i_vi_noise_10m_per_hz=9.252e-15, mc_x_margin_mv=614.3, quarter_margin_mv=133.4, i_vi_supply_per_v=0.0305, i_cp_supply_per_v=0.03017, supply_slope_per_v=0.0337 |
| bias | bias | tt_rc_low | 0 | bias_settled | met on the schematic | 554.3 ns (at most 1000) |
| bias | bias | tt_rc_low | 0 | bias_supply_sensitivity | met on the schematic | 0.03411 1/V (at most 0.05) |
| bias | bias | tt_rc_low | 0 | (printed) | | i_vi_ua=25.59, i_cp_ua=12.81, i_vi_1us_pct=0.1103, settle_ns=554.3, vmid_error_mv=-0.832, vctrl_1us_mv=-0.0004335, vc1_1us_mv=-0.0006109, idd_start_peak_ua=367.3, vmid_load_mv=-21.81, vmid_load_ua=21.39, idd_ua=77.91, idd_off_na=0.2974, i_off_na=0.007631, filter_khz=16.42, i_vi_m40c_ua=30.84, i_cp_m40c_ua=15.42, i_vi_27c_ua=25.64, i_cp_27c_ua=12.82, i_vi_125c_ua=18.63, i_cp_125c_ua=9.332, i_vi_low_pct=-0.2118, i_cp_low_pct=-0.2122, i_vi_noise_10k_per_hz=1.223e-12, i_vi_noise_1m_per_hz=7.463e-15, i_vi_noise_10m_per_hz=6.616e-15, mc_x_margin_mv=564.3, quarter_margin_mv=125.1, i_vi_supply_per_v=0.03004, i_cp_supply_per_v=0.02953, supply_slope_per_v=0.03411 |
| pfd | pfd_late | ss_cold | 0 | late_tap | met on the schematic | 1.21 ns (at least 0.6, at most 1.6) |
| pfd | pfd_late | ss_cold | 0 | late_tap_mismatch | met on the schematic | 0.1 ps (at most 20) |
| pfd | pfd_late | ss_cold | 0 | (printed) | | ref_late_ns=1.21, fb_late_ns=1.21, late_mismatch_ps=0.1 |
| pfd | pfd_late | ff_hot_low | 0 | late_tap | met on the schematic | 1.061 ns (at least 0.6, at most 1.6) |
| pfd | pfd_late | ff_hot_low | 0 | late_tap_mismatch | met on the schematic | 0.1 ps (at most 20) |
| pfd | pfd_late | ff_hot_low | 0 | (printed) | | ref_late_ns=1.061, fb_late_ns=1.061, late_mismatch_ps=0.1 |
| pfd | pfd_late | tt_rc_high | 0 | late_tap | met on the schematic | 1.001 ns (at least 0.6, at most 1.6) |
| pfd | pfd_late | tt_rc_high | 0 | late_tap_mismatch | met on the schematic | 0.1 ps (at most 20) |
| pfd | pfd_late | tt_rc_high | 0 | (printed) | | ref_late_ns=1.001, fb_late_ns=1.001, late_mismatch_ps=0.1 |
| pfd | pfd_late | tt_rc_low | 0 | late_tap | met on the schematic | 1.001 ns (at least 0.6, at most 1.6) |
| pfd | pfd_late | tt_rc_low | 0 | late_tap_mismatch | met on the schematic | 0.1 ps (at most 20) |
| pfd | pfd_late | tt_rc_low | 0 | (printed) | | ref_late_ns=1.001, fb_late_ns=1.001, late_mismatch_ps=0.1 |
| ring_osc (drawn) | ringcore | ss_cold | 0 | core_span | met | 3.964 (at least 1.875) |
| ring_osc (drawn) | ringcore | ss_cold | 0 | (printed) | | vgp_v=0.7365, vcas_v=0.1368, f0_mhz=210.6, f15_mhz=834.9, span_ratio=3.964 |
| ring_osc (drawn) | ringcore | ff_hot_low | 0 | core_span | met | 3.364 (at least 1.875) |
| ring_osc (drawn) | ringcore | ff_hot_low | 0 | (printed) | | vgp_v=1.0634, vcas_v=0.5658, f0_mhz=318.4, f15_mhz=1071.2, span_ratio=3.364 |
| ring_osc (drawn) | ringcore | tt_rc_high | 0 | core_span | met | 3.81 (at least 1.875) |
| ring_osc (drawn) | ringcore | tt_rc_high | 0 | (printed) | | vgp_v=0.9737, vcas_v=0.4192, f0_mhz=246.8, f15_mhz=940.2, span_ratio=3.81 |
| ring_osc (drawn) | ringcore | tt_rc_low | 0 | core_span | met | 3.81 (at least 1.875) |
| ring_osc (drawn) | ringcore | tt_rc_low | 0 | (printed) | | vgp_v=0.9737, vcas_v=0.4192, f0_mhz=246.8, f15_mhz=940.2, span_ratio=3.81 |
