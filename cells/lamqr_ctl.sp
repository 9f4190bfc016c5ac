* lamqr_ctl: the pixel's sequencing logic, static CMOS on nfet_01v8 / pfet_01v8 (VDD18).
*
* State: event latch Q, restore latch H (RSTR = H), mask M, test latch T; all NAND/NOR SR
* latches whose EN = 0 input forces them (Q = H = M = 1, T = 0), so power-up with EN = 0 is
* defined. Delays are skewed inverter chains (a long-L weak device against a MOS load in one
* direction, a short strong device in the other) or AND-gated chains, so every delay acts on
* one edge and the reset edge passes at once.
*
*  Q   set by DET while ARM (level) or by EN = 0; cleared by CLR = HB & R2 & DTO & EN
*  GO  = Q & EN                          (starts lamqr_dt)
*  H   set by GOd & !DTO, GOd = GO with its rise delayed ~0.9 ns, or by EN = 0;
*      cleared by R2 & DTO & EN (R2 = DTOD delayed ~0.6 ns more), ~0.75 ns after RST falls
*  HOLD = !EN | (H & !DTO)               RSTR = H
*  RST  = DTO & !DTOd & EN               (DTOd = DTO with its rise delayed by t_rst)
*  RSTR falls ~0.75 ns after RST; Q clears three gates after HB rises, RSTR one: 0.1-0.2 ns apart
*  ARM  = X & Xd, X = !Q & !DTO & EN, Xd = X with its rise delayed (ARM ~0.35 ns after DTO
*        falls at tt, >= 0.27 ns at every corner)
*  M   set by EN = 0 (before Q), cleared by CLR once Q has fallen; PULSE = Q & !M
*  T   set by TPE & ARM (TPE: ~0.3 ns pulse on TPULL's rising edge), cleared by DET | !EN
*      (reset-dominant NOR latch); TP = T
*  ENC = EN, buffered
* Orderings that keep HOLD, RST, RSTR, ARM and PULSE glitch-free are noted at the gates.
* Gates with no note are minimum size (NMOS 0.42 or 0.84 in a stack, PMOS 0.84): they drive one
* or two gate inputs off every timed path.

* ---------------- gates (sizes in um; junction areas for one finger) ----------------
.subckt lamqr_ctl_inv A Y VDD VSS wn=0.42 lgn=0.15 wp=0.84 lgp=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lgp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lamqr_ctl_inv

* NAND2: A nearest the output (latest input); wpa, wpb: each input's PMOS (default wp)
.subckt lamqr_ctl_nand2 A B Y VDD VSS wn=0.84 wp=0.84 wpa=-1 wpb=-1
.param pa={wpa>0 ? wpa : wp} pb={wpb>0 ? wpb : wp}
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={pa} l=0.15 ad={0.29*pa} as={0.29*pa} pd={2*(pa+0.29)} ps={2*(pa+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={pb} l=0.15 ad={0.29*pb} as={0.29*pb} pd={2*(pb+0.29)} ps={2*(pb+0.29)}
.ends lamqr_ctl_nand2

.subckt lamqr_ctl_nand3 A B C Y VDD VSS wn=1.26 wp=0.84 wpa=-1 wpb=-1 wpc=-1
.param pa={wpa>0 ? wpa : wp} pb={wpb>0 ? wpb : wp} pc={wpc>0 ? wpc : wp}
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={pa} l=0.15 ad={0.29*pa} as={0.29*pa} pd={2*(pa+0.29)} ps={2*(pa+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={pb} l=0.15 ad={0.29*pb} as={0.29*pb} pd={2*(pb+0.29)} ps={2*(pb+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={pc} l=0.15 ad={0.29*pc} as={0.29*pc} pd={2*(pc+0.29)} ps={2*(pc+0.29)}
.ends lamqr_ctl_nand3

.subckt lamqr_ctl_nand4 A B C D Y VDD VSS wn=1.68 wp=0.84
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC N2 C N3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XND N3 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lamqr_ctl_nand4

.subckt lamqr_ctl_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A P1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB P1 B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lamqr_ctl_nor2


* OAI21: Y = !((A1 | A2) & B); A2 nearest the output
.subckt lamqr_ctl_oai21 A1 A2 B Y VDD VSS wn=1.68 wp=1.68
XNA1 Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 Y A2 N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA1 P1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 Y A2 P1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lamqr_ctl_oai21

* MOS load capacitor: nfet gate on the node, source/drain/body on VSS (~8 fF/um2 in inversion)
.subckt lamqr_ctl_mcap A VSS w=1 l=1
XC VSS A VSS VSS sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends lamqr_ctl_mcap

* Rising-edge delay stage pair: stage A falls slowly (weak long NMOS) and rises at once;
* stage B rises slowly (weak long PMOS) and falls at once. A pair delays a rising input by
* two slow edges and passes a falling one in two fast gate delays (quick recovery).
.subckt lamqr_ctl_dlyr A Y VDD VSS lgn=1 lgp=1 cw=1 cl=1
XA A M VDD VSS lamqr_ctl_inv wn=0.42 lgn={lgn} wp=0.84 lgp=0.15
XCA M VSS lamqr_ctl_mcap w={cw} l={cl}
XB M Y VDD VSS lamqr_ctl_inv wn=0.84 lgn=0.15 wp=0.42 lgp={lgp}
XCB Y VSS lamqr_ctl_mcap w={cw} l={cl}
.ends lamqr_ctl_dlyr

* ---------------- the control block ----------------
.subckt lamqr_ctl DET DTO EN TPULL PULSE GO ARM HOLD RST RSTR TP ENC VDD18 VSS

* --- inputs ---
* EN arrives through ~1 kOhm: one inverter (~5 fF on EN), then fan-out from ENB and ENI
XIE1 EN ENB VDD18 VSS lamqr_ctl_inv wn=1.26 wp=2.52
* ENI drives ten gate inputs (~30 fF)
XIE2 ENB ENI VDD18 VSS lamqr_ctl_inv wn=2.1 wp=4.2
* ENID: ENI four gates later, for Q's set (see PULSE) and HOLD's EN term
XIE3 ENI ENID1 VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIE4 ENID1 ENID2 VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIE5 ENID2 ENID3 VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIE6 ENID3 ENID VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* ENC: level-shifter load (2 fF + 1/0.15 + 2/0.15 gates)
XENC ENB ENC VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68
* DETB for the test latch's reset
XIDB DET DETB VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* DTOB, fans out to the HOLD, RST and H-set gates
XIDT DTO DTOB VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* --- event latch Q (NAND SR; set dominant, set by EN = 0) ---
* SN1 low = DET while armed; NMOS 3.36 for a fast fall into Q's gate (DET sees ~6 fF)
XSN1 DET ARMI SN1 VDD18 VSS lamqr_ctl_nand2 wn=3.36 wp=0.84
* Q: SN1's PMOS 3.36 for a fast rise (DET to PULSE and GO), the other two 0.84 to keep Q's own
* load small; NMOS 1.68: QB, the clear, arrives last and sits at the top of the stack. EN = 0
* sets Q through ENID, four gates after ENI has set M, so PULSE = Q & !M never sees Q before M
XQ   QB ENID SN1 Q VDD18 VSS lamqr_ctl_nand3 wn=1.68 wpa=0.84 wpb=0.84 wpc=3.36
* RN's PMOS 0.72 (QB rises on the clear; sets Q's clear 0.1-0.2 ns after RSTR), Q's 0.42
* (never the cause of a rise: light on Q)
XQB  Q RN QB VDD18 VSS lamqr_ctl_nand2 wn=0.42 wpa=0.42 wpb=0.72
* RN low = clear: restore over (HB), reset over (R2), DTO still high, enabled; Q falls three
* gates after HB rises (RN, QB, Q), RSTR one: 0.1-0.2 ns apart. R2 at the bottom of the stack: R2
* is held high only by its delay pair's weak long PMOS, and higher up the stack nodes' swing when
* DTO falls coupled it 0.34 V above VDD18 (2.23 V gate to body at ff_hot, stress bench)
XRN  HB ENI DTO R3 RN VDD18 VSS lamqr_ctl_nand4 wn=1.68 wp=0.84
XCLR RN CLR VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84

* --- GO = Q & EN, two gates from Q ---
* NMOS stack 2.52 for GO's rise; Q's PMOS 1.68 for the clear, ENI's 0.84
XGON Q ENI GON VDD18 VSS lamqr_ctl_nand2 wn=2.52 wpa=1.68 wpb=0.84
* GO drives lamqr_dt (precharge PMOS 4/0.15 and switches, ~13 fF with wire) and the hold
* delay; PMOS 5 for the rise, NMOS 2.52 so that the clear reaches lamqr_dt quickly
XGO  GON GO VDD18 VSS lamqr_ctl_inv wn=2.52 wp=5

* --- hold delay: GD = GO with its rise delayed ~0.9 ns, so HOLD rises ~1 ns after GO ---
* one skewed pair, L = 0.8 (long-channel spread: 0.73x at ff_cold, 1.3x at ss_cold)
XDG1 GO GD VDD18 VSS lamqr_ctl_dlyr lgn=0.8 lgp=0.8 cw=0.7 cl=0.6

* --- restore latch H (RSTR = H) ---
* HSN low = GO high for the hold delay and DTO low; GO falling removes it at once
* NAND3s: NMOS 1.26 (three in series), PMOS 0.84
XHSN GO GD DTOB HSN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XH   HSN ENI HB H VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
* PMOS 1.26: HB drives RSTR's inverter, RN, H and HOLD's OAI (~12 fF)
XHB  H HRN HB VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=1.26
* HRN low = reset over (R2) while DTO is high and enabled; DTO falling removes it at once. R2 at
* the bottom, as in RN
XHRN ENI DTO R2 HRN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
* RSTR = H, taken as !HB: one gate after the latch's reset side (HB = 0 while EN = 0); drives a
* level shifter's input
XRRO HB RSTR VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* --- HOLD = !EN | (H & !DTO) = !((HB | DTO) & EN), one gate from DTO ---
* so that HOLD falls a gate before RST rises (no hold/reset overlap); its EN term is ENID, so
* at EN falling RST (two gates from ENI) is off before HOLD comes on; at EN rising H is
* already latched (HB = 0), so HOLD does not dip; sized for the level shifter's input
XHO  HB DTO ENID HOLD VDD18 VSS lamqr_ctl_oai21 wn=1.68 wp=1.68

* --- RST = DTO & !DTOD & EN, t_rst from DTOD ---
* DTOD: DTO with its rise delayed ~0.55 ns, one skewed pair (L = 0.6): t_rst = 0.61 ns at tt,
* 0.82 ns at ss_cold (gate-chain spread), 0.45 ns at ff_cold
XDR1 DTO DTOD VDD18 VSS lamqr_ctl_dlyr lgn=0.6 lgp=0.6 cw=0.7 cl=0.55
* minimum: DTOD's chain must see a light load (t_rst)
XRSN DTO R3B ENI RSTN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
* RST: two gates from DTO (budget 100 ps); drives a level shifter's input
XRSO RSTN RST VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* --- R2: DTOD with its rise delayed ~0.6 ns more (one skewed pair, L = 0.6), so that RSTR
* falls ~0.75 ns after RST: RSTG (the slower VDD6 shifter) is back at VDD6, CAT's recharge is over
* and the VRST line has settled from the ~0.4 pC that the restore sank during the recharge, before
* SENSE is let go. R2 falls two fast gates after DTOD. RSTR then falls three gates after R2
* (HRN, HB, RSTR). ---
XR2  DTOD R2 VDD18 VSS lamqr_ctl_dlyr lgn=0.8 lgp=0.8 cw=0.7 cl=0.55
XR3  R2 R3 VDD18 VSS lamqr_ctl_dlyr lgn=0.4 lgp=0.4 cw=0.42 cl=0.15
XR3B R3 R3B VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84

* --- ARM = X & Xd, X = !Q & !DTO & EN ---
* from QB and DTOB, off Q's critical node
XXN  QB DTOB ENI XN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
* X drives the delay pair and the AND
XX   XN X VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68
* Xd: X with its rise delayed ~0.2 ns (L = 0.22 pair); with the gates ARM rises ~0.35 ns
* after DTO falls at tt, >= 0.25 ns at ff_cold
XDA1 X XD VDD18 VSS lamqr_ctl_dlyr lgn=0.22 lgp=0.22 cw=0.42 cl=0.15
XAN  X XD ARMN VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
* ARMI feeds the Q and T set gates; ARM is the output, from its own inverter
XAI  ARMN ARMI VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* ARM drives a level shifter's input
XAO  ARMN ARM VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* --- mask M (NAND SR; set by EN = 0, cleared by CLR once Q has fallen) ---
XM   ENI MB M VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
XMB  M MRN MB VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
* MRN: CLR and GON (= !Q while enabled), so MB rises three gates after Q starts falling:
* PULSE = Q & MB cannot blip
XMRN CLR GON MRN VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84

* --- PULSE = Q & !M (= Q & !M & EN: M is set by EN = 0 before Q can rise, see Q) ---
* skewed for PULSE's rise (DET to PULSE): NMOS stack 4.2, PMOS 0.84
XPN  Q MB PULSEN VDD18 VSS lamqr_ctl_nand2 wn=4.2 wpa=0.84 wpb=0.84
* PULSE drives a 50 fF pin and a level shifter: PMOS 14 for the rise, NMOS 2.5 for the fall
XPO  PULSEN PULSE VDD18 VSS lamqr_ctl_inv wn=2.5 wp=14

* --- test latch T (TPULL arrives through ~1 kOhm; minimum gates, TP is not timed) ---
XIT1 TPULL TPB VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIT2 TPB TPI VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* TPDN: TPI inverted and delayed ~0.3 ns (three inverters, two loaded), TPE = TPI & TPDN
XTD1 TPI TD1 VDD18 VSS lamqr_ctl_inv wn=0.42 lgn=0.5 wp=0.84 lgp=0.5
XTC1 TD1 VSS lamqr_ctl_mcap w=1 l=1
XTD2 TD1 TD2 VDD18 VSS lamqr_ctl_inv wn=0.42 lgn=0.5 wp=0.84 lgp=0.5
XTC2 TD2 VSS lamqr_ctl_mcap w=1 l=1
XTD3 TD2 TPDN VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XSTN TPI TPDN ARMI STN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XST  STN ST VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* RT = DET | !EN
XRT  DETB ENI RT VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
* NOR SR latch: with both inputs high T = 0 (reset dominant)
XT   RT TB T VDD18 VSS lamqr_ctl_nor2 wn=0.42 wp=1.68
XTB  ST T TB VDD18 VSS lamqr_ctl_nor2 wn=0.42 wp=1.68
XTO1 T TPN VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* TP drives a level shifter's input
XTO2 TPN TP VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68
.ends lamqr_ctl
