# Benches that started the ring with an en edge

With the source legs cascoded, the switch gates sit at vcas, which the VI makes with a follower on vgp. While en is low vgp sits at vdd, so vcas sits near vdd − 0.55 V and every switch is off. When en rises, vcas comes down only through the follower's sink into its 4 pF, which takes a few hundred nanoseconds. The logic raises en_ring at the start of the 64-cycle bias wait, so the part itself has time to spare.

Two benches still started the ring with an en edge a few nanoseconds into the run, and both failed (the model bench at a544381, the loop bench at 05369f1):

- The jitter estimate's ring decks (`benches/jitter.py`, `ring_deck`) raised en at 0.5 ns and began to measure at 15 ns. The ring had not started, and the impulse-sensitivity run stopped with "kick 0 ... has fewer than two settled edges on a side" at tt and ff.
- The loop bench's decks (`benches/loop.py`, `deck`) raised en_ring at 2 ns, and the open-loop run found no rising edge of clk_out in its 111 ns.

The fix in both is the ring bench's own start: en (en_ring) is high in the operating point, so the bias, the VI and vcas start settled, and `.ic` holds ring1 low to start the ring from the state that the enable's clamp leaves. The model bench at tt then gave 4.371 ps of jitter and the loop bench at tt locked, with the figures of the clean-clone CI run of 1ba1049.
