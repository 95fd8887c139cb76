# Logic first cut: two one-cycle slips and a blind test

Two timing slips in the first RTL were found by reading it against the bench's waveforms, and neither failed a check at the time.

The phase test's error was registered once more after its two-flop synchroniser, so it reached the lock windows one cycle after the fb count of the same reference edge. Lock could then assert on a window whose last cycle had a phase error, and drop again a cycle later with lost set, which with edge set raises cal_fail. We now take the error straight from the synchronisers, so both arrive two cycles after their reference edge.

The pump code was looked up from the registered band output and registered again, so for one cycle after the loop closed the pump ran with the code of the last band counted. The table now reads the band before its register, and band, icp and en_cp change in the same cycle.

The bench's first case with fb a few picoseconds from ref used a fixed offset. In a zero-delay simulation the Gray count then reads the same side of every edge, so moving its capture to the rising edge of ref (the fault of finding 2 in the Design review of the architecture) still passed. The case now adds a seeded ±5 ps jitter to every fb edge, and the same change fails 10 checks. We also tried the phase test removed (14 checks fail, among them the 0.5% saturated band locking once) and dn sampled on ref_late instead of fb_late (10 checks fail).
