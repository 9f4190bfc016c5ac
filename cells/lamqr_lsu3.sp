* lamqr_lsu3
.subckt lamqr_lsu3 A Y VDD18 VDD3 VSS
* 1.8 V inverter for AB: drives the 4/0.5 pull-down, the 2/0.5 rise assist and MN5
XMI1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 14 um of thick gate (about 20 fF)
XMI2 AB A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2:1 for equal edges on AB
* pull-downs: 3:1 against the cross-coupled PMOS so 1.71 V on a thick gate wins at ss_cold
XMN1 XB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; A = 1 pulls XB low
XMN2 X AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; A = 0 pulls X low
XMP1 XB X VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; cross-coupled load; its rise of XB is the slow half of Y's fall
XMP2 X XB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; as MP1
* rise assist: an NMOS follower from VDD3 on the rising node, gated by the 1.8 V input that makes it
* rise; it lifts the node to about VDD18 - Vtn at once, then leaves the rest to the PMOS. It is off in
* every steady state (its source sits above its gate) and off on the node being pulled down.
XMU1 VDD3 AB XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; XB rises with AB
XMU2 VDD3 A X VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; X rises with A
* output inverter: 20 fF in well under 100 ps; Y's fall does not wait for XB's slow rise: MN5, gated by
* AB on the 1.8 V side, pulls Y down directly (no static current: MP3 is off once XB has risen)
XMN3 Y XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; strong: Y falls early in XB's slow rise
XMP3 Y XB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; Y rises as XB is pulled down fast; 4 um against MN5's drain load
XMN5 Y AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; direct fall: A falling pulls Y down one thin gate after A, before XB has risen (MP3 still on: 8 um at 1.71 V beats it, Y through VDD3/2 at ss_cold); off again at A rising, so no fight then
* VDD18-absent detector: DN = VDD3 - |Vtp| with VDD18 at 0, VSS with VDD18 present
XMD1 D1 D1 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; diode; long so the stack leaks little at ff_hot
XMD2 DN VDD18 D1 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; conducts only when VDD18 < VDD3 - 2|Vtp|
XMD3 DN VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds DN at VSS while VDD18 is up; far stronger than the stack
XMN4 X DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; forces X low (Y = 0) while VDD18 is absent; beats MP2 with DN near 2.3 V
.ends lamqr_lsu3
