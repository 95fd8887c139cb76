# Bring-up code and its co-simulation harness

The bring-up code is a small C99 library (`firmware/bringup.c`, `firmware/pll.h`) that takes the PLL from reset to lock through the register bus of the logic. It sits on a platform layer of four functions (`firmware/platform.h`), so the same code runs on a host against a mock, and in ngspice against the model, where the logic and the code are built together into one library for XSPICE's d_cosim.

## Sequence

`pll_bringup(n, auto_recal, vmode, &report)` does the following:

1. It refuses N outside 8 to 15 and returns `PLL_ERR_N_RANGE` before it touches the platform at all (no reset, no wait, no bus access).
2. It holds rst_n low for 5 reference cycles, releases it, and leaves 5 more cycles for the logic's two-stage reset synchroniser before the first bus access. Each `pll_reset` call takes one cycle, and `PLL_RESET_HOLD` and `PLL_RESET_RELEASE` (4 each) add the rest.
3. It writes DIV with N − 8, then CTRL with start, and with auto_recal and vmode when asked. DIV comes first because the logic copies it into n at the start write.
4. With vmode asked for, it reads CTRL back and returns `PLL_ERR_MODE` without polling if vmode is not set there. The logic takes vmode only while the loop is open, which it is after the reset.
5. It reads STATUS up to `PLL_POLL_LIMIT` times (512), with 6 idle cycles between reads, so one poll takes 8 cycles and the whole poll at most 4096 cycles (82 µs). cal_fail is tested before lock, so a failed calibration is never reported as lock. lost on its own does not stop the poll, because with auto_recal the logic searches again.
6. It reads BAND once the poll has ended, whatever the outcome, and returns. In vmode BAND holds the band on band_reg, not the ring's 15.

The slowest outcome that must not time out is a lock in band 0 or 15 with edge set, which the logic shows only after holding it for 2048 cycles: 64 cycles of bias wait, six 40-cycle counts, up to 500 cycles to the first lock and the hold, about 2870 cycles in all.

## Interface

| Function | Use |
|---|---|
| `int pll_bringup(unsigned n, bool auto_recal, bool vmode, struct pll_report *report)` | the whole sequence; `report` may be NULL |
| `void bus_write(uint8_t addr, uint8_t data)` | platform: one register write |
| `uint8_t bus_read(uint8_t addr)` | platform: one register read |
| `void pll_reset(int level)` | platform: drives rst_n (0 holds the logic in reset) |
| `void wait_cycles(unsigned cycles)` | platform: idles for that many reference cycles |

| Return code | Value | Meaning |
|---|---|---|
| `PLL_OK` | 0 | lock read in STATUS |
| `PLL_ERR_N_RANGE` | 1 | N outside 8 to 15, nothing was done |
| `PLL_ERR_CAL_FAIL` | 2 | cal_fail read in STATUS |
| `PLL_ERR_TIMEOUT` | 3 | neither within `PLL_POLL_LIMIT` reads |
| `PLL_ERR_MODE` | 4 | vmode asked for and not taken by the logic |

`struct pll_report` holds the last STATUS value, the band read at the end and the number of STATUS reads. `pll.h` also holds the register addresses and the bit masks of CTRL and STATUS.

## Co-simulation harness

`firmware/pll_cosim.sv` is the top that ngspice loads. It contains the logic (`pll_ctrl`) and `firmware/bus_master.sv`, which runs the bring-up code as a coroutine. At every rising edge of ref the bus master calls the DPI function `fw_step`, which resumes the code until it next waits for a clock edge, and the returned bus request is registered onto the bus. The code therefore runs in step with the simulated reference, in one thread, and every run is deterministic. The coroutine uses ucontext (`firmware/cosim_platform.c`) with its own 64 KiB stack.

Bus timing follows the logic's bus. A write occupies one cycle: the request goes out at one edge and the logic takes it at the next. A read takes two: bus_rdata is loaded at the edge that ends the request cycle, and the code sees it one edge later. The requested N and vmode are read from the req inputs at the first rising edge of ref, and auto_recal is set (parameter `AUTO_RECAL` of `bus_master`). rst_n starts low, so the logic is held in reset until the code releases it.

Because vlnggen-style builds reorder the ports of the top, `pll_cosim` has exactly one input vector and one output vector. In a d_cosim instance the first node is the vector's MSB.

| Vector | Bit | Node | Meaning |
|---|---|---|---|
| pins_in | 9 | ref | 50 MHz reference |
| | 8 | fb | divider output |
| | 7, 6 | up, dn | PFD outputs |
| | 5, 4 | ref_late, fb_late | ref and fb delayed about 1 ns by the pfd block |
| | 3 | req3 | vmode that the code is asked to set |
| | 2 to 0 | req2 req1 req0 | N − 8 that the code is asked to set |
| pins_out | 26 to 22 | en_bias bias_fast en_ring en_cp preset | analog enables |
| | 21 to 18 | band3 to band0 | the ring's band code (15 in vmode) |
| | 17 to 14 | icp3 to icp0 | pump code |
| | 13 to 11 | n2 n1 n0 | divider code |
| | 10, 9 | lock, cal_fail | logic status |
| | 8 | rst_n | the logic's reset as the code drives it |
| | 7 | fw_done | the code has returned |
| | 6 | fw_fail | high with fw_done when the code returned a failure |
| | 5 | lock_seen | the code has read STATUS with lock set |
| | 4 | vmode | voltage-fed mode, for vi and vreg |
| | 3 to 0 | breg3 to breg0 | band_reg, vreg's band code |

