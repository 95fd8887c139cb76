# Logic: a glimpse of lock in an end band, and N taken by a hardware search

Two faults of the logic were found in review (Design review of the architecture, findings 29 and 30) and are fixed in `rtl/`.

With band 15 saturated 0.05% slow, the detector passed four windows in the 80 or so cycles after each slip, before the phase test saw the drift. ACQUIRE moved to LOCKED and lock was shown until the next phase error, when the end-band rule raised cal_fail. Bring-up code that read STATUS in that gap returned success. The logic bench's 0.05% case allowed a lock, so it passed. The fix is the CONFIRM state, which holds a first lock with edge set for 2048 cycles before it is shown, and the case now fails on any lock. On the old sequencer with the new testbench the case fails its never_locked check, and the two legitimate end-band locks fail lock_held_off, having locked 126 and 114 cycles after closing. The model bench's cold start of the same case at tt shows the finding itself: with the logic and bring-up code of 727ebe8 built into the same deck, lock rose 14.62 µs after reset was released, the code read it at 14.74 µs and returned success, and cal_fail followed at 15.36 µs. With CONFIRM (the model bench run on 6c90774) lock never rose, cal_fail came at the same 15.36 µs and the code returned a failure.

The n output followed DIV whenever en_cp was low. A loss of lock with auto_recal set sends the sequencer back to BIAS, so a DIV written while locked reached the divider in the search that followed. n now takes DIV at a start write only. On the old rule the n_while_locked case with auto_recal fails n_kept (n 7) and band_nearest.

The model bench ran the case on 6c90774 at tt and at both crossings (`signoff sim crossings/pll.toml model --corner ss_cold` and `--corner ff_hot_low`), model fitted to the schematic with the extracted ring. fw_saturated_0p05_reported was 1 at all three. At ff_hot_low cal_fail came 8.94 µs after release, well before the 500-cycle limit, so there the detector locked and dropped inside CONFIRM. The case took 7.9 CPU-s at tt and 7.0 at ff_hot_low. Every other figure of the model bench at tt matched a run of 727ebe8 to its printed digits, and at ss_cold the bands, lock times and bring-up figures matched the crossing run recorded in `doc/crossings.md`.
