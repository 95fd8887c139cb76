# Control logic

The logic is not written yet. This page holds the rules that its design must follow, so that they are in place when it is. Its ports, registers and sequence are those of the architecture, section Logic.

## Lock detection

The Gray count of fb is captured on the falling edge of ref, half a reference period away from the locked edges, so a locked window never reads 15 or 17 by sampling at the edge. Lock asserts after four windows of 16 reference cycles that each hold exactly 16 fb edges. lost can set only after lock has asserted.

A count alone can't see a loop that is saturated but close. With band 15 running 0.5% slow, fb slips one edge every 200 reference cycles, so most 16-cycle windows hold exactly 16 edges and four clean windows in a row come long before 500 cycles. We therefore also watch phase: any reference cycle in which the UP and DN pulse widths differ by more than about 1 ns restarts the four lock windows. A saturated loop then never asserts lock, and cal_fail rises at 500 cycles as it should.

## Cases the logic bench must hold

| Case | Expected |
|---|---|
| fb aligned with ref, and a few picoseconds either side, in both orders, over 200 windows | lock within four windows, lost never set |
| start 10% off frequency with auto_recal set | lock, no restart after lock |
| band 15 saturated 0.5% slow, N = 15 | lock never asserts, cal_fail rises, edge set |
| target above band 15's reach | cal_fail rises |
| target below band 0, between bands 0 and 1, between f(15, vmid) and f(15, top) | the band of the architecture's search rule, edge where it applies |
