* lamqr_div: the one-third divider from CAT to SENSE and SENSE's restore to VRST.
*   C1 (CAT-SENSE) and C2 (SENSE-VSS) from one unit cap_mim_m3_1 (drawn as a centroid array with a
*   dummy ring); SENSE's own load (~87 fF: the comparator's input pair ~55 fF, the restore switch's
*   drain, its dummy's channel and the weak path) is part of the ratio:
*   C1/(C1 + C2 + C_SENSE) = 6u/(6u + 3u + 87 fF) = 0.339 at tt (0.306 to 0.364 over the corners:
*   the kit's MIM moves by -18/+21 % at the cap corners, the MOS load does not).
*   restore: PMOS switch SENSE-VRST, closed while RSTR3 = VDD3, with a dummy that takes back its
*   channel charge when it opens (SENSE within 2 mV of VRST after opening, at every corner).
*   weak path: a PMOS in weak inversion between VRST and SENSE, biased from VRST by a diode stack;
*   tau with SENSE's ~180 fF is 9 to 25 us over the corners (conductance 8 to 20 nS), some 2000
*   times the junction leakage on SENSE at 85 C (~50 fA), so SENSE stays within ~5 uV of VRST.
* CAT sees C1 in series with the rest (40 fF) while SENSE floats, C1 (60 fF) while it is held.
.subckt lamqr_div CAT SENSE VRST RSTR3 VDD3 VSS
* --- capacitors: unit 2.09 x 2.09 um, 10.0 fF (2 fF/um2 on the kit's drawn-plus-0.15 um size) ---
* C1 = 6 units (60 fF), top plates on SENSE, bottom plates on CAT (the driven, low-impedance side)
XC1A SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1B SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1C SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1D SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1E SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1F SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* C2 = 3 units (30 fF), top plates on SENSE, bottom plates on VSS; with SENSE's ~87 fF it makes 2*C1
XC2A SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC2B SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC2C SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* --- restore ---
* PMOS 24/0.5 (four fingers, two drains on SENSE), body on VDD3: ~0.6 kOhm, brings SENSE back from
* an event (~0.3 V, ~0.4 pC) past VREF in ~0.75 ns at tt, the rest of it set by VRST's own dip and
* recovery (100 Ohm, 2 pF); 8 um took 1.65 ns. A PMOS because an NMOS with its body at VSS can't
* pass 2.5 V at ss; its drains add ~10 fF to SENSE, taken out of C2
XMR SENSE RB VRST VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
* dummy 10.5/0.5 (four fingers), drain and source on SENSE: its gate falls one inverter after the
* switch's rises, so it takes its charge from SENSE once the switch is open; a little under half
* size because slightly more than half of the switch's channel leaves toward VRST's 2 pF (SENSE
* within 2 mV of VRST after opening at every corner; ~15 mV per um of dummy width). While armed its
* channel (~15 fF to RBB) is part of SENSE's load
XMD SENSE RBB SENSE VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=9.7 l=0.5 nf=4 ad=1.4065 as=2.1097 pd=1.16 ps=6.6
* RB = not RSTR3 (the switch's gate), RBB = RSTR3 delayed (the dummy's): 9/4.5 and 8/4 inverters
* give ~100 ps edges on the switch's 24 um and the dummy's 10.5 um gates, so the charge splits the
* same way at every corner (slower edges left SENSE 7 mV low at ff_hot); RSTR3 sees ~25 fF
XMIP RB RSTR3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMIN RB RSTR3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMJP RBB RB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMJN RBB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- weak always-on path ---
* bias: PMOS diode 8/0.5 from VRST over an NMOS diode 0.42/20; the stack shares VRST's 2.5 V, so
* its current (0.2 to 0.6 uA from VRST over the corners) and WG = VRST - Vsg track VRST, not VDD3
* (an NMOS gated by VDD3 swings by 10^4 between ss_hot and ff_hot)
XMWB WG WG VRST VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMWN WG WG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak PMOS 0.42/8: the same Vsg as the diode at 1/300 of its W/L, so a few nA of saturation
* current, deep in weak inversion: ~14 nS at SENSE = VRST (tau ~13 us at tt); it can only add
* ~1 nA while an event pulls SENSE down
XMW SENSE WG VRST VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamqr_div
