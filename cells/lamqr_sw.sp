* lamqr_sw
* junctions: nf fingers of width wf give nf/2 drain and nf/2 + 1 source strips, 0.29 um long
.subckt lamqr_sw CAT QG QX RSTG NB EN3 VDD6 VDD3 VSS

* quench switch and cascode
* 60 um: >= 7 mA at ss_cold with QG at its ~2.5 V peak; L 0.5, least gate charge for the kick
XMQ  QX QG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
* gate at VDD3 keeps QX <= ~2.5 V; as wide as the switch, so its drop stays small
XMCN CAT VDD3 QX VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32

* reset switch and cascode
* 48 um: >= 2.2 mA at ss_cold with VDD6 - 5 %, VDD3 + 5 % through the cascode
XMR  RX RSTG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.16
* gate at VDD3 keeps RX above VDD3 + |Vt| while CAT is held at VSS
XMCP CAT VDD3 RX VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.16

* keeper, 8 uA from NB, off while EN3 is low
* 1.6/1 at 5 uA/um
XMKN KM NB KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
* cascode: KG sits one Vsg below VDD6, too far from KM for one gate oxide
XMKC KG VDD3 KM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKE KS EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20/0.5 near weak inversion: CAT at rest within ~20 mV of VDD6 against the switch's prebias
* current, and the recharge overshoot sunk back in ~2 ns by reverse conduction
XMKD KG KG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMK  RX KG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reset turn-off compensation
* MR's overlap couples ~35 fC into RX and CAT after it cuts off; CB falls from VDD6 to VDD3
* once RSTG passes the same cutoff and takes it back through CM
* PMOS 4/0.5 holds CB at VDD6 during the reset; ~4.7 kOhm and CM: CB falls with tau ~0.1 ns
XMCB CB RSTG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCB CB VDD3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
* CM ~18 fF (2.9 x 2.9 um), bottom plate on the driven side CB
XCM RX CB sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
.ends lamqr_sw
