# vi: slow start after en

The first cut cut the VI off by pulling the sum mirror's gate to vss while en was low. After en rose, the sum node had to charge about 0.3 pF of mirror gate from 24 uA, and only then could the x10 mirror pull the 2.5 pF gate line down from vdd. The ring's third edge came 13 ns after en (dev transient at ss, band 15, vctrl at vmid, schematic). That start-up time was also paid in every ring bench run.

We now open an NMOS switch in series with the x10 mirror's drain instead, so the sum mirror stays biased while en is low and only about 45 uA (the i_vi branch and the fixed copy) keeps flowing. The gate line is still pulled to vdd. The same dev transient then shows the third ring edge about 7 ns after en. The bench decks start from a computed operating point with en low, because a `uic` start leaves the sum node at 0 V and hides the fix.
