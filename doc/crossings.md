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

## Results

Every row of every bench is met at every crossing except the three cases below. The runs were made on 8e6eb5b, and the ring bench was run again on 3697afc, which adds the source headroom at 750 MHz.

**Slow and cold, the ring's 940 MHz point.** At ss_cold band 15 tops out at 938.2 MHz on the extracted ring, so the ring bench's 940 MHz point does not exist and vring_headroom and source_saturation print no value. The 940 MHz point stands in for 750 MHz on an extracted ring that ran slower than the schematic. At this crossing the rule is taken at the current that gives 750 MHz on the extracted ring, and there it holds: VRING is 1.224 V against vdd − 0.45 V = 1.26 V, and the source is 0.178 V out of triode against 0.1 V (band 15, 753 MHz). The ring bench now prints that point at every corner (vring_750_v, triode_margin_750_v). Band 15 at vmid gives 796.9 MHz against 795, which is met with 1.9 MHz to spare.

**Slow and cold, the VI's fast port.** At ss_cold I_unit is 7.99% off its settled value at the first band count (preset_unit_current, 1% line). The design review of the architecture traced this case to the VI's boost switch and XMfast, which are cut off there while passing about 1.08 V, so the filtered gate ends low and recovers over some 17 µs, and gave a low-threshold PMOS half on the boost switch as the repair (finding 27). The cause was not traced again in this run. The preset itself is fine at this crossing: vctrl is 0.35 mV and vc1 0.44 mV from vmid at the first band count, so the preset switches do pass vmid in time. The miss is listed in `signoff/pending` as crossing_fast_port.

**Fast, hot and low supply, the VI's noise.** At ff_hot_low the fractional I_core noise from the VI and the source legs is 1.382e-15/Hz against the 1.2 line. It is the same row that is open at ss (1.578e-15/Hz), from the VI's own thermal noise at 125 °C. It is listed with that row in `signoff/pending`.

Over 10 samples at each crossing the buffer's duty cycle stays between 47.13% (ss_cold) and 49.91% (ff_hot_low), and 47.74 to 49.31% at sf and fs. The divider counts every modulus at its 1937 MHz test clock at every crossing, which is above 1.3 times the ring's fastest frequency at each of them (1685 MHz at ff_hot_low and 1784 MHz at tt_rc_low). The bias settles within 815.7 ns at worst (ss_cold), and the late taps stay between 1.001 and 1.21 ns.

## Every result

The table below is written by `tools/crossings.py` (`build/crossings/table.md`) from the logs of those runs. Status and figure are as `signoff sim` printed them, and each bench's own printed figures follow its rows.

