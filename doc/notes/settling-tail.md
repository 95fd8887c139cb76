# Settling tail at ss in steps

The clean-clone CI run of 727ebe8 failed spe_settled at ss with 0.1362 ps a cycle against its 0.1 line, where the run of 6142972 had given 0.0571. Only the ring bench's rough frequency estimate had changed between them, which moves the fit's ring runs and so the fitted gain by a few hundredths of a percent.

The settling run's phase error at ss did not creep smoothly. Over its last 40 reference cycles it rose in steps of 0.5 to 0.9 ps every 6 to 12 cycles, with one lone sample 1 ps off, and the last 10 cycles held one such step. The deck ran at reltol 1e-4, which still lets vctrl sit some 86 uV off, and 1 mV held for a cycle moves fb by about 16 ps. The steps were the solver's, not the loop's.

The same deck rerun at reltol 1e-5 gave a smooth tail (−33.68 to −30.50 ps over the last 40 cycles, no step over 0.2 ps) and a slope of 0.040 ps a cycle over the last 10. The settling deck now runs at 1e-5. It costs 221 against 127 CPU-s at ss, about 4.7 CPU-minutes over the three corners.
