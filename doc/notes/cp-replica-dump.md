# Replica output shared with the dump node

Our first cut used the replica's output as the dump node, so one amplifier did both jobs. In the DC sweep of cp_dc at tt, DN came out at twice UP (46.8 µA against 23.4 µA at code 7) with either side held on. With UP steered into vctrl, the dump node lost the main UP current, and the replica loop raised vbn until the replica DN carried both UP currents. The main DN sink shares vbn, so it doubled too. In real operation the error scales with the pulse duty, which would change the pump gain during acquisition.

We split the two nodes. The replica now drives its own node rep, and a separate follower holds the dump node at vctrl. The same sweep then gave UP and DN within 0.05% from 0.3 V to 1.4 V.
