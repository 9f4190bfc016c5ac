* lamqr_tpull
.subckt lamqr_tpull CAT TP3 VDD3 VSS
* res_high_po 1.41 x 32 um: ~7.7 kOhm at tt (about 240 Ohm/sq), so that ~0.8 mA flows from CAT at
* rest (6.6 V less ~0.4 V across the two switches). 1.41 um wide: a pull lasts ~1 ns, so 0.55 mA/um
* is a pulse load; narrower keeps its poly-to-substrate capacitance (half of it on CAT) near 2 fF.
XR CAT TR VSS sky130_fd_pr__res_high_po w=1.41 l=32
* cascode, gate VDD3: keeps TS below VDD3 - Vt while CAT is at VDD6 and the switch is off
XMC TR VDD3 TS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* switch 8/0.5: ~0.2 V at 0.8 mA with 3.3 V on its gate
XMS TS TP3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
.ends lamqr_tpull
