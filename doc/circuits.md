# LAMQR block circuits

The cells in `cells/` carry the reason for each size beside its device. This page describes how the
less obvious ones work. Device names are those of the netlists.

## lamqr_lsd, comparator output to 1.8 V

A takes two thick inverters on VDD3, giving AB3 and A3 at full 3.3 V swing. The first inverter stays
within the comparator's output load limit (nfet 1/0.5, pfet 2/0.5). Y is driven by two thick NMOS with
3.3 V gates. MU is a follower from VDD18 on A3. Its gate reaches VDD18 + 1.4 V, so it takes Y all the
way to VDD18, and because it conducts in both directions while A3 is high it ties Y to VDD18 and a kick
on Y decays at once. MD on AB3 pulls Y to VSS under a cascode MDC whose gate is VDD3. Y therefore never
rises above VDD18, and the cell holds no 1.8 V device.

A rising edge turns MD off before MU turns on. A falling edge turns MD on one inverter before MU goes
off, and MD wins that short overlap because MU is only a follower there. AB3's edges couple into Y
through MD. MDC spreads that charge over its source node, and AB3's fall is slowed by XM1, so Y stays
within about 50 mV above VDD18 and 80 mV below VSS. The next stage's 1.8 V gate sees at most 1.97 V at
ff. With VDD18 at 0 V, Y is held at VSS by MU (A high) or by MD through MDC (A low).

## lamqr_lsu3 and lamqr_lsu3h, 1.8 V to 3.3 V

Both are cross-coupled PMOS shifters on VDD3 whose thick NMOS pull-downs take A and its 1.8 V inverse
AB straight on their gates (1.71 V at ss_cold). A VDD3 inverter drives Y, and AB also pulls Y down
directly (MN5), so Y's fall does not wait for the latch. Neither draws static current.

A detector on VDD3 (two diode-stacked thick PMOS against an NMOS gated by VDD18) raises DN only while
VDD18 is missing. DN forces the latch to its safe side: Y = 0 in lamqr_lsu3 (ARM3, TP3, EN3) and
Y = VDD3 in lamqr_lsu3h (HOLD3, RSTR3). With VDD18 present DN sits at VSS and the stack carries only
subthreshold current, because VDD3 - VDD18 (1.58 V at most over the corners) stays below two thick-PMOS
thresholds.

Internal nodes: AB = not A at 1.8 V, X = A at 3.3 V (pulled low by AB), XB = not A (pulled low by A),
Y = not XB.

## lamqr_lsu6, 1.8 V to the VDD3-VDD6 domain

lamqr_lsu6 drives RSTG, the reset PMOS's gate (60 fF). Y = VDD3 (reset on) when A = 1, and Y = VDD6
when A = 0 or while VDD18 is absent. The output is a latch of two nodes in the VDD3-VDD6 domain, Z and
Y = not Z. Z is moved by charge packets and one wide PMOS, so that no edge waits on a weak
cross-coupled device and no node is pulled by a current that has to be stopped in time.

### Charge packets

A packet is a MIM whose bottom plate is driven by 1.8 V logic and whose top plate F sits at the source
of an NMOS cascode. The cascode's drain is the node to pull. At rest the cascode's gate (BG, BZ) is at
VDD3 and F sits above the cascode's cut-off. When the bottom plate falls, F drops about 1.5 V, and the
same 1.8 V edge, one gate later, lifts the cascode's gate about 1.1 V through a second MIM (CBG, CBZ).
The cascode then lets charge flow from the node into F until F is back near the boosted gate less Vtn.
The charge is fixed by the MIMs and VDD18, not by a pulse width, so it moves the node by a set amount
and does not go on pulling. The boost lets F rest above the cut-off (no current at rest) and still take
a full packet. RBG and RBZ (15 kOhm) return the gates to VDD3 within about 2 ns.

### Edges

Reset off (A falling): D2 = NAND(AB, E3) falls for the delay line's length (E3 is A delayed, 0.25 to
0.45 ns over the corners) and drops FZ. The packet takes Z about 3 V down in about 0.1 ns, and Y rises
through MO1. MZN (gate Y) then holds Z at VDD3. MZF (gate BZ) conducts only while BZ is boosted, and it
takes Z to VDD3 from either side, so the packet cannot take Z far below VDD3, where the p-well
junctions would conduct. G is still low from the last reset on, and Z's fall drags it further down
through MU's channel. MGF, on the same boosted gate, holds it up.