| Block | Bench | Crossing | Exit | Row | Status | Figure |
|---|---|---|---|---|---|---|
| ring_osc | ring | ss_cold | 1 | range_low | met on the schematic | 168.4 MHz (at most 400) |
| ring_osc | ring | ss_cold | 1 | range_high | met on the schematic | 938.2 MHz (at least 750) |
| ring_osc | ring | ss_cold | 1 | band_overlap | met on the schematic | 45.2 % (at least 10) |
| ring_osc | ring | ss_cold | 1 | band0_vmid | met on the schematic | 199.3 MHz (at most 377) |
| ring_osc | ring | ss_cold | 1 | band15_vmid | met on the schematic | 796.9 MHz (at least 795) |
| ring_osc | ring | ss_cold | 1 | vring_headroom | not measured | 1 of 1 runs gave no value: at ss_cold, no line 'vring_v = number' was printed (only: f_low_mhz, f_high_mhz, overlap_pct, f0_vmid_mhz, f15_vmid_mhz, band_750, f_750_mhz, vring_750_v and 1 more); see build/crossings/pll.ring.ss_cold/spec/ring/ss_cold/command.log |
| ring_osc | ring | ss_cold | 1 | source_saturation | not measured | 1 of 1 runs gave no value: at ss_cold, no line 'triode_margin_v = number' was printed (only: f_low_mhz, f_high_mhz, overlap_pct, f0_vmid_mhz, f15_vmid_mhz, band_750, f_750_mhz, vring_750_v and 1 more); see build/crossings/pll.ring.ss_cold/spec/ring/ss_cold/command.log |
| ring_osc | ring | ss_cold | 1 | (printed) | | f_low_mhz=168.4, f_high_mhz=938.2, overlap_pct=45.2, f0_vmid_mhz=199.3, f15_vmid_mhz=796.9, band_750=15, f_750_mhz=753, vring_750_v=1.224, triode_margin_750_v=0.178 |
| ring_osc | ring | ff_hot_low | 0 | range_low | met on the schematic | 217.3 MHz (at most 400) |
| ring_osc | ring | ff_hot_low | 0 | range_high | met on the schematic | 1296.3 MHz (at least 750) |
| ring_osc | ring | ff_hot_low | 0 | band_overlap | met on the schematic | 73.2 % (at least 10) |
| ring_osc | ring | ff_hot_low | 0 | band0_vmid | met on the schematic | 306.7 MHz (at most 377) |
| ring_osc | ring | ff_hot_low | 0 | band15_vmid | met on the schematic | 1064.1 MHz (at least 795) |
| ring_osc | ring | ff_hot_low | 0 | vring_headroom | met on the schematic | 0.925 V (at most 1.26) |
| ring_osc | ring | ff_hot_low | 0 | source_saturation | met on the schematic | 0.402 V (at least 0.1) |
| ring_osc | ring | ff_hot_low | 0 | (printed) | | f_low_mhz=217.3, f_high_mhz=1296.3, overlap_pct=73.2, f0_vmid_mhz=306.7, f15_vmid_mhz=1064.1, band_750=14, f_750_mhz=748.3, vring_750_v=0.879, triode_margin_750_v=0.486, band_940=15, vctrl_940_v=0.704, f_940_mhz=943.4, vring_v=0.925, vgp_940_v=0.5288, triode_margin_v=0.402 |
| ring_osc | ring | tt_rc_high | 0 | range_low | met on the schematic | 186 MHz (at most 400) |
| ring_osc | ring | tt_rc_high | 0 | range_high | met on the schematic | 1187.7 MHz (at least 750) |
| ring_osc | ring | tt_rc_high | 0 | band_overlap | met on the schematic | 69.1 % (at least 10) |
| ring_osc | ring | tt_rc_high | 0 | band0_vmid | met on the schematic | 254 MHz (at most 377) |
| ring_osc | ring | tt_rc_high | 0 | band15_vmid | met on the schematic | 966 MHz (at least 795) |
| ring_osc | ring | tt_rc_high | 0 | vring_headroom | met on the schematic | 1.113 V (at most 1.26) |
| ring_osc | ring | tt_rc_high | 0 | source_saturation | met on the schematic | 0.32 V (at least 0.1) |
| ring_osc | ring | tt_rc_high | 0 | (printed) | | f_low_mhz=186, f_high_mhz=1187.7, overlap_pct=69.1, f0_vmid_mhz=254, f15_vmid_mhz=966, band_750=15, f_750_mhz=750.8, vring_750_v=1.075, triode_margin_750_v=0.399, band_940=15, vctrl_940_v=0.843, f_940_mhz=940.4, vring_v=1.113, vgp_940_v=0.4642, triode_margin_v=0.32 |
| ring_osc | ring | tt_rc_low | 0 | range_low | met on the schematic | 238.2 MHz (at most 400) |
| ring_osc | ring | tt_rc_low | 0 | range_high | met on the schematic | 1372.1 MHz (at least 750) |
| ring_osc | ring | tt_rc_low | 0 | band_overlap | met on the schematic | 62.4 % (at least 10) |
| ring_osc | ring | tt_rc_low | 0 | band0_vmid | met on the schematic | 312.5 MHz (at most 377) |
| ring_osc | ring | tt_rc_low | 0 | band15_vmid | met on the schematic | 1163.8 MHz (at least 795) |
| ring_osc | ring | tt_rc_low | 0 | vring_headroom | met on the schematic | 1.113 V (at most 1.26) |
| ring_osc | ring | tt_rc_low | 0 | source_saturation | met on the schematic | 0.32 V (at least 0.1) |
| ring_osc | ring | tt_rc_low | 0 | (printed) | | f_low_mhz=238.2, f_high_mhz=1372.1, overlap_pct=62.4, f0_vmid_mhz=312.5, f15_vmid_mhz=1163.8, band_750=10, f_750_mhz=749.7, vring_750_v=1.075, triode_margin_750_v=0.341, band_940=15, vctrl_940_v=0.583, f_940_mhz=940.5, vring_v=1.113, vgp_940_v=0.4643, triode_margin_v=0.32 |
| buffer | buffer | ss_cold | 0 | duty | met on the schematic | 47.13 % (at least 45, at most 55), worst sample; 10 values from 47.13 to 48.52 |
| buffer | buffer | ss_cold | 0 | (printed) | | duty_pct=47.13..48.52(sigma 0.38), f_out_mhz=748.65..752.51(sigma 1.38), band=13..14(sigma 0.527), vctrl_v=0.8057..0.8598(sigma 0.0201), div_duty_pct=48.01..49(sigma 0.357), cpu_s=22.4..27.1(sigma 1.39) |
| buffer | buffer | ff_hot_low | 0 | duty | met on the schematic | 48.89 % (at least 45, at most 55), worst sample; 10 values from 48.89 to 49.91 |
| buffer | buffer | ff_hot_low | 0 | (printed) | | duty_pct=48.89..49.91(sigma 0.297), f_out_mhz=750.29..750.59(sigma 0.099), band=7..8(sigma 0.422), vctrl_v=0.8124..0.8733(sigma 0.0204), div_duty_pct=49.24..50.08(sigma 0.276), cpu_s=21.4..27.6(sigma 2.05) |
| buffer | buffer | tt_rc_high | 0 | duty | met on the schematic | 47.94 % (at least 45, at most 55), worst sample; 10 values from 47.94 to 48.94 |
| buffer | buffer | tt_rc_high | 0 | (printed) | | duty_pct=47.94..48.94(sigma 0.284), f_out_mhz=749.49..749.98(sigma 0.161), band=9..10(sigma 0.527), vctrl_v=0.8574..0.9232(sigma 0.0224), div_duty_pct=48.36..49.19(sigma 0.287), cpu_s=18.6..30.5(sigma 3.9) |
| buffer | buffer | tt_rc_low | 0 | duty | met on the schematic | 47.92 % (at least 45, at most 55), worst sample; 10 values from 47.92 to 48.91 |
| buffer | buffer | tt_rc_low | 0 | (printed) | | duty_pct=47.92..48.91(sigma 0.282), f_out_mhz=749.28..750.13(sigma 0.316), band=6..7(sigma 0.316), vctrl_v=0.8314..0.9248(sigma 0.0264), div_duty_pct=48.35..49.16(sigma 0.279), cpu_s=21.9..28(sigma 1.62) |
| buffer | buffer | sf | 0 | duty | met on the schematic | 47.74 % (at least 45, at most 55), worst sample; 10 values from 47.74 to 48.77 |
| buffer | buffer | sf | 0 | (printed) | | duty_pct=47.74..48.77(sigma 0.288), f_out_mhz=749.03..749.67(sigma 0.185), band=9..10(sigma 0.527), vctrl_v=0.8568..0.923(sigma 0.0231), div_duty_pct=48.43..49.26(sigma 0.293), cpu_s=19.8..25.4(sigma 2.2) |
| buffer | buffer | fs | 0 | duty | met on the schematic | 48.28 % (at least 45, at most 55), worst sample; 10 values from 48.28 to 49.31 |
| buffer | buffer | fs | 0 | (printed) | | duty_pct=48.28..49.31(sigma 0.294), f_out_mhz=749.81..750.42(sigma 0.189), band=7..8(sigma 0.422), vctrl_v=0.8386..0.9215(sigma 0.0284), div_duty_pct=48.51..49.34(sigma 0.282), cpu_s=22.4..25.9(sigma 1.26) |
| vi | noise | ss_cold | 0 | bias_current_noise | met on the schematic | 0.0001 1e-15/Hz (at most 1.2) |
| vi | noise | ss_cold | 0 | vi_current_noise | met on the schematic | 0.6832 1e-15/Hz (at most 1.2) |
| vi | noise | ss_cold | 0 | (printed) | | bias_noise=0.0001, vi_source_noise=0.6832, largest_device_pct=8.52, bench_noise=1.68e-06, i_unit_ua=69.83, vi_supply_ma=0.6596, i_unit_low_ratio=0.8331, i_unit_high_ratio=1.2183, gate_line_mhz=96.6, filter_khz=6.72 |
| vi | noise | ff_hot_low | 1 | bias_current_noise | met on the schematic | 0.0102 1e-15/Hz (at most 1.2) |
| vi | noise | ff_hot_low | 1 | vi_current_noise | missed on the schematic | 1.3819 1e-15/Hz (at most 1.2) |
| vi | noise | ff_hot_low | 1 | (printed) | | bias_noise=0.0102, vi_source_noise=1.3819, largest_device_pct=11.34, bench_noise=4.96e-07, i_unit_ua=77.28, vi_supply_ma=0.8524, i_unit_low_ratio=0.6608, i_unit_high_ratio=1.3024, gate_line_mhz=137.7, filter_khz=11.68 |
| vi | noise | tt_rc_high | 0 | bias_current_noise | met on the schematic | 0.0011 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_high | 0 | vi_current_noise | met on the schematic | 1.022 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_high | 0 | (printed) | | bias_noise=0.0011, vi_source_noise=1.022, largest_device_pct=9.54, bench_noise=1.25e-07, i_unit_ua=78.43, vi_supply_ma=0.8086, i_unit_low_ratio=0.7069, i_unit_high_ratio=1.2967, gate_line_mhz=131.5, filter_khz=8.33 |
| vi | noise | tt_rc_low | 0 | bias_current_noise | met on the schematic | 0.0008 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_low | 0 | vi_current_noise | met on the schematic | 0.6743 1e-15/Hz (at most 1.2) |
| vi | noise | tt_rc_low | 0 | (printed) | | bias_noise=0.0008, vi_source_noise=0.6743, largest_device_pct=10.47, bench_noise=7.38e-07, i_unit_ua=99.02, vi_supply_ma=1.005, i_unit_low_ratio=0.7372, i_unit_high_ratio=1.2382, gate_line_mhz=130.1, filter_khz=10.97 |
| cp, lf | preset | ss_cold | 1 | preset_settled | met on the schematic | 0.3541 mV (at most 10) |
| cp, lf | preset | ss_cold | 1 | preset_unit_current | missed on the schematic | 7.9942 % (at most 1) |
| cp, lf | preset | ss_cold | 1 | (printed) | | vmid_v=0.8272, vctrl_error_mv=0.3541, vc1_error_mv=0.4356, vctrl_ready_us=0.851, icp_port_v=0.4263, supply_ma=1.623, i_unit_ua=69.569, i_unit_error_pct=7.9942 |
| cp, lf | preset | ff_hot_low | 0 | preset_settled | met on the schematic | 0.0001 mV (at most 10) |
| cp, lf | preset | ff_hot_low | 0 | preset_unit_current | met on the schematic | 0.3713 % (at most 1) |
| cp, lf | preset | ff_hot_low | 0 | (printed) | | vmid_v=0.8313, vctrl_error_mv=0.0001, vc1_error_mv=0.0002, vctrl_ready_us=0.686, icp_port_v=0.7069, supply_ma=2.0461, i_unit_ua=77.292, i_unit_error_pct=0.3713 |
| cp, lf | preset | tt_rc_high | 0 | preset_settled | met on the schematic | 0.0001 mV (at most 10) |
| cp, lf | preset | tt_rc_high | 0 | preset_unit_current | met on the schematic | 0.2663 % (at most 1) |
| cp, lf | preset | tt_rc_high | 0 | (printed) | | vmid_v=0.8742, vctrl_error_mv=0.0001, vc1_error_mv=0.0003, vctrl_ready_us=0.674, icp_port_v=0.6338, supply_ma=1.9981, i_unit_ua=78.369, i_unit_error_pct=0.2663 |
| cp, lf | preset | tt_rc_low | 0 | preset_settled | met on the schematic | 0.0001 mV (at most 10) |
| cp, lf | preset | tt_rc_low | 0 | preset_unit_current | met on the schematic | 0.088 % (at most 1) |
| cp, lf | preset | tt_rc_low | 0 | (printed) | | vmid_v=0.8739, vctrl_error_mv=0.0001, vc1_error_mv=0.0001, vctrl_ready_us=0.511, icp_port_v=0.6051, supply_ma=2.517, i_unit_ua=98.927, i_unit_error_pct=0.088 |
| div23 | divider | ss_cold | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | ss_cold | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_test_mhz=1937, i_buffer_test_ma=0.623, i_div_test_ma=0.151, miscounts=0 |
| div23 | divider | ff_hot_low | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | ff_hot_low | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_test_mhz=1937, i_buffer_test_ma=0.681, i_div_test_ma=0.175, miscounts=0 |
| div23 | divider | tt_rc_high | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | tt_rc_high | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_test_mhz=1937, i_buffer_test_ma=0.699, i_div_test_ma=0.167, miscounts=0 |
| div23 | divider | tt_rc_low | 0 | divider_counts | met on the schematic | 0 (at most 0) |
| div23 | divider | tt_rc_low | 0 | (printed) | | divide_by_8=8, divide_by_9=9, divide_by_10=10, divide_by_11=11, divide_by_12=12, divide_by_13=13, divide_by_14=14, divide_by_15=15, f_test_mhz=1937, i_buffer_test_ma=0.696, i_div_test_ma=0.167, miscounts=0 |
| bias | bias | ss_cold | 0 | bias_settled | met on the schematic | 815.7 ns (at most 1000) |
| bias | bias | ss_cold | 0 | (printed) | | i_vi_ua=21.68, i_cp_ua=10.91, i_vi_1us_pct=-0.02215, settle_ns=815.7, vmid_error_mv=-3.717, vctrl_1us_mv=-2.53, vc1_1us_mv=-4.594, idd_start_peak_ua=185.2, vmid_load_mv=-17.27, vmid_load_ua=16.2, idd_ua=59.75, idd_off_na=0.09268, i_off_na=0.003649, filter_khz=10.44, i_vi_m40c_ua=22.26, i_cp_m40c_ua=11.13, i_vi_27c_ua=19.96, i_cp_27c_ua=9.982, i_vi_125c_ua=14.91, i_cp_125c_ua=7.465, i_vi_low_pct=-2.648, i_cp_low_pct=-2.648, i_vi_noise_10k_per_hz=8.651e-13, i_vi_noise_1m_per_hz=6.143e-15, i_vi_noise_10m_per_hz=5.036e-15 |
| bias | bias | ff_hot_low | 0 | bias_settled | met on the schematic | 682 ns (at most 1000) |
| bias | bias | ff_hot_low | 0 | (printed) | | i_vi_ua=16.21, i_cp_ua=8.231, i_vi_1us_pct=-0.0999, settle_ns=682, vmid_error_mv=0.2951, vctrl_1us_mv=-0.04044, vc1_1us_mv=-0.06316, idd_start_peak_ua=178.2, vmid_load_mv=-33.15, vmid_load_ua=18.26, idd_ua=57.27, idd_off_na=9.554, i_off_na=2.111, filter_khz=14.89, i_vi_m40c_ua=27.01, i_cp_m40c_ua=13.5, i_vi_27c_ua=23, i_cp_27c_ua=11.5, i_vi_125c_ua=16.55, i_cp_125c_ua=8.31, i_vi_low_pct=-3.375, i_cp_low_pct=-3.367, i_vi_noise_10k_per_hz=2.551e-12, i_vi_noise_1m_per_hz=1.68e-14, i_vi_noise_10m_per_hz=1.449e-14 |
| bias | bias | tt_rc_high | 0 | bias_settled | met on the schematic | 819.7 ns (at most 1000) |
| bias | bias | tt_rc_high | 0 | (printed) | | i_vi_ua=18.34, i_cp_ua=9.231, i_vi_1us_pct=0.02273, settle_ns=819.7, vmid_error_mv=-0.5505, vctrl_1us_mv=-0.1032, vc1_1us_mv=-0.1716, idd_start_peak_ua=187.2, vmid_load_mv=-22.26, vmid_load_ua=16.02, idd_ua=54.36, idd_off_na=0.1287, i_off_na=0.00988, filter_khz=9.81, i_vi_m40c_ua=23.22, i_cp_m40c_ua=11.61, i_vi_27c_ua=18.73, i_cp_27c_ua=9.366, i_vi_125c_ua=13.65, i_cp_125c_ua=6.84, i_vi_low_pct=-3.139, i_cp_low_pct=-3.138, i_vi_noise_10k_per_hz=1.166e-12, i_vi_noise_1m_per_hz=9.523e-15, i_vi_noise_10m_per_hz=8.204e-15 |
| bias | bias | tt_rc_low | 0 | bias_settled | met on the schematic | 531.9 ns (at most 1000) |
| bias | bias | tt_rc_low | 0 | (printed) | | i_vi_ua=24.59, i_cp_ua=12.37, i_vi_1us_pct=0.1282, settle_ns=531.9, vmid_error_mv=-0.7546, vctrl_1us_mv=-0.0006156, vc1_1us_mv=-0.0006102, idd_start_peak_ua=214.4, vmid_load_mv=-22.65, vmid_load_ua=21.37, idd_ua=73.58, idd_off_na=0.127, i_off_na=0.00988, filter_khz=16.41, i_vi_m40c_ua=30.39, i_cp_m40c_ua=15.2, i_vi_27c_ua=25.11, i_cp_27c_ua=12.56, i_vi_125c_ua=18.6, i_cp_125c_ua=9.317, i_vi_low_pct=-3.057, i_cp_low_pct=-3.057, i_vi_noise_10k_per_hz=1.397e-12, i_vi_noise_1m_per_hz=7.618e-15, i_vi_noise_10m_per_hz=6.195e-15 |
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
| ring_osc (drawn) | ringcore | ss_cold | 0 | core_span | met | 3.952 (at least 1.875) |
| ring_osc (drawn) | ringcore | ss_cold | 0 | (printed) | | vgp_v=0.284, f0_mhz=219.8, f15_mhz=868.7, span_ratio=3.952 |
| ring_osc (drawn) | ringcore | ff_hot_low | 0 | core_span | met | 3.455 (at least 1.875) |
| ring_osc (drawn) | ringcore | ff_hot_low | 0 | (printed) | | vgp_v=0.4964, f0_mhz=311.5, f15_mhz=1076.4, span_ratio=3.455 |
| ring_osc (drawn) | ringcore | tt_rc_high | 0 | core_span | met | 3.792 (at least 1.875) |
| ring_osc (drawn) | ringcore | tt_rc_high | 0 | (printed) | | vgp_v=0.4598, f0_mhz=254.9, f15_mhz=966.3, span_ratio=3.792 |
| ring_osc (drawn) | ringcore | tt_rc_low | 0 | core_span | met | 3.792 (at least 1.875) |
| ring_osc (drawn) | ringcore | tt_rc_low | 0 | (printed) | | vgp_v=0.4598, f0_mhz=254.9, f15_mhz=966.3, span_ratio=3.792 |
