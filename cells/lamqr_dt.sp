* trip stage
.subckt lamqr_dt_trip A YB GO NB VDD18 VSS

* bias: IBDT/2 into a PMOS diode while GO = 1
XMB   BX NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS  PB GO BX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small: PB settles from VDD18 within 2 ns of GO at 10 uA, well before the trip
XMPD  PB PB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPU  PB GO VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* schmitt trigger, PMOS stack starved
* The falling threshold is the NMOS stack's V_GS at the starved current, so it moves 0.16 V per
* volt of VDD18 where a share of VDD18 would move about 0.5 V.
* 4x the diode: 2*IBDT, so the stack is wide enough for the reset at the diode's density
XMPS  P0 PB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt: both still conduct with A at the threshold and VDD18 at 1.71 V
XMP1  P1 A P0 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2  Y A P1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* weak: takes a small share of 2*IBDT (0.42/0.15 lowers the threshold by 0.11 V)
XMP3  VSS Y P1 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.68/0.85 in series at 2*IBDT: the diode's density
XMN1  N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.7 ad=0.49 as=0.49 pd=3.94 ps=3.94
* short: with N1 held low it pulls Y down at the reset
XMN2  Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Feedback from GO rather than VDD18: when GO falls it pulls N1 low, so Y falls as soon as C_d
* is back above the stack's threshold.
XMN3  GO Y N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output: PMOS for the reset edge
XI1N  YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1P  YB Y VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends lamqr_dt_trip

.subckt lamqr_dt GO DTO IBDT VDD18 VSS

* IBDT diode and ramp sink, 1:1
* long L: little channel-length modulation in the sink, whose drain follows C_d down
XMD   IBDT IBDT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM   X IBDT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp: GO = 1 connects the sink, GO = 0 resets C_d
* small drain: little junction on C_d
XMS   CD GO XS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The ramp stops once the trip stage has fired (YB low), so C_d rests near 0.5 V rather than
* at VSS. Its reset is then shorter, and its edge no longer lifts Y above VDD18 through XMP2.
XMST  XS YB X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.15: DTO falls within 0.27 ns of GO at ss (budget 0.3 ns); wider loads GO
XMR   CD GO VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top plate on the ramp; the trim, about 0.2 ns per um2: 3.25 um leaves the kick's return its
* time at ss_hot (pixel dead time 7.1 ns there)
XCD   CD VSS sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25

XTR   CD YB GO IBDT VDD18 VSS lamqr_dt_trip
* DTO: the control's six DTO gates and the wire, about 25 fF
XI2N  DTO YB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XI2P  DTO YB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends lamqr_dt
