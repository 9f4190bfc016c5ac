* lamqr_ctl

* gates: A nearest the output, wpa..wpc one input's PMOS where it differs
.subckt lamqr_ctl_inv A Y VDD VSS wn=0.42 lgn=0.15 wp=0.84 lgp=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lgp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lamqr_ctl_inv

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

.subckt lamqr_ctl_oai21 A1 A2 B Y VDD VSS wn=1.68 wp=1.68
XNA1 Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 Y A2 N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA1 P1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 Y A2 P1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lamqr_ctl_oai21

* MOS load capacitor, ~8 fF/um2 in inversion
.subckt lamqr_ctl_mcap A VSS w=1 l=1
XC VSS A VSS VSS sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends lamqr_ctl_mcap

* rising-edge delay pair: slow long-L edges up, fast gate edges down
.subckt lamqr_ctl_dlyr A Y VDD VSS lgn=1 lgp=1 cw=1 cl=1
XA A M VDD VSS lamqr_ctl_inv wn=0.42 lgn={lgn} wp=0.84 lgp=0.15
XCA M VSS lamqr_ctl_mcap w={cw} l={cl}
XB M Y VDD VSS lamqr_ctl_inv wn=0.84 lgn=0.15 wp=0.42 lgp={lgp}
XCB Y VSS lamqr_ctl_mcap w={cw} l={cl}
.ends lamqr_ctl_dlyr

.subckt lamqr_ctl DET DTO EN TPULL PULSE GO ARM HOLD RST RSTR TP ENC VDD18 VSS

* inputs
XIE1 EN ENB VDD18 VSS lamqr_ctl_inv wn=1.26 wp=2.52
XIE2 ENB ENI VDD18 VSS lamqr_ctl_inv wn=2.1 wp=4.2
* ENID: ENI four gates late, so that EN = 0 sets M before Q
XIE3 ENI ENID1 VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIE4 ENID1 ENID2 VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIE5 ENID2 ENID3 VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIE6 ENID3 ENID VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XENC ENB ENC VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68
XIDB DET DETB VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIDT DTO DTOB VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* event latch Q, set by DET while armed or by EN = 0
* SN1 NMOS 3.36: fast fall into Q's gate; Q's SN1 PMOS 3.36: fast rise to PULSE and GO
XSN1 DET ARMI SN1 VDD18 VSS lamqr_ctl_nand2 wn=3.36 wp=0.84
XQ   QB ENID SN1 Q VDD18 VSS lamqr_ctl_nand3 wn=1.68 wpa=0.84 wpb=0.84 wpc=3.36
XQB  Q RN QB VDD18 VSS lamqr_ctl_nand2 wn=0.42 wpa=0.42 wpb=0.72
* clear: restore over (HB), reset over (R3), DTO high, enabled
* R3 sits at the bottom of the stack: it is held high only by a weak long PMOS, and a
* stack node above it coupled a delay output 0.34 V over VDD18 (stress bench)
XRN  HB ENI DTO R3 RN VDD18 VSS lamqr_ctl_nand4 wn=1.68 wp=0.84
XCLR RN CLR VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84

* GO = Q & EN, drives lamqr_dt
XGON Q ENI GON VDD18 VSS lamqr_ctl_nand2 wn=2.52 wpa=1.68 wpb=0.84
XGO  GON GO VDD18 VSS lamqr_ctl_inv wn=2.52 wp=5

* hold delay, ~0.9 ns (0.73x at ff_cold, 1.3x at ss_cold)
XDG1 GO GD VDD18 VSS lamqr_ctl_dlyr lgn=0.8 lgp=0.8 cw=0.7 cl=0.6

* restore latch H, RSTR = H
XHSN GO GD DTOB HSN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XH   HSN ENI HB H VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XHB  H HRN HB VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=1.26
XHRN ENI DTO R2 HRN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XRRO HB RSTR VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* HOLD = !EN | (H & !DTO), falls one gate before RST rises
XHO  HB DTO ENID HOLD VDD18 VSS lamqr_ctl_oai21 wn=1.68 wp=1.68

* RST = DTO & !R3 & EN
* DTOD ~0.55 ns after DTO, R2 0.8 ns later releases SENSE (RSTR), R3 ~0.3 ns after that ends
* the reset and clears Q. SENSE is released while the reset PMOS still holds CAT at VDD6, so
* the reset PMOS's turn-off kick and the keeper's settling move the threshold up, never down.
XDR1 DTO DTOD VDD18 VSS lamqr_ctl_dlyr lgn=0.6 lgp=0.6 cw=0.7 cl=0.55
XR2  DTOD R2 VDD18 VSS lamqr_ctl_dlyr lgn=0.8 lgp=0.8 cw=0.7 cl=0.55
XR3  R2 R3 VDD18 VSS lamqr_ctl_dlyr lgn=0.4 lgp=0.4 cw=0.42 cl=0.15
XR3B R3 R3B VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XRSN DTO R3B ENI RSTN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XRSO RSTN RST VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* ARM = X & Xd, X = !Q & !DTO & EN; ARM >= 0.25 ns after DTO falls at every corner
XXN  QB DTOB ENI XN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XX   XN X VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68
XDA1 X XD VDD18 VSS lamqr_ctl_dlyr lgn=0.22 lgp=0.22 cw=0.42 cl=0.15
XAN  X XD ARMN VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
XAI  ARMN ARMI VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XAO  ARMN ARM VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68

* mask M, set by EN = 0, cleared once Q has fallen
XM   ENI MB M VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
XMB  M MRN MB VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
XMRN CLR GON MRN VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84

* PULSE = Q & !M; 50 fF pin: PMOS 14, NMOS stack 4.2 for DET to PULSE
XPN  Q MB PULSEN VDD18 VSS lamqr_ctl_nand2 wn=4.2 wpa=0.84 wpb=0.84
XPO  PULSEN PULSE VDD18 VSS lamqr_ctl_inv wn=2.5 wp=14

* test latch T: set on TPULL's rising edge while armed, reset by DET or EN = 0
XIT1 TPULL TPB VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XIT2 TPB TPI VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
* TPE pulse ~0.3 ns
XTD1 TPI TD1 VDD18 VSS lamqr_ctl_inv wn=0.42 lgn=0.5 wp=0.84 lgp=0.5
XTC1 TD1 VSS lamqr_ctl_mcap w=1 l=1
XTD2 TD1 TD2 VDD18 VSS lamqr_ctl_inv wn=0.42 lgn=0.5 wp=0.84 lgp=0.5
XTC2 TD2 VSS lamqr_ctl_mcap w=1 l=1
XTD3 TD2 TPDN VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XSTN TPI TPDN ARMI STN VDD18 VSS lamqr_ctl_nand3 wn=1.26 wp=0.84
XST  STN ST VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XRT  DETB ENI RT VDD18 VSS lamqr_ctl_nand2 wn=0.84 wp=0.84
* NOR latch, reset dominant
XT   RT TB T VDD18 VSS lamqr_ctl_nor2 wn=0.42 wp=1.68
XTB  ST T TB VDD18 VSS lamqr_ctl_nor2 wn=0.42 wp=1.68
XTO1 T TPN VDD18 VSS lamqr_ctl_inv wn=0.42 wp=0.84
XTO2 TPN TP VDD18 VSS lamqr_ctl_inv wn=0.84 wp=1.68
.ends lamqr_ctl
