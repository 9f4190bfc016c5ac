* lamqr_cmp
.subckt lamqr_cmp INP INN OUT KX EN3 IBC NB VDD3 VSS

* bias line
* IBC diode 4/1: 20 uA at Vgs ~1.09 V; every mirror of NB at L = 1 carries 5 uA/um
XMB0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.3 kOhm keeps the pin's capacitance off NB
XRIB IBC NB VSS sky130_fd_pr__res_high_po w=1 l=3
* 0.21 pF: ~1.5 ns filter against the tails' kick-back
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 7.6 fF from ENB cancels the tails' ~25 fC kick on NB at enable
XCNK NB ENB sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XEIP ENB EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEIN ENB EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 1
* tail 4 x 8/1: 160 uA; enable switch 6/0.5 drops < 20 mV
XMT1 T1S NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XME1 T1 EN3 T1S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: 4 units a side of 8/0.75, common-centroid cross, sigma(dVt) 2.4 mV
XM1A C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2A C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1B C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2B C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1C C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2C C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1D C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2D C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* cascodes 8/0.5, gate VDD3: hide the pair's drain and Miller capacitance
XMC1 OP VDD3 C1P VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMC2 ON VDD3 C1N VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* loads ~8.5 kOhm res_high_po: gain ~6, 0.68 V drop keeps stage 2 saturated at ss
XR1 VDD3 OP VSS sky130_fd_pr__res_high_po w=1 l=24
XR2 VDD3 ON VSS sky130_fd_pr__res_high_po w=1 l=24

* stage 2
* tail 3 x 4/1: 60 uA
XMT2 T2S NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XME2 T2 EN3 T2S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair 2.5/0.5: sigma ~7 mV, /6 at the input
XMA DA OP T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB DB ON T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PMOS diodes 1/0.5, small gates: DA pole near 50 ps
XMDA DA DA VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB DB DB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DA to VDD3 while disabled
XMDU DA EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* push-pull KX: x4.5 up through M5, x2 then x2.25 down through M7, M8, M6, so KX balances at
* INP = INN and idles at VSS; M5 4.5/0.5 slews KX and the kick gate's input
XM5 KX DA VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM7 D8 DB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 D8 D8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 KX D8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* KX held at VSS for ~4 ns after enable: the tails pull the pair's gate charge from SENSE
* faster than from VREF, which would flash the outputs
XMXD KX ENBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ENBD = not EN3, slow to fall: 0.42/8 NMOS into 14 fF
XEDP ENBD EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEDN ENBD EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCED ENBD VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* KX is the kick's input; OUT, through two inverters, the down-shifter's
* INV A 2/0.5 with a weak 0.5/0.5 PMOS: trip low, far above KX's idle level
XIAN Y KX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIAP Y KX VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* INV B: PMOS 8/0.5 raises OUT, NMOS 1/0.5 returns it after the restore
XIBP OUT Y VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XIBN OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lamqr_cmp
