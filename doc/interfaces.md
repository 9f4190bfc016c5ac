# LAMQR block interfaces and timing contract

This page fixes what each cell of `cells/` promises to its neighbours inside `lamqr_pixel`: ports,
levels, the state it takes while a rail or EN is absent, and the delays that the pixel's timeline
(Architecture, "The sequence") is built from. The architecture's block table is the plan; where this
page differs from it, the reason is given here and the row of the design review table that asked for it.

## Devices and netlist conventions
- Kit devices only, as subcircuit instances of the combined models (`.option scale=1u` is the kit's:
  w, l in um, ad/as in um2, pd/ps in um): `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5`
  (L >= 0.5 um) on VDD3 and VDD6; `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (L >= 0.15 um) on
  VDD18; `sky130_fd_pr__cap_mim_m3_1` (w, l in um, about 2 fF/um2; first pin top plate, second pin
  bottom plate, the bottom plate on the low-impedance side); `sky130_fd_pr__res_high_po` (w, l in um).
- Junction areas on every MOS. Single finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
  With nf fingers, the diffusions shared between fingers count once (see lamqr_sw for the worked form).
- No ideal element (V, I, E, G, B, S, ideal R or C) inside a cell; no `m=` on a subcircuit of our own
  (repeat the instance); `m=` on a kit device is allowed but shares one mismatch draw.
- Oxide: no g5v0d10v5 gate more than 5.5 V from its source, drain or body; no 01v8 gate more than
  1.98 V, in every state including rail ramps.
- Every size carries a short comment beside it with its reason.

## Bias lines
- IBC (20 uA into the pin) goes into a diode-connected nfet_g5v0d10v5, W = 4 um, L = 1 um, in
  lamqr_cmp. Its gate is NB. A mirror NMOS of L = 1 um with its gate on NB carries 5 uA per um of W
  (Vds >= 0.5 V). NB stays alive while EN is low (VPB needs it).
- IBDT (1 to 10 uA into the pin; 10 uA is the shortest dead time) is lamqr_dt's alone. IBDT open
  (0 uA) means DTO never rises and no current flows beyond leakage.
- No block is self-biased: IBC and IBDT set every current, so no block needs a start-up circuit
  or a start-up run. The one loop around gain is the VPB follower in lamqr_kick (stability bench,
  phase margin with the loop broken at its output).

## Levels while a rail or EN is absent
With VDD3 and VDD6 up and VDD18 at 0 V, or with EN = 0, the pixel is disabled: HOLD3 = RSTR3 = VDD3,
ARM3 = TP3 = EN3 = 0, RSTG = VDD6 (reset off), QG at VPB, keeper and comparator off, PULSE = 0.
Two 1.8-to-3.3 V shifters give this: `lamqr_lsu3` rests at 0 and `lamqr_lsu3h` rests at VDD3 while
VDD18 is absent (the architecture's single lsu3 cannot rest both ways). `lamqr_lsu6` rests at VDD6.
lamqr_ctl has no power-on state, and EN is its only reset: these levels hold after VDD18 returns only
if EN is low by then, so EN must stay low until every rail is up (datasheet, Rails and ordering).

## Ports and contracts
| cell | ports | contract |
|---|---|---|
| lamqr_div | CAT SENSE VRST RSTR3 VDD3 VSS | SENSE follows CAT times the divider's ratio about its restored level while RSTR3 = 0: 1/3 by design, 0.306 drawn at tt with the comparator on SENSE (threshold bench, extracted core), lower at the fast corners; RSTR3 = VDD3 connects SENSE to VRST through a PMOS (gate driven by an inverter on VDD3); a weak always-on path SENSE-VRST, far stronger than junction leakage at 85 C, far slower than an event |
| lamqr_cmp | INP INN OUT KX EN3 IBC NB VDD3 VSS | INP = SENSE, INN = VREF; KX (the second stage's push-pull node, idling at VSS) and OUT rise to VDD3 when INP < INN; KX drives the kick gate, OUT the down-shifter; EN3 = 0: no current but the NB diode, KX = OUT = 0 |
| lamqr_kick | KIN ARM3 HOLD3 RSTR3 EN3 QG QX NB VPB VPBS VDD3 VSS | kick buffer latches: it fires when KIN is high while ARM3 is high, stays high while KIN stays high until RSTR3 rises, then returns with a slowed edge while QG is clamped; QG clamp to VPB on RSTR3; hold NMOS QX-VSS on HOLD3; weak ~0.3 MOhm tie QG-VPB (one 0.42/20 NMOS); VPB buffer at a tenth of its current while EN3 = 0; VPB is the follower's output and VPBS its sense input, joined in lamqr_pixel |
| lamqr_sw | CAT QG QX RSTG NB EN3 VDD6 VDD3 VSS | quench NMOS QX-VSS (gate QG) under an NMOS cascode (gate VDD3) to CAT; reset PMOS (gate RSTG) over a PMOS cascode (gate VDD3); keeper (8 uA, 20/0.5 near weak inversion) mirrored from NB, off while EN3 = 0; a compensation node that takes back the reset PMOS's turn-off charge from RX |
| lamqr_dt | GO DTO IBDT VDD18 VSS | DTO rises a set delay after GO rises (current-starved into a MIM C_d, Schmitt trigger); DTO falls within 0.3 ns of GO falling, and only once C_d is reset |
| lamqr_lsu3 | A Y VDD18 VDD3 VSS | Y = A at 3.3 V; Y = 0 while VDD18 is absent |
| lamqr_lsu3h | A Y VDD18 VDD3 VSS | Y = A at 3.3 V; Y = VDD3 while VDD18 is absent |
| lamqr_lsu6 | A Y VDD18 VDD3 VDD6 VSS | Y = VDD3 (reset on) when A = 1, Y = VDD6 when A = 0 or VDD18 is absent |
| lamqr_lsd | A Y VDD3 VDD18 VSS | Y = A at 1.8 V |
| lamqr_ctl | DET DTO EN TPULL PULSE GO ARM HOLD RST RSTR TP ENC VDD18 VSS | the sequence below, on 1.8 V transistors |
| lamqr_tpull | CAT TP3 VDD3 VSS | TP3 = VDD3 pulls CAT through a res_high_po and a cascoded switch |

lamqr_kick has RSTR3 and EN3 beside HOLD3: the hold NMOS must let go at DTO while the QG clamp stays closed
until the restore ends (second review of the plan, case 3); EN3 idles the VPB buffer while disabled.

## The control sequence (lamqr_ctl, all 1.8 V)
State: an event latch Q, a test latch T, a mask M.
- Set of Q: DET = 1 while ARM = 1. Set is by level, so a DET that is already high when ARM rises
  starts a new event at once (a photon during the recharge is quenched and counted once).
- Outputs: PULSE = Q and not M; GO = Q and EN (runs lamqr_dt); ARM = 0 whenever Q = 1, DTO = 1 or
  EN = 0, and rises at least 0.25 ns after Q was cleared and DTO fell, so that PULSE stays low for at
  least 0.3 ns between two events at every corner.
- HOLD = 1 from about 1.0 ns after GO rises (0.7 to 1.5 ns over corners) until DTO rises; HOLD = 1
  whenever EN = 0.
- RSTR = 1 together with HOLD's rise, until about 1.5 ns after DTO rises (DTOD, then R2); RSTR = 1
  whenever EN = 0.
- RST = 1 from DTO's rise until about 0.3 ns after RSTR falls (R3); RST = 0 whenever EN = 0. SENSE
  is therefore released while the reset PMOS still holds CAT at VDD6, and the reset PMOS's turn-off
  kick (taken back by lamqr_sw's compensation) and the keeper's settling can only move the threshold
  up, never below its level at release.
- Q clears with RST's fall (R3), whatever DET is.
- TP: set by a rising edge of TPULL while ARM = 1, cleared by DET = 1 or EN = 0 (one edge, one pull,
  whatever TPULL's width).
- ENC = EN, buffered.
- EN = 0: Q = 1, M = 1 (PULSE = 0), HOLD = RSTR = 1, RST = 0, TP = 0, ARM = 0, GO = 0. On EN rising,
  GO rises and the normal sequence runs: dead time, recharge, restore, clear, arm; M clears when ARM
  rises, so enabling never counts.

## Delay budget at tt (worst corner in brackets)
| step | cell | delay |
|---|---|---|
| SENSE crossing VREF to OUT at VDD3/2, at the corner's SPAD slope | lamqr_cmp | <= 250 ps (400) |
| KX to QG at half swing | lamqr_kick | <= 150 ps (250) |
| OUT to DET | lamqr_lsd | <= 200 ps (350) |
| DET to PULSE, GO | lamqr_ctl | <= 150 ps (250) |
| GO rise to DTO rise at IBDT = 10 uA | lamqr_dt | about 4.6 ns, trimmed by C_d so that the pixel's dead time lies inside 5.4 to 7.5 ns |
| DTO to RST, RST to RSTG low | lamqr_ctl, lamqr_lsu6 | <= 100 ps, <= 300 ps (500) |
| any lsu3 or lsu3h edge | lamqr_lsu3, lamqr_lsu3h | <= 300 ps (500) |

## Loads and drives that benches assume
- lamqr_kick's KIN (on the comparator's KX) presents the gates of an nfet_g5v0d10v5 8/0.5 and a
  pfet_g5v0d10v5 1/0.5; lamqr_lsd's A (on OUT) an nfet 0.7/0.6 and a pfet 2/0.5 (the comparator's
  block benches load KX and OUT with these, OUT also with 5 fF of wire).
- VREF: an ideal source behind 1 kOhm, with 1 pF of line decoupling at the pin. VRST: an ideal source
  behind 100 Ohm, with 2 pF at the pin (the restore sinks C1 times the recharge swing, about 0.4 pC,
  each event). IBC and IBDT: a current source with 10 MOhm and 0.2 pF across it. Logic inputs (EN,
  TPULL, block-bench inputs): a source with 50 ps edges behind 1 kOhm, or the real driving cell.
- The SPAD's first slope at CAT is VDD6/(R_D*C_CAT) = vdd6/(8.6 kOhm * 192 fF), about 4 V/ns (1.3 V/ns
  at SENSE); block benches of the comparator use it at each corner.

## Block delays against this budget
Figures from `signoff sim signoff/lamqr.toml BENCH` at the five locked corners on 2026-12-23 (shift,
ctl and dt, which carry no row and so are not run by CI; dt with the Schmitt trigger), from the CI
run of commit 35416f9 (cmp), and from the CI run of commit 463a1b7 (kick_edge, div_restore and
sw_paths through the drawn cells' own configurations). lamqr_cmp
and lamqr_kick are extracted; the shifters, lamqr_ctl and lamqr_dt are schematic.

| step | bench | tt | worst corner | budget |
|---|---|---|---|---|
| SENSE crossing to OUT | cmp | 867 ps | 959 (ss_hot) | 250 / 400 ps: **missed** (signoff/pending) |
| OUT recovery after the restore | cmp | 3.13 ns | 3.89 (ss_hot) | 1.5 ns: **missed** |
| KIN (KX) at VDD3/2 to QG half swing | kick_edge | 158 ps | 195.9 ps (ss_hot) | 150 / 250 ps |
| OUT to DET (lsd rise) | shift | 193 ps | 253 ps (ss_hot) | 200 / 350 ps |
| DET to PULSE | ctl | 148 ps | 193 ps (ss_cold) | 150 / 250 ps |
| GO rise to HOLD rise | ctl | 1.00 ns | 0.74 (ff_cold) to 1.38 ns (ss_hot) | 0.7 to 1.5 ns |
| GO rise to DTO rise, IBDT = 10 uA | dt | 4.57 ns | 4.32 (ff_cold) to 5.04 ns (ss_cold) | 4.8 ns |
| any lsu3 edge | shift | 249 ps | 321 ps (ss_hot) | 300 / 500 ps |
| RST to RSTG (lsu6, on and off) | shift | 295 ps | 363 ps (ss_hot) | 300 / 500 ps |

The shift bench's second pulse, a reset of only 0.6 ns that starts 5 ns after the first one ends,
turns RSTG on in 319 ps and off in 339 ps at tt (417 and 448 ps at ss_hot). The reset now runs from
DTO's rise until 0.3 to 0.57 ns after RSTR falls (ctl bench: RST is 1.5 to 2.7 ns wide over the
corners). The ctl bench counts 10 of its 10 events at tt, ff_hot and ff_cold and 9 at ss_hot and
ss_cold: there the longer cycle puts its stand-in photon E inside the previous event's recharge,
where the restore holds its sense node, so E gives only a 150 ps DET glitch. The pixel benches,
whose SPAD keeps avalanching until it is quenched, count every photon (sweep: 18 of 18 at every
corner).

## Crossings
`make crossings` (signoff/crossings.toml) runs each block's bench and the pixel's quench and idle
once at the crossings beyond the locked corners: ss at -40 C with res and cap low (ss_cold_rclow),
ff at 85 C with every rail at its low edge and res and cap high (ff_hot_low), ss at 85 C with VDD6
at its low edge and VDD3 at its high edge (rails_apart, design review R5), and sf and fs at 27 C.
Run on 2026-12-23 on the tree of commit 463a1b7 (drawn cells extracted), except the lsu6 row, which
is the shift bench at these crossings on the present lamqr_lsu6 (signoff sim on 2026-12-23, schematic).

| figure | ss_cold_rclow | ff_hot_low | rails_apart | sf | fs | row |
|---|---|---|---|---|---|---|
| quench fall, ps | 817 | 947 | 969 | 857 | 870 | 800: missed, as at the locked corners |
| quench reaction, ps | 930 | 1017 | 1054 | 962 | 966 | 1500 |
| quench recharge, ps | 405 | 496 | 727 | 465 | 404 | 1000 |
| dead time, ns | 5.91 | 6.94 | 7.09 | 6.71 | 6.47 | 5 to 10 |
| quench pulses | 2 | 2 | 2 | 2 | 2 | 2 |
| idle SENSE - VRST 5 ns after arming, mV | -0.14 | 4.22 | 4.69 | 6.80 | -2.73 | within 15 |
| idle pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| VPB phase margin, deg | 85.2 | 87.4 | 86.2 | 85.9 | 85.7 | 60 |
| comparator SENSE to OUT, ps | 857 | 918 | 975 | 868 | 899 | 250 / 400: missed |
| comparator current, uA | 392 | 363 | 388 | 411 | 356 | 400 (block budget): over at sf |
| divider restore, ps | 844 | 1117 | 1297 | 1081 | 975 | 2000 |
| kick, KIN to QG half swing, ps | 158 | 172 | 177 | 156 | 161 | 250 |
| reset path, mA (RSTG at VDD3) | 3.12 | 3.05 | 2.55 | 3.61 | 4.24 | 2.2 |
| quench path, mA (QG 2.5 V, CAT 1 V) | 9.64 | 7.58 | 7.10 | 9.25 | 8.05 | 7 at ss_cold |
| lsu6 on / off, ps | 293 / 348 | 303 / 297 | 371 / 358 | 277 / 303 | 292 / 288 | 300 / 500 |

At rails_apart RSTG reaches VDD3 and the reset path still carries 2.55 mA, so the recharge (727 ps)
meets its row: design review R5 holds. The comparator's 411 uA at sf is over its block budget of
400 uA; the power row is judged at tt.
