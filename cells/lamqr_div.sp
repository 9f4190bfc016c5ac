* lamqr_div
* C1 sized for C1/(C1 + C2 + C_SENSE) = 1/3 with ~34 fF of SENSE wiring (~7 fF of it to CAT) beside
* ~87 fF of pair, switch and dummy; the drawn divider gives 0.306 at tt
.subckt lamqr_div CAT SENSE VRST RSTR3 VDD3 VSS

* C1, six 10 fF units: top plates on SENSE, bottom plates on the driven side CAT
XC1A SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1B SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1C SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1D SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1E SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC1F SENSE CAT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* C2, two units: with SENSE's own load and wiring it makes 2 x C1
XC2A SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XC2B SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* restore switch
* PMOS, since an NMOS with its body at VSS cannot pass 2.5 V at ss; 24/0.5 (~0.6 kOhm) takes
* SENSE back from an event in ~0.75 ns
XMR SENSE RB VRST VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
* dummy: takes back the switch's channel charge as it opens; 10.2 um with CAT held by the
* reset PMOS at release and the drawn SENSE (within ~5 mV of VRST, ~15 mV per um of width)
XMD SENSE RBB SENSE VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=10.2 l=0.5 nf=4 ad=1.479 as=2.2185 pd=1.16 ps=6.85
* RB drives the switch, RBB (one inverter later) the dummy; ~100 ps edges at every corner
XMIP RB RSTR3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMIN RB RSTR3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMJP RBB RB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMJN RBB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* weak path SENSE-VRST against junction leakage
* bias from VRST, so WG tracks VRST and not VDD3: 0.2 to 0.6 uA over the corners
XMWB WG WG VRST VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMWN WG WG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/8 deep in weak inversion: ~14 nS, tau 9 to 25 us with SENSE's ~180 fF
XMW SENSE WG VRST VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lamqr_div
