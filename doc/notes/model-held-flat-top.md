# Model: a held band at ff ran out of lock rounds on its flat top

The held-band cases read bandwidth and margin where a band chosen at one temperature extreme locks at the other. At ff (−40 °C) the search picks band 0 for N = 8, and at 125 °C that band runs at about 335 MHz at vmid, slower than at −40 °C. The first guess scales the corner's fitted curve by that drift, and the scaled target (about 450 MHz) lies beyond the fitted cubic's reach, so the guess was the top of the compliance range (1.39 V). Band 0 is nearly flat up there (445 and 448 MHz at 1.37 and 1.41 V, about 83 MHz/V), and the Newton step from that pair fell to 0.825 V. Two more rounds brought it to 1.085 V, still 14 mV from the lock at about 1.099 V, and with three rounds allowed the case was left out as unreachable (`signoff sim signoff/pll.toml model --corner ff` at 4b19e4e, model fitted to the schematic with the extracted ring). bw_held_mhz and pm_held_deg were therefore not printed.

The fix keeps every ring point of a case, with the band's vmid point at that temperature, and takes a linear step between the ends of the bracket they make whenever the Newton step would leave it (`modelfit.next_guess`). Five rounds are allowed. A pytest case with a band that is flat at both ends and a first guess at the top now finds the lock within 2.5 mV and its slope within 3%. The cases at tt and ss converged within two rounds with the Newton step inside any bracket, so they are unchanged by the fix.
