# vi: transconductor folded through a short PMOS mirror

The first sketch of the VI put the degenerated NMOS transconductor (gate on vctrl) straight onto the gate line vgp, next to the fixed NMOS sink. It cannot work in this kit. The pfet_01v8 model gives |Vt| of about 1.0 V at L = 0.5 um and above (1.12 V at ff and -40 C), so the four-unit diode at vgp needs V_SG of 1.25 to 1.4 V and vgp sits at only 0.41 to 0.53 V. With vctrl at vdd - 0.5 V the transconductor's source is near 0.6 V, above its drain. The device characterisation was a DC sweep of single devices at tt, ss and ff in a dev deck (schematic models).

We now fold the transconductor current. Its drain goes to a PMOS diode of L = 0.18 um, whose |Vt| is about 0.75 V, so that node stays near 0.9 V. A matched PMOS copies the current into the NMOS sum diode, and the sum mirror (x10) sinks the total from vgp. The fixed share comes from the i_vi diode through a long-channel PMOS copy into the same sum node.

Note that the transconductor is off below about 0.55 V, so I_unit is flat from 0.45 to 0.55 V and the curve bends there. In the dev DC sweep with an ideal 20 uA stand-in for the bias, I_unit at the compliance edges is 0.76 and 1.32 times its value at vctrl = 0.875 V at tt (0.78 and 1.21 at ss, 0.72 and 1.45 at ff, against the same 0.875 V).
