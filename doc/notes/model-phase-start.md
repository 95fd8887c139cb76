# Model: idt ignores its initial value under uic

The first phase-step run of the model started with fb 4.5 ns early instead of 0.5 ns late. The oscillator's phase was written as `idt(f/N, phase0)`, and with `tran ... uic` the phase node started at 0 V, which is an fb rising edge at t = 0. The PFD took that edge as a real one.

The fix adds the starting phase outside the integral, `V(phase) = phase0 + idt(f/N, 0)`, so the node's value no longer depends on how the simulator treats the integral's initial value. The first phase error of the step run is now 492 ps for a 500 ps step, the rest being the 20 ps output RC and the reference's 50 ps edge.