Reset on (A rising): ABK (A inverted, fast fall) drops FG. A packet on the light node G (MU's gate,
about 40 fF) takes it 3.5 to 4.5 V down in 60 ps, MU (22 um) lifts Z, and Y falls through MO2. MUC, in
series with MU, is gated by ZD (Z through two inverters, fast on Z's rise, slow on its fall). It turns
MU's path off once Z is high, so MU (G still low) cannot fight the next reset-off packet, and back on
only after G has returned to VDD6. MGR and MGRC, gated by ZF and YD, lift G once Z has fallen, and MGW
keeps it there.

### Rest of the packet nodes

A drive that returns high kicks F up, and a PMOS clamp (gate RREF) takes it back down. The clamp must
not conduct at rest, so its turn-on lies above the cascode's cut-off by a margin. RREF comes from a
replica of both: MR1 as the cascode (gate VDD3, drain VDD6, like MGG) and MR2 as the clamp, 80 um each
at about 15 to 30 nA/um from MR3. MR1 sits in a p-well of its own tied to its source RN, without the
body effect that raises the cascodes' threshold (their sources sit about 2.5 V above VSS), so RN, and
with it the clamps' turn-on, lies that body effect (0.3 to 0.4 V) above the cascodes' cut-off. The
margin (clamp at 10 nA less cascode at 10 nA, shift_ramp bench, lsu6_clamp_margin_mv) is 132 mV at
ff_hot and 254 mV at tt, against about 20 mV of 3-sigma mismatch. At rest F settles between the two.
The clamps' largest mean current in the bench's rest windows (lsu6_clamp_rest_na) is 0.23 uA at tt and
0.33 uA at ff_hot. The drives return slowly (weak PMOS, about 1 ns), so the clamps take most of the
kick as it comes.

### VDD18 absent, levels and rest current

While VDD18 is absent DN rises and NVB falls. MSWG and MSWZ hold FG and FZ at VDD3, above the cascodes'
cut-off, so that as VDD3 ramps F is charged from VDD3 and never from G or Z. A charge taken from G
would turn MU on, and the reset with it. MCS opens the clamps' path, so no current flows from VDD3
through MSWG and the clamps. RREF needs only VDD3 and VDD6, so it is ready when VDD18 comes. The drives
then kick F up once more, and the first edge after that (50 ns on) is about 5 % slower.

With no edge at all, A = 1 pulls G down and A = 0 (or DN) pulls Z down, each through a small
NMOS-NMOS-PMOS stack whose PMOS (gate VDD3) stops near VDD3 + |Vtp|. These stacks set the latch by
themselves, slowly, and carry no current at rest. The latch feedback on Z (MZP, MZN, gate Y) is weak
enough for them to win at DC.

The rest current (shift bench, lsu6_vdd6_static_ua and lsu6_vdd3_static_ua) is 1.4 uA at tt and
2.5 uA at ff_hot from VDD6 (the replica and the clamps), and under 0.3 uA from VDD3 (MD4) and leakage.

### Oxide and wells

Thick gates see at most VDD6 - VDD3 + |Vtp| in operation, except those on G, the one node that goes
well below VDD3. At reset off, Z's fall drags G down while ZF still holds the gates of MGR and MGW
at VDD6, and MU's n-well is at VDD6. The floor must therefore keep G within 5.5 V of VDD6 wherever
the rails lie in their bands, and a floor at VDD3 - Vtn (about 1.4 V at ss_cold with VDD3 at its low
edge) is too low. MGF's gate is on BZ, which the reset-off packet boosts while Z falls, so the floor
rises with it. Between edges BZ is at VDD3 and MGF floors G near VDD3 - Vtn. In the stress bench
(signoff sim on 2026-12-23, extracted core) the largest thick-gate voltage is 4.43 to 4.81 V at the
five corners, on MGZ, and 5.03 V on MU with VDD6 at 6.93 V and VDD3 at 3.135 V at ss_cold (4.84 V at
ff_cold, 4.63 V at ff_hot), so G stays above 1.9 V there. BZ peaks about 1.35 V and BG about 1.2 V
above VDD3 (lamqr_lsu6 alone, driven from a kit buffer with 60 fF on Y, at tt, ss_hot, ff_hot,
ff_cold and at ss_cold with the rails split, in a scratch deck that is not kept). The 1.8 V devices
sit on the 1.8 V side only and drive MIM bottom plates and thick gates. The delay line drives MIM
loads through minimum devices, so no edge kicks a 1.8 V node past its rail. QG is driven from AB,
not from ABK, which FG's MIM pulls below VSS as G is dragged down at reset off.

MO2, MZN, MZF, MF2, MF4, MB2, MSD2 and MSD4 sit in one isolated p-well at VDD3, and MR1 in a second
isolated p-well at RN, both in one deep n-well at VDD6. Their diodes (XDPW, XDPR, XDPS) are in the
netlist, so a supply-order fault shows in the benches. The PMOS n-wells are at VDD6, except MCLG, MCLZ,
MSWG, MSWZ, MV1 and MD4 at VDD3, and MQ1, MQ2 and MR2 at their sources (G, Z, RN).

| node | meaning |
|---|---|
| AB | not A |
| ABK | not A, the kick drive |
| E1 to E3 | delay line |
| D2 | NAND(AB, E3) |
| QG, QZ | not AB and not D2, the boost drives |
| FG, FZ | packet nodes |
| BG, BZ | cascode gates |
| CD | the clamps' drains |
| RN, RREF | replica |
| G | MU's gate |
| Z | latch node, high while the reset is on |
| ZF, ZB, ZD, YD | delayed copies of Z |

## lamqr_dt, the dead-time delay

GO rising connects the ramp sink, a 1:1 mirror of the IBDT diode, to the MIM C_d, which has been
reset to VDD18, so C_d falls at IBDT / C_d. The trip stage (lamqr_dt_trip) is a six-transistor CMOS
Schmitt trigger whose PMOS stack is starved by a mirror at twice IBDT. Its falling threshold is
therefore the NMOS stack's V_GS at that current, a bias rather than a share of VDD18: it moves
0.16 V per volt of VDD18 where a share of the rail would move about 0.5 V. The input PMOS are lvt so
that both still conduct with the input at the threshold and VDD18 at 1.71 V. Once the trigger fires,
an NMOS gated by YB stops the ramp, so C_d rests near 0.5 V and its reset is short. GO falling resets
C_d through a 4/0.15 PMOS, and the trigger's feedback NMOS, whose drain is GO rather than VDD18,
pulls the stack's middle node low, so Y falls as soon as C_d is back above the threshold. With IBDT
open every mirror gate sits at VSS, C_d stays reset, DTO stays low and no current flows.

The dt bench measures the trigger's thresholds on a second lamqr_dt_trip instance driven by a
10 mV/ns triangle, biased from IBDT with GO high (signoff sim at each corner on the schematic).

| corner | falling threshold (V) | rising threshold (V) | hysteresis (mV) | GO to DTO at 10 uA (ns) | reset (ps) |
|---|---|---|---|---|---|
| tt | 0.786 | 1.237 | 451 | 4.57 | 202 |
| ss_hot | 0.755 | 1.173 | 418 | 4.94 | 263 |
| ss_cold | 0.757 | 1.187 | 430 | 5.04 | 266 |
| ff_hot | 0.788 | 1.288 | 500 | 4.47 | 169 |
| ff_cold | 0.805 | 1.295 | 491 | 4.32 | 158 |

C_d (3.25 x 3.25 um) is the trim, about 0.2 ns per um2. It is set so that the hold lasts long enough
at ss_hot for the kick's slowed return to settle before the pixel rearms (project row qg_at_rearm).

## lamqr_tpull, the production-test pull

With the anode below breakdown, TP3 = VDD3 draws about the current of an avalanche from CAT through a
res_high_po of about R_D (XR), an NMOS cascode with its gate at VDD3 (XMC) and the switch (XMS). The
resistor sits on CAT because poly over field oxide adds less capacitance to CAT than a drain junction
would.
