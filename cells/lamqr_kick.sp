* lamqr_kick
.subckt lamqr_kick KIN ARM3 HOLD3 RSTR3 EN3 QG QX NB VPB VPBS VDD3 VSS

* kick gate, nK = not(KIN and (ARM3 or (KO and RSTR3B)))
* KIN is the comparator's KX: its NMOS 8/0.5 over ARM3's 12/0.5 pulls nK down in < 60 ps;
* PMOS 1/0.5 only restores nK, so KIN takes nK down from ~1 V
XMNA nK KIN n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB n1 ARM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* holding branch, minimum ratio
XMNC n1 KO n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND n2 RSTR3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA nK KIN VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB p1 ARM3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC nK KO p1 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE nK RSTR3B p1 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick driver
* PMOS 24/0.5 lifts KO (Cc in series with QG, and the drawn wiring) in < 100 ps; NMOS 2.5/0.5 is the slowed return,
* so the clamp holds QG above -0.3 V while Cc's charge flows back
XMPO KO nK VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
XMNO KO nK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Cc 151 fF, ~1.5 x QG's gate and Miller charge: 3.3 V on KO lifts QG ~2 V; bottom plate on KO
XCC QG KO sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* QG clamp to VPB, weak tie and hold
* clamp 2/0.5, ~1 kOhm: QG back from its peak in < 1 ns
XMCL QG RSTR3 VPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy 0.6/0.5 on RSTR3B takes back the clamp's charge at rearm
XMDM QG RSTR3B QG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMIP RSTR3B RSTR3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN RSTR3B RSTR3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* tie 0.42/20, ~0.28 MOhm: holds QG on VPB against leakage, tau ~70 ns; one device, so no
* inner node floats while VDD3 is down
XMWK QG VDD3 VPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold NMOS 4/0.5 sinks the keeper's current with QX within a few mV of VSS
XMH QX HOLD3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VPB, a replica of the quench switch at its rest density
* NB mirror 1/1, 5 uA into the PMOS diode that sets the tail and the replica feed
XMNB1 PD NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PD PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica feed 1/10, ~50 nA into 24/0.5: ~0.5 uA in the 60 um switch at rest
XMPR VREP PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR VREP VREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16

* follower: PMOS pair (VPB sits at 0.4 to 0.8 V), NMOS mirror load, one stage with VPB's
* 1.46 pF as its dominant pole; VPBS is its sense input, joined to VPB in the pixel
* tail 36/1 (18 uA) switched by EN3, 4/1 (2 uA) always on: VPB stays defined while disabled
XMPT TL PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU TU PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=36 l=1 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
XMPTE TL EN3B TU VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEP EN3B EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN EN3B EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP1 D1 VREP TL VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VPB VPBS TL VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 VPB D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling 1.46 pF, 27 x 27 um
XCV VPB VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends lamqr_kick
