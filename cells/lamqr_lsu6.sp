* lamqr_lsu6
.subckt lamqr_lsu6 A Y VDD18 VDD3 VDD6 VSS
* 1.8 V side
XMI1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; AB: drives the NAND (14 um), the QG driver (10 um), the delay line and the Z level stack in about 35 ps
XMI2 AB A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 2:1, AB's rise starts the reset-off pulse
XMK1 ABK A VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58  ; kick drive: takes CG (about 180 fF) down in about 40 ps, so the reset-on packet starts one gate after A
XMK2 ABK A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak: ABK returns over about 1 ns, so MCLG holds FG near rest instead of kicking it up
XME11 E1 AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; delay line: three inverters hold D2 low for 0.25 to 0.45 ns; minimum devices into MIM loads, so that
XME12 E1 AB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; each input edge couples through little overlap into a heavy node (no Miller overshoot); 2:1
XCE1 E1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  ; 4.5 fF: about 60 ps a stage at tt; bottom plate on VSS
XME21 E2 E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as ME11
XME22 E2 E1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2:1
XCE2 E2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  ; as XCE1
XME31 E3 E2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; drives the NAND (15 um of gate) and holds E3 against D2's coupling
XME32 E3 E2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 2:1
XMN21 D2 AB DN2 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; NAND pull-down pair: takes CZ (about 265 fF) down in about 60 ps
XMN22 DN2 E3 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; as MN21
XMN23 D2 AB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NAND pull-ups, weak: D2 returns over about 1 ns, so MCLZ holds FZ near rest
XMN24 D2 E3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as MN23
* charge packets
XCG FG ABK sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  ; about 180 fF: a 3.5 to 4.5 V packet on G (about 40 fF) from F at rest or 5 ns after a kick; bottom plate on ABK
XCZ FZ D2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5  ; about 265 fF: a 3 V packet on Z (about 100 fF with MO1, MO2, MU); bottom plate on D2
XMGG G BG FG VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; packet cascode: moves G in about 60 ps
XMGZ Z BZ FZ VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as MGG, for the heavier Z
* cascode gate boost: BG, BZ rest at VDD3 (RBG, RBZ), kicked up with their packets
XMBG1 QG AB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; QG = not AB; strong: holds QG near VSS while FG's fall drags BG down, one gate before QG rises
XMBG2 QG AB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; drives CBG (85 fF) up in about 50 ps; holds QG at VDD18 as FG's up-kick lifts BG
XCBG BG QG sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  ; 85 fF: lifts BG (MGG's gate, about 25 fF) about 1.1 V during the packet; bottom plate on QG
XRBG VDD3 BG VSS sky130_fd_pr__res_high_po w=0.35 l=16  ; 15 kOhm: BG back to VDD3 in about 2 ns (ready for the next edge 5 ns on); loses under 10 % of the boost in a packet; no current at rest
XMBZ1 QZ D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; QZ = not D2; holds QZ near VSS as FZ's fall drags BZ down
XMBZ2 QZ D2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; drives CBZ (165 fF) up in about 50 ps
XCBZ BZ QZ sky130_fd_pr__cap_mim_m3_1 w=9 l=9  ; 165 fF: as CBG, for MGZ, MZF and MGF (about 60 fF of gate); bottom plate on QZ
XRBZ VDD3 BZ VSS sky130_fd_pr__res_high_po w=0.35 l=16  ; as RBG
XMCLG CD RREF FG VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; clamp: takes FG's up-kick (up to 0.5 mA), within 0.3 V of rest in 5 ns; n-well at VDD3
XMCLZ CD RREF FZ VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; as MCLG
XMCS CD NVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; clamps' switch: off while VDD18 is absent; wide, so it adds little to a clamp's on-resistance
XMR1 VDD6 VDD3 RN RN sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9  ; replica of the cascodes (same L, drain on VDD6 as MGG's); wide, so it runs near their cut-off density; own p-well at RN
XMR2 RREF RREF RN RN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9  ; replica of the clamps, as wide: RREF = RN - |Vtp|; n-well at RN; its gate (about 90 fF) holds RREF too
XMR3 RREF RREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; replica current: one long diode, 0.8 to 2 uA over corners (about 20 nA/um in MR1, MR2); on with VDD3, whatever VDD18. One device, not a stack: a node between two long devices floats while they are off and rose above 7 V in the rail ramps
* while VDD18 is absent: FG and FZ held at VDD3 (NVB = 0), above the cascodes' cut-off
* So neither G nor Z feeds FG or FZ as VDD3 ramps, and Z is left alone while VDD6 sits below VDD3.
XMV1 NVB DN VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; NVB = not DN; weak, since DN is only VDD3 - |Vtp| when high
XMV2 NVB DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NVB = 0 while VDD18 is absent
XMSWG FG NVB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; ties FG to VDD3 while VDD18 is absent (follows a VDD3 ramp); n-well at VDD3: FG stays below VDD3
XMSWZ FZ NVB VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as MSWG, for FZ
XMGF VDD3 BZ G VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; floor on G, gate on BZ: boosted while Z's fall drags G down at reset off, so G stays within 5.5 V of VDD6 with VDD3 at its low edge
XCR RREF VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6  ; 70 fF holds RREF against the clamps' gate coupling; bottom plate on VSS
* level stacks (no edge needed): G down while A = 1, Z down while A = 0 or VDD18 is absent
XMN1 N1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small: beats only MGW (0.42/4) and leakage, sets G low with no edge
XMC1 W1 VDD3 N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; NMOS cascode: N1 below VDD3 - Vtn
XMQ1 G VDD3 W1 G sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PMOS cascode: stops near VDD3 + |Vtp|, so no current at rest; n-well at G
XMN2 N2 AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as MN1, beats MZP (0.42/4)
XMN3 N2 DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; forces Z down (Y = VDD6) while VDD18 is absent
XMC2 W2 VDD3 N2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as MC1
XMQ2 Z VDD3 W2 Z sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as MQ1; n-well at Z
* G: MU's gate
XMGRC KG YD VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; G's return path: conducts from the set state until YD rises, after Z fell
XMGR G ZF KG VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; lifts G by 3 V within about 0.2 ns of Z falling, before ZD falls; gate on ZF, not Z, so G's packet does not couple into Z
XMGW G ZF VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper of G high while Z is low; weak, since it takes charge from G's packet
* Z: lifted by MU, lowered by the packet; weak latch feedback from Y
XMUC KU ZD VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58  ; cut-off: conducts while Z is low, off once Z is high; wider than MU, so it costs little drop
XMU Z G KU VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58  ; lifts Z (about 100 fF) 1.65 V in about 0.1 ns with G 3.5 V down
XMZF Z BZ VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; p-well at VDD3; on only while BZ is boosted: takes Z to VDD3 from either side, so FZ's packet cannot take Z below VDD3
XMZP Z Y VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds Z high; weaker than MQ2's stack, so A = 0 alone resets the latch
XMZN Z Y VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; p-well at VDD3; finishes Z at VDD3 after the packet and holds it; MU (22 um) beats it; limits Z's dip below VDD3 as G's packet couples in
* delayed copies of Z
XMF1 ZF1 Z VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; ZF = Z through two small inverters: drives MGR and MGW
XMF2 ZF1 Z VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p-well at VDD3
XMF3 ZF ZF1 VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds ZF against G's coupling through MGR
XMF4 ZF ZF1 VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; p-well at VDD3; strong: holds ZF within 0.15 V of VDD3 as G falls 4 V through MGR's overlap
XMB1 ZB Z VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; ZB = not Z; weak pull-up: ZD falls late
XMB2 ZB Z VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p-well at VDD3; strong pull-down: ZD rises early
XMSD1 ZD ZB VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; turns MUC off within about 0.1 ns of Z rising (MUC's gate is about 40 fF)
XMSD2 ZD ZB VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p-well at VDD3; slow: turns MUC back on only after G is back at VDD6
XMSD3 YD ZD VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; YD = not ZD, drives MGRC
XMSD4 YD ZD VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p-well at VDD3
* output
XMO1 Y Z VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 60 fF up by 1.65 V in about 80 ps with Z 3 V down
XMO2 Y Z VDD3 VDD3 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; p-well at VDD3; 60 fF down to VDD3 in about 70 ps, holds RSTG at VDD3 with no load current
* VDD18-absent detector: DN = VDD3 with VDD18 at 0, VSS with VDD18 present
XMD3 DN VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds DN at VSS while VDD18 is up; beats MD4
XMD4 DN VDD18 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; raises DN while VDD18 is absent, from VDD3 = |Vtp| on; gate on VDD18, so that with VDD18 up it is nearly off (under 0.3 uA into MD3)
* well diodes (areas from the drawn wells)
* VDD3 p-well around eight NMOS (28 um of width, one row) and its tap: about 120 um2 of junction; RN's
* p-well (MR1, 8 fingers of 10 um): about 70 um2; the deep n-well 1.5 um beyond both, under the
* n-well ring at VDD6: about 290 um2. The kit's models of these junctions (model__parasitic__diode_pw2dn,
* _ps2dn) are not used: they are level-3 diodes with rs = 900e-12 while their area is in um2, so ngspice
* stamps area/rs = 1e11 S in series, and the anode's current is lost below double precision (the anode
* reads 0 while the cathode carries the junction's current; a forward sweep leaves up to 63 uA
* unaccounted). The kit's n+/p-well diode stands in, with its own series term set to about 500 Ohm
* (rs_int, in Ohm um2; at its default it has the same fault), its area set for the drawn junction's
* capacitance at rest (1.35 against 0.38 fF/um2), and no perimeter term (its sidewall, php = 0.2 V and
* mjsw near 0, stalls ngspice's time step once forward-biased past 0.1 V). Its saturation current is
* about 200 times the p-well's: leakage and forward current read high, not low.
XDPW VDD3 VDD6 sky130_fd_pr__diode_pw2nd_05v5 area=59 perim=0 rs_int=29500  ; p-well (VDD3) to deep n-well (VDD6): 37 fF at 3.3 V reverse
XDPR RN VDD6 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=0 rs_int=18000  ; RN's p-well to the deep n-well: 22 fF at 3.8 V reverse
XDPS VSS VDD6 sky130_fd_pr__diode_pw2nd_05v5 area=82 perim=0 rs_int=41000  ; substrate (VSS) to deep n-well (VDD6): 40 fF at 6.6 V reverse
.ends lamqr_lsu6
