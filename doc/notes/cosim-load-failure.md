# d_cosim library that does not load

With d_cosim pointed at a library that did not exist, ngspice printed "d_cosim failed to load simulation binary" as an instance message, ran the transient anyway with every output held at 0, and exited with status 0. A bench that reads only the exit status would then judge a harness that never ran, and a check for an output that must stay low (fw_fail, cal_fail) would pass.

The smoke runner (`firmware/cosim_smoke.py`) therefore scans the ngspice log for "failed to load", "Cannot open shared library" and any error line, and treats each as a failed simulation. Its checks also require rst_n, en_bias, lock or cal_fail, and fw_done to rise, which a dead instance can't do. The build script loads the library once with every symbol resolved, so an undefined DPI or platform function fails the build and not the run. A model deck that instantiates the harness needs the same log scan.