A model deck instantiates it like this (one instance a deck, because the C side and ngspice's shim keep static state):

```
afirmware [ref fb up dn ref_late fb_late req3 req2 req1 req0]
+ [en_bias bias_fast en_ring en_cp preset band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ n2 n1 n0 lock cal_fail rst_n fw_done fw_fail lock_seen vmode breg3 breg2 breg1 breg0] pll_logic
.model pll_logic d_cosim simulation="/path/to/cosim/pll_cosim.so" delay=10p
```

The model decks tie req3 low and leave vmode and breg3 to breg0 unconnected, because no deck models the voltage-fed mode yet. ref must start low, so that the first rising edge is seen as an edge. The bridges that feed the instance need their own delays set, since XSPICE defaults to 1 ns.

## Building

```
python3 firmware/build_cosim.py OUTPUT_FOLDER
```

This writes `OUTPUT_FOLDER/pll_cosim.so`, with Verilator's work files in `OUTPUT_FOLDER/pll_cosim_obj_dir`. It follows the steps of ngspice's own `vlnggen` script: Verilator translates the top, the harness and every file in `rtl/`, the port tables for ngspice's shim are written from the generated class header, Verilator builds the model with the shim from ngspice's installation, and g++ links the shim, Verilator's runtime, the model and the bring-up code (compiled by gcc as C99) into one shared library. The script then loads the library once, so that an unresolved symbol fails the build. `make cosim` builds into `build/cosim` and runs the smoke test below.

## Tests

`tests/test_firmware.py` compiles the bring-up code with a mock platform (`tests/firmware/mock_platform.c`) that logs every call and answers STATUS reads from a script. CTRL reads return the last CTRL write without start, less a mask of bits that the mock's logic refuses. It checks the order (reset first, DIV before start), the CTRL bits in both modes, the CTRL read-back in vmode and its refusal, the poll bound at exactly `PLL_POLL_LIMIT` reads, the BAND read, each return code, and that N = 0, 7, 16 and 255 are refused with no call at all.

`firmware/cosim_smoke.py` builds the library and runs three decks in ngspice, with every stimulus through adc_bridge with 1 ps delays, up and dn low and N = 12. In `tests/cases/cosim_smoke.cir` ref and fb run at 50 MHz with the same edges, and the late copies trail by 1 ns. The script prints when each output first changed, and fails unless rst_n, en_bias, en_cp, lock, lock_seen and fw_done rise in that order, preset falls by the time en_cp rises, n ends at 4, and neither cal_fail nor fw_fail is ever raised. In `tests/cases/cosim_exhaust.cir` fb runs at 45.45 MHz whatever the band, so the search runs out of codes, and the script fails unless cal_fail rises, fw_done and fw_fail rise together after it, and lock and lock_seen never rise. Both also fail if vmode rises or band_reg ends away from band. `tests/cases/cosim_vmode.cir` is the aligned deck with req3 high, and must lock the same way with vmode raised by the start write, before en_bias, and the ring's band at 15. These decks test the harness, not the loop. `tests/test_cosim.py` runs them under pytest.

The same script is the command bench `cosim` of `signoff/pll.toml`, which builds into `$SIGNOFF_DIR/cosim` and prints `lock_passed` and `exhaust_passed` (1 or 0) for the project's rows cosim_lock and cosim_exhaust, and `vmode_passed`, which has no row. It has no corners, because no analog block takes part.

## Results

All three decks pass against the logic in `rtl/` on 6c90774, run with `python3 firmware/cosim_smoke.py` into a scratch folder (digital simulation in ngspice, no analog blocks). The build took 16.5 s. The times are when each output first rose.

| Output | fb aligned (ns) | fb slow at every band (ns) | fb aligned, vmode (ns) |
|---|---|---|---|
| rst_n | 101 | 101 | 101 |
| vmode | never | never | 261 |
| en_bias, bias_fast, preset | 281 | 281 | 281 |
| en_cp | 5561 | 5561 | 5561 |
| lock | 6881 | never | 6881 |
| lock_seen | 7001 | never | 7041 |
| cal_fail | never | 15541 | never |
| fw_done | 7041 | 15681 | 7081 |
| fw_fail | never | 15681 | never |

lock_seen follows lock by 6 cycles here, the gap between two STATUS reads, and fw_done comes 2 cycles later, after the BAND read. In vmode the read-back of CTRL puts 2 more cycles before the first STATUS read.
