* lamqr_kick: the capacitive kick of the quench switch's gate QG, its prebias line VPB, the QG
* clamp and the hold NMOS.
*   KO = KIN and (ARM3 or (KO and not RSTR3)): the kick fires when KIN rises while armed, stays up
*   while KIN stays up (ARM3 falls a few hundred ps after detection) until RSTR3 closes the QG clamp,
*   then returns on a slowed edge with QG clamped, and can't fire again until ARM3 returns.
*   KO drives QG through Cc (cap_mim_m3_1); QG rests on VPB, a replica of the quench switch at its
*   rest current density, buffered by a one-stage OTA follower and decoupled by a MIM capacitor.
*   RSTR3 clamps QG to VPB through the hold and the restore; a weak always-on tie (~0.3 MOhm) keeps
*   QG at VPB against leakage while armed. HOLD3 turns on the hold NMOS from QX to VSS. While EN3
*   is low (disabled) the VPB buffer idles at a tenth of its tail current.
.subckt lamqr_kick KIN ARM3 HOLD3 RSTR3 EN3 QG QX NB VDD3 VSS
* --- kick gate: nK = not(KIN and (ARM3 or (KO and RSTR3B))) ---
* KIN's NMOS over ARM3's is the fast path: it pulls nK (MPO's ~30 fF gate) down in < 60 ps. KIN's
* pair (nfet 6/0.5, pfet 4/0.5) is the comparator's load (Block interfaces); ARM3's NMOS is wider,
* so the stack's lower half drops little
XMNA nK KIN n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNB n1 ARM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the holding branch (KO and RSTR3B) only keeps nK low once fired: minimum-ratio sizes
XMNC n1 KO n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND n2 RSTR3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up: KIN low, or ARM3 low with KO or RSTR3B low; only the idle level, so small sizes
XMPA nK KIN VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB p1 ARM3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC nK KO p1 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE nK RSTR3B p1 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- kick driver ---
* PMOS 16 um: lifts KO (Cc in series with QG's ~100 fF, plus Cc's bottom plate) in < 100 ps;
* NMOS 2/0.5: the slowed return edge, so that the QG clamp can hold QG near VPB while Cc's charge
* flows back (QG must stay above -0.3 V: -0.06 V at ff_hot). Not slower: with 1/0.5 the return
* at ss_hot still ran when the clamp opened, and VPB, which takes the clamp's charge first and gives
* it back on the return, was 26 mV off at rearm (0.4 mV with 2/0.5, quench bench)
XMPO KO nK VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
XMNO KO nK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cc = 151 fF (8.7 x 8.7 um): about 1.5 times the switch's gate and Miller charge, so a 3.3 V step
* on KO lifts QG by ~2 V above VPB. Top plate on QG, bottom plate on the driven side KO.
XCC QG KO sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* --- QG clamp, weak tie and hold ---
* clamp 2/0.5: ~1 kOhm at Vgs 2.7 V: returns QG from its peak in < 1 ns and absorbs Cc's return
* current (~0.25 mA) with ~0.25 V of dip; injects ~5 fC into ~250 fF when it opens
XMCL QG RSTR3 VPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* charge-injection dummy, shorted across QG and driven by RSTR3's complement: takes back the clamp's
* channel charge when the clamp opens at rearm (QG within 20 mV of VPB). 0.6/0.5 against the 2/0.5
* clamp, less than half, since part of the clamp's charge goes to VPB's large capacitance; set on
* the quench bench (1 to 2 mV left at tt, ss_cold and ff_hot).
XMDM QG RSTR3B QG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
* RSTR3B: minimum inverter, its edge only has to be as fast as RSTR3's (it also ends the kick)
XMIP RSTR3B RSTR3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN RSTR3B RSTR3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* weak tie QG-VPB: one NMOS 0.42/20 (the longest channel the kit models), gate on VDD3, ~0.28 MOhm
* at every corner. It holds QG on VPB against junction leakage while the pixel sits armed (nA of
* leakage is 0.3 mV), with tau ~70 ns against QG's ~250 fF, slow against an event: the kick loses
* ~10 fC (~40 mV of its 1.9 V) to it before the clamp closes. One device, no inner node: a series
* stack's inner nodes float while VDD3 is down and ngspice lets them wander.
XMWK QG VDD3 VPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold NMOS 4/0.5: sinks the keeper's 2-10 uA with QX within a few mV of VSS, so CAT stays at
* breakdown through the cascode
XMH QX HOLD3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- VPB: replica of the quench switch at its rest density, buffered ---
* NB mirror 1/1: 5 uA into the PMOS diode MPD, which sets the tail and the replica's current
XMNB1 PD NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PD PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica feed 1/10 against 10/1: about 50 nA; into the replica diode 6/0.5 that is 8 nA/um, which
* on the 60 um switch is ~0.5 uA at rest, under a quarter of the 5 uA keeper
XMPR VREP PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR VREP VREP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
* OTA follower: PMOS pair (VPB sits near 0.5-0.8 V, too low for an NMOS pair), NMOS mirror load.
* One stage: the 1.46 pF on VPB is the dominant pole (~10 MHz), the mirror pole is above 500 MHz,
* so the loop is stable with ~90 degrees of margin. Tail: 36/1 (18 uA) switched by EN3 through
* MPTE, plus 4/1 (2 uA) always on, so that VPB stays defined while disabled at a tenth of the
* power (disabled budget 50 uW); the enable sequence's ~6 ns dead time lets it wake up.
XMPT TL PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU TU PD VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=36 l=1 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
XMPTE TL EN3B TU VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* EN3B: minimum inverter for the tail switch
XMEP EN3B EN3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN EN3B EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP1 D1 VREP TL VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VPB VPB TL VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 VPB D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VPB decoupling 1.46 pF (27 x 27 um, >= 1 pF): takes the clamp's charge with little step
XCV VPB VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends lamqr_kick
