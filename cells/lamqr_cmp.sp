* lamqr_cmp: the event comparator. OUT rises to VDD3 when INP (SENSE) falls below INN (VREF).
*   bias: IBC -> R -> NB, the IBC diode on NB; every current below is an NB mirror, gated by EN3
*   stage 1: cascoded NMOS pair (4 + 4 units, common-centroid), res_high_po loads, gain ~6
*   stage 2: NMOS pair with PMOS diode loads (no mirror pole before it), a push-pull output X:
*            M5 mirrors DA up x3, M7/M8/M6 mirror DB down x2 then x1.5 (also x3), so X idles at
*            VSS, the trip stays at INP = INN, and the idle M7 branch carries only 2 x the tail
*   buffer:  INV A (strong NMOS, X idles far below its trip), INV B (strong PMOS) -> OUT
*   EN3 = 0: both tails open, DA pulled to VDD3, X held at VSS: OUT = 0, only the NB diode conducts
* Currents at tt (NB = 1.09 V): 160 uA + 60 uA + ~120 uA (M7 branch at idle): 358 uA from VDD3
* (343 to 385 uA over 30 fixed-seed samples: the IBC diode's mismatch moves every mirror together).
* Input-referred offset: input pair 2.4 mV, stage 2 referred through the preamp's gain of ~6;
* 30 fixed-seed samples give 10.7 mV at CAT (divider ~1/3).
* Delay, CAT crossing 200 mV below rest (4 V/ns) to OUT at VDD3/2: 513 ps at tt, 576 ps at ss_hot,
* short of the 250/400 ps budget. Where it goes at tt: the pair and cascode node ~60 ps, OP/ON
* ~35 ps, DA ~50 ps, X to INV A's trip ~120 ps, Y and OUT (~40 fF) ~200 ps. A faster preamp needs
* less gain, and stage 2's mismatch then breaks 12 mV at CAT (a gain of ~3.5 gave 19 mV).
.subckt lamqr_cmp INP INN OUT EN3 IBC NB VDD3 VSS
* --- bias line ---
* the IBC diode ("LAMQR block interfaces and timing contract", Bias lines): 4/1 at 20 uA, Vgs ~1.09 V; its gate and drain are NB
XMB0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ~1.3 kOhm from the pin: keeps the pin's 0.2 pF and its wiring off NB
XRIB IBC NB VSS sky130_fd_pr__res_high_po w=1 l=3
* 0.21 pF on NB: with the diode's ~7 kOhm, a 1.5 ns filter against the tails' kick-back
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 7.6 fF from ENB: cancels the ~25 fC that the tail mirrors return to NB when EN3 switches them
XCNK NB ENB sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* EN3 complement, minimum inverter (drives XCNK only)
XEIP ENB EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEIN ENB EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- stage 1 ---
* tail 4 x 8/1 = 32 um at 5 uA/um: 160 uA; the EN3 switch 6/0.5 above it drops < 20 mV
XMT1 T1S NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XME1 T1 EN3 T1S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input pair: 4 units a side of 8/0.75 (two fingers, drain shared), WL = 24 um2 a side:
* sigma(dVt) = 11.6 mV.um/4.9 um = 2.4 mV, the largest term of the offset; W/L = 43 a side keeps
* it in moderate inversion (gm/I ~12/V) for gain; drawn as a common-centroid cross (ABBA / BAAB).
* Its ~30 fF of drain and Miller capacitance sets the cascode node's ~40 ps; a smaller pair is
* faster but leaves no offset margin under 12 mV at CAT
XM1A C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2A C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1B C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2B C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1C C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2C C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1D C1P INP T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2D C1N INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* cascodes, gate on VDD3: hide the pair's ~30 fF of drain and Miller capacitance from OP/ON;
* 8/0.5 (~1 mS) puts the cascode pole near 4 GHz; C1P/C1N sit ~1.8 V, 0.25 V above triode at ss
XMC1 OP VDD3 C1P VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMC2 ON VDD3 C1N VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* loads ~8.5 kOhm (1 x 24 um of res_high_po, 0.4 % matching): 0.68 V drop at balance keeps stage 2's
* pair saturated at ss (CM ~2.6 V); gain ~6, so that stage 2's mismatch refers to the input divided
* by 6; the output pole (~12 fF) is ~100 ps. A lower R is faster but costs offset (gain) one for one
XR1 VDD3 OP VSS sky130_fd_pr__res_high_po w=1 l=24
XR2 VDD3 ON VSS sky130_fd_pr__res_high_po w=1 l=24
* --- stage 2 ---
* tail 3 x 4/1 = 12 um: 60 uA
XMT2 T2S NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XME2 T2 EN3 T2S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair 2.5/0.5: sigma(dVt) ~7 mV, /6 at the input; a small gate (~4 fF) on the stage-1 outputs
XMA DA OP T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB DB ON T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PMOS diodes 1/0.5: Vsg ~1.7 V at 30 uA, low gm against the pair (mirror mismatch /2 at the pair),
* small gate so the DA pole stays near 50 ps
XMDA DA DA VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB DB DB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN3 = 0: DA to VDD3, so M5 is off while the tails are open (minimum size, off when enabled)
XMDU DA EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up x3: up to 180 uA into X on an event (the event edge); the pull-down path is x2 (M7) then
* x1.5 (M6/M8), also x3 in all, so X balances at INP = INN while the idle M7 branch draws only
* 2 x the tail (~120 uA) and M6 holds X at VSS
XM5 X DA VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7 D8 DB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror 1/0.5 -> 1.5/0.5: small gates on D8 (fast turn-off of M6 on an event), a small drain on X
XM8 D8 D8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 X D8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* X held at VSS while EN3 = 0 and for ~4 ns after it rises: turning the tails on pulls the
* input pair's gate charge out of SENSE (~0.1 V, behind the restore switch) faster than out of
* VREF, which would flash OUT; 1/0.5 (~1.2 kOhm) holds X under 0.3 V against M5's 180 uA
XMXD X ENBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ENBD = not EN3, slow to fall: NMOS 0.42/8 (~15 uA) into 14 fF of MIM; PMOS 1/0.5 raises it at once
XEDP ENBD EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEDN ENBD EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCED ENBD VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* --- buffer ---
* INV A: NMOS 2/0.5 pulls Y (INV B's ~20 fF) down once X passes its trip (~1.2 V); PMOS 0.5/0.5
* only restores Y after the event, and keeps the trip low (0.8/0.5 saves ~0.3 ns of recovery
* and costs ~15 ps of delay)
XIAN Y X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIAP Y X VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* INV B: PMOS 8/0.5 (two fingers, ~1 mA) raises OUT (~40 fF with the kick and down-shifter inputs)
* in ~120 ps; NMOS 1/0.5 returns it after the restore, where time is less short
XIBP OUT Y VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XIBN OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lamqr_cmp
