# Design failures

Each failure met while designing LAMQR, with its cause and its fix. Figures are from `signoff sim`
runs on the schematic at the corner named.

## lamqr_kick and lamqr_sw
1. **Quench switch's rest current above the keeper's.** The VPB replica (6/0.5 at 50 nA) sat at
   the switch's density with Vds = Vgs; the switch itself idles with QX at ~2.4 V, where DIBL
   triples its current: 2.0 uA at tt against a 5 uA keeper (row: a quarter). Fix: the replica runs
   at a quarter of that density (24/0.5 at 50 nA): 0.9 uA at tt, 1.2 uA at ff_hot.
2. **Kick too slow.** With KIN's NMOS at 2/0.5 in the AOI's series stack, KIN to QG half swing took
   260 ps at tt (budget 150). Fix: KIN's NMOS 6/0.5 and ARM3's 8/0.5: 163 ps at tt, 149 ps at
   ss_cold.
3. **QG 18 mV below VPB at rearm.** The 2/0.5 clamp's channel charge lands on QG when RSTR3
   falls. A half-size dummy overcorrected (+13.6 mV); fix: a 0.6/0.5 dummy on RSTR3's complement
   (1 to 2 mV left at tt, ss_cold and ff_hot).
4. **QG pulled to -0.7 V after an event.** The kick buffer fell only when the comparator's output
   fell, which, with a slow restore, came after the QG clamp had opened again. Fix: the kick's
   holding branch is ANDed with RSTR3's complement, so KO returns as soon as the clamp closes,
   whatever the comparator does (QG stays above 0.28 V at tt).
5. **QG 40 mV below VPB at rearm.** KO's return through a 1/1 NMOS had a tail still running when
   the clamp opened. Fix: 1/0.5 (~1.5 ns edge, settled within the hold): 9.9 mV at tt.
6. **Keeper's mirror NMOS overstressed.** With the keeper off, its diode's node floats up to VDD6
   and put ~6 V across the mirror NMOS's gate and drain at ff. Fix: an NMOS cascode (gate VDD3).

## The pixel sequence
7. **SENSE released 0.5 V above VRST.** RSTR3 fell 0.15 ns after RST, before RSTG (the slower
   VDD6 shifter) was back at VDD6 and while VRST's line still carried the ~0.4 pC that the restore
   sinks during each recharge: the next threshold at CAT sat ~1.5 V below rest. Fix: RSTR falls
   ~0.8 ns after RST (one more skewed delay pair in lamqr_ctl).

## lamqr_div and lamqr_cmp
8. Restore charge injection put SENSE +31 mV high. A half-size dummy fixed it; with the larger
   switch and a minimum driver it then overcorrected to -11 mV; fixed by 3/1.5 drivers and a
   3.8 um dummy.
9. NB jumped +100 mV when EN3 switched the tails, with ~10 ns of recovery. Fixed by the diode on
   NB, a small series resistor from the pin, and a compensating capacitor from EN3's complement.
10. The divider ratio came out 0.282: SENSE's load (mostly the input pair, ~69 fF) was
    underestimated; C2 was resized from the measured load.
11. The stage-2 pair ran near triode, pushing the threshold sigma to 26 mV and moving its mean.
    Fixed with more drop on the stage-1 loads.
12. Threshold sigma was 22 mV with a tiny stage 2. Fixed with a larger stage-2 pair and an input
    pair of L = 0.75 um.
13. Enabling pulled SENSE 110 mV under VREF and flashed OUT. Fixed by holding the second stage's
    output low for ~4 ns after EN3 rises.
14. The first weak SENSE-VRST path, an NMOS gated by VDD3, spanned four decades over corners.
    Replaced by a VRST-referenced PMOS in weak inversion (tau 10 to 25 us).
15. With a 4/0.5 restore switch OUT fell 4.4 ns after the restore closed. Fixed with 8/0.5.
16. One mismatch sample drew 401 uA. Fixed by cutting the output mirror ratio from 2.5 to 2.2.

## lamqr_ctl and lamqr_dt
17. A subcircuit parameter named `ln` stopped ngspice ("Expression err: ln"): `ln` is a built-in
    function. Renamed to lgn / lgp.
18. The first dead-time trigger, a six-transistor Schmitt trigger with too strong a feedback PMOS,
    put the falling threshold at 0.13 V and DTO never rose. Replaced by a current comparator
    referred to the IBDT diode's V_GS.
19. The comparator's 2/2 PMOS load, switched by GO, put 66 fF on its bias node, which took ~18 ns
    to settle (dead time 6.5 ns). Fixed by shrinking it to 0.5/0.5.
20. DTO fell 395 to 426 ps after GO (limit 300): a weak reset of the comparator output and slow
    inverters. Fixed with a C_d-gated pull-down, a 4 um precharge PMOS and larger output devices
    (146 to 249 ps).
21. The control's delay pairs came out about five times slower than hand estimates: each long-
    channel gate loads the stage before it. Fixed by measuring the pairs alone, L = 0.22 to 0.8 um.
22. RST rose 40 ps before HOLD fell at DTO. Fixed by making HOLD one OAI gate from DTO.
23. Q's clear came 211 ps after RSTR at ss_hot (budget 200). Fixed by resizing the clear path.
24. DET to PULSE was 205 ps at tt (budget 150). Fixed by per-input PMOS sizes and skewed gates
    (148 ps).

## Level shifters and the sequencer's hook
25. lsu6 with a VDD3-gated PMOS cascode: the pull stalled at VDD3 + |Vtp| against the latch PMOS,
    a wrong DC state. Fixed with that gate one diode below VDD3.
26. lsu6 without a fast path took 1.6 to 2.1 ns: the cascode node swings 0 to VDD6 on every edge.
    Fixed with a pulse-driven NMOS-cascode path (485/561 ps at tt, still over the 300 ps budget).
27. lsd with a thin second stage: a 3.3 V edge kicked the thick inverter's output to 2.15 V on
    1.8 V gates; a pass device was too slow at ss_cold (1.15 ns). Fixed with 3.3 V inverters and
    an NMOS follower from VDD18.
28. lsu3 with series input-gated PMOS: the cross-coupled PMOS's gate-drain coupling drove nodes to
    -0.6 V and slowed it. Fixed with an NMOS rise assist.
29. d_cosim with adc_bridge in_low below in_high: each 0-X-1 edge reached Icarus as two rising
    edges (count 28, the sequencer at double speed). Fixed with in_low = in_high = VDD18/2.
30. lsu6's delay line: a Miller kick from its input took an internal node to 2.0 V on 1.8 V gates.
    Doubling the later stages cut it to 1.95 V at tt, not enough at ff (2.03 V).
31. lsu6 set by a pulse through an NMOS cascode (item 26) pulled for as long as the pulse lasted,
    so the pull followed the corner's pulse width and had to be stopped in time. Replaced by charge
    packets: a MIM whose bottom plate a 1.8 V edge drives moves a fixed charge through an NMOS
    cascode, so each pull ends by itself.
32. lsu6 packets with the cascodes' gates held at VDD3: the packet node had to rest at the cascode's
    cut-off, where it drew current, or give a short packet. Fixed by boosting each cascode's gate
    about 1.1 V through a second MIM one gate after the packet.
33. lsu6's packet node on the reset side charged from G as VDD3 ramped with VDD18 absent, which can
    turn the reset PMOS on during power-up. Fixed with switches (MSWG, MSWZ) that hold the packet
    nodes at VDD3 while VDD18 is absent.
34. lsu6 with a cascode gate taken to 0 V during the ramp: more than 5.5 V across a thick gate at
    the high VDD6. Fixed by keeping every cascode gate at VDD3 or above.
35. lsu6's rest clamps overlapped the cascodes' conduction: about 16 uA from VDD6 at rest. Fixed
    with a replica of cascode and clamp (RREF) whose p-well sits at its source; margin 180 mV
    (ff_hot) to 340 mV (ss_cold) by hand estimate in the cell's header.
36. lsu6's delay line with 3 um MIM loads was too long against the 0.6 ns reset pulse. Fixed with
    minimum devices driving smaller MIM loads (0.25 to 0.45 ns).
37. lsu6 return devices too weak: boosted gates and packet nodes had not returned before the next
    edge. Fixed with 15 kOhm gate returns (about 2 ns) and the PMOS clamps on the packet nodes.
38. lsu6 level holders with L = 40 um: outside the kit's model bins (ngspice stopped). Fixed with
    L = 8 um devices in a small NMOS-NMOS-PMOS stack.
39. A node between two series devices with no DC path floated to about +-14 V in the transient
    (only gate leakage held it). Fixed by one device of the same total length; the same fault in
    the first QG-VPB tie (two long-channel NMOS in series, inner node at 13 V) was fixed the same
    way, by one 0.42/20 NMOS.
40. lsu6 drew 25 uA from VDD3 after a VDD6-first ramp: a packet node left below the cascode's
    cut-off. Fixed by the ramp switches of item 33 (0.07 uA at tt afterwards).
41. lsd's output kicked to 2.02 V on 1.8 V gates at ff. Fixed in the follower and coupling; the
    shift bench now prints 1.96 V at ff_cold.
42. lsu3's rise assist MN5 fought the latch. Resized; lsu3 rise is 189 to 321 ps over the corners
    (shift bench).
43. The kit's pw2dn diode at 0 V bias carries a few pA in the transient that does not balance
    between its terminals (seen in the shift bench's per-rail ammeters). It is far below any figure
    that a bench judges; noted so that a few pA of rest current in lamqr_lsu6 is not read as a fault.
44. SENSE settled 30 to 36 mV below VRST just after EN rose at ff_hot: the comparator's enable edge
    (a charge injection at enable) leaves SENSE off VRST once the restore has opened. The weak
    SENSE-VRST path takes it back in tens of microseconds (idle bench); the enable order is not
    fixed yet, and the offset is inside the 67 mV margin.
45. prodtest1 (IBDT = 1 uA) stopped at 998.5 ns at tt with "timestep too small" on the trapezoidal
    rule, as the 14th pull began; a smaller step (10 ps maximum, or a 10 ps print step) stopped at
    483 ns or at the same time. Gear integration runs it through (1100 ns in a trial run, 14 pulses
    up to then); the bench uses it.
46. lamqr_lsu6's replica current came from two L = 20 um NMOS in series (MR3, MR4): during the rail
    ramps, with RREF below threshold, the node between them floated up to 7.6 V (stress bench at
    ff_cold, 6.49 V on MR4's gate oxide; shift_ramp 7.87 V at tt), the fault of item 39 again. Fixed
    with one 0.42/20 diode: twice the replica current (lsu6 at rest 1.4 uA at tt from VDD6), margin
    of the clamps 132 mV at ff_hot; thick-oxide worst 5.22 V at ff_cold (stress).
47. QG 26 mV below VPB at rearm at ss_hot (project row qg_at_rearm, 20 mV): the kick buffer's slowed
    return (NMOS 1/0.5) still ran when the clamp opened, and VPB, which takes the clamp's charge and
    gets it back on the return, was still moving. A wider VPB tail (40 uA) did not help (26.1 mV);
    NMOS 2/0.5 did: 0.4 mV at ss_hot, QG's floor -0.06 V at ff_hot (quench bench). The third
    recorded attempt on this row (items 3, 5).
48. 1.8 V gate oxide above 1.98 V in lamqr_ctl (project row oxide_1v8): R2, held high only by its
    delay pair's weak long PMOS, was coupled 0.34 V above VDD18 by the stack nodes of the NAND that
    it fed (2.23 V gate to body at ff_hot). Fixed by moving R2 to the bottom of both stacks. The
    next worst are stack nodes of other NAND gates (SN1, XN) that dip 0.2 to 0.3 V below VSS for
    tens of picoseconds while the gate is at VDD18 (2.13 to 2.15 V at ff, stress bench). With the
    lsu6 delay line (item 30) and lsd (item 41) this is the third recorded attempt; the row stays
    open in signoff/pending.

## Rest state, quench path and the drawn core
49. **Threshold near 75 mV after each rearm (review of the first cut, F1).** The reset PMOS's
    overlap couples ~35 fC into RX and CAT as it turns off, so CAT overshot VDD6 by 55 to 110 mV;
    then the 2/2 keeper, in triode at 5 uA (about 20 uS), let CAT sag 40 to 60 mV below VDD6 under
    the switch's ~1 uA prebias. SENSE was released after the reset had ended and followed CAT: 38
    to 53 mV below VRST (idle on a 20 ps step, tt, ss_cold, ff_cold). A 20/0.5 keeper alone kept
    the sag near 20 mV but not the overshoot. Fixed by releasing SENSE while the reset PMOS still
    holds CAT (lamqr_ctl: RSTR falls, RST 0.3 ns later), the keeper at 8 uA near weak inversion,
    and the restore dummy resized for CAT held at release (10.5 to 9.7 um on the schematic, then
    10.2 um for the drawn SENSE's wiring, item 60). The planted fault
    reset_ends_before_release brings the old order back: -19 to -23 mV (idle, tt and ss_cold).
50. **The honest fall time missed its row.** With the threshold back at 200 mV the comparator
    fires later: fall at ss_hot rose from 740 to 826 ps (quench, schematic), against 800 ps. The
    first cut had met the row only because of item 49.
51. **Idle bench step (F2).** The 5 us maximum step counted pulses with no photon. One maximum
    step cannot serve both the enable sequence and 1 ms of idle, so a pulse train on a spare node
    puts breakpoints over the first 60 ns. At 20 ps apart a run took 3 minutes, and the
    backward-Euler step that ngspice takes after each breakpoint moved SENSE by 3 mV against a
    20 ps maximum step; at 100 ps apart it differed by 2 to 3 mV at ss_cold and ff_cold; at 50 ps
    it agrees within about 1 mV at every corner checked, in 15 s.
52. **Comparator redesigns that did not beat the first cut (F4).** Four topologies were tried on
    the schematic before the quench path was reworked: a mirror into the output against a fixed
    sink from NB (487 to 673 ps at tt, the output node ~13 fF and slewing at 6 mV/ps); a five-
    transistor second stage driving one inverter (438 ps at tt with a light kick input, 491 ps
    with the real one, pixel fall 605 to 584 ps only, its PMOS mirror still sourcing 50 uA 250 ps
    after the crossing); three stages into a PMOS pair (483 to 746 ps, each resistor stage ~50 ps,
    PMOS gates short of swing at ss where VDD3 - VREF is 0.7 V); one telescopic stage with a PMOS
    load (590 to 860 ps). A 120-point size search on the first cut reached 486 ps. The second
    stage of the first cut also runs its 1/0.5 PMOS diode near triode at idle (2.0 V at 60 uA),
    so the slow mirror path fights the event edge.
53. **What reached the quench budget instead.** The kick gate now takes the second stage's push-
    pull node KX, so the two output inverters leave the critical path (only the down-shifter
    needs OUT): 30 ps at ss_hot with the kick gate's PMOS cut to 1/0.5. Stage 2's pull-up x6
    gained 62 ps but drew 421 uA at ff_hot against the 400 uA budget; a x1.5 / x4 pull-down split
    saved the current but cost 30 ps; x4.5 (M5 4.5/0.5) with a 24/0.5 driver and an 8/0.5 over
    12/0.5 kick gate keeps 394 uA at ff_hot and gives 678 ps at ss_hot (schematic, with the
    compensation of item 54). The comparator's own rows (OUT at 250 / 400 ps, recovery 1.5 ns)
    stay missed.
54. **Reset turn-off compensation overshot.** The first node CB (a 4/0.5 PMOS on RSTG against
    14 kOhm, with 37 fF onto RX) fell with a 0.6 ns time constant: its charge arrived after the
    keeper had already absorbed the kick and pulled CAT 140 mV below rest at enable (idle
    sense_start -37 mV at tt, -51 mV at ss_hot). Fixed with ~4.7 kOhm and 18 fF: CB falls with the
    kick, sense_start -0.5 to 7.5 mV over the corners (schematic).
55. **Quench current row at ss_hot.** The quench path carries 6.71 mA at ss_hot with QG at 2.5 V
    and CAT at 1 V (sw_paths, schematic and extracted alike); the block budget of 7 mA is an
    ss_cold figure (9.64 mA there). lamqr_sw's own row is therefore the reset path's current
    (2.55 mA worst, ss_hot, against 2.2 mA).
56. **No place to break the VPB loop (F5).** The follower's feedback gate sat on its output net
    inside lamqr_kick, so no bench could open the loop. Its sense input is now a port (VPBS),
    joined to VPB in lamqr_pixel; the stability bench drives it through 1 F and closes it for DC
    through 1 GOhm.
57. **Drawn cells: rules that bit.** A via4 on a MIM unit's top plate over its contact (54 MIM
    contact width errors; moved onto a met4 tab beside the unit); thick PMOS n-wells 1.5 um apart
    (nwell.8 wants 2.0 um); finger widths passed to the generator as "8.0" drew broken devices
    and a KIN-VDD3 short (formatted with %g now); a QX pin on met2 0.03 um short of its bar (an
    empty net in LVS); m2 wider than 3 um needs 0.28 um to other m2 (CAT plate trimmed); a via
    on a 1 um-long gate's contact pad (via.5a, a 0.32 um m1 pad added); a 0.27 um via2 area gave
    no cut (0.28 um); a MIM 0.4 um from other met3 (1.2 um needed, moved); res_high_po drawn
    0.16 um short from the tech file's l = l + 0.16 (Magic extracts the generator's own l); a
    reused loop variable moved the IBC label 26 um off its resistor.
58. **Schematic changed under a layout.** lamqr_div's dummy width changed while it was being
    drawn, and LVS failed on the size. The layout scripts now read every device size from the
    schematic when they run.
59. **The drawn kick and comparator cost more than the budget assumed.** The first lamqr_kick
    drawing added 94 ps to the pixel's fall at ss_hot on its own (nK 14 fF, KO 24 fF, QG 15 fF of
    wiring; quench, only lamqr_kick extracted); lamqr_div added 24 ps and lamqr_sw 11 ps. The
    first lamqr_cmp drawing took the comparator from 645 to 1092 ps at tt (cmp bench), all of it
    wiring on stage 2's few-fF nodes (KX, DA, DB, D8, Y) routed through shared track channels.
    A second pass grouped each fast path: lamqr_kick's nK, KO and QG fell to 12.1, 19.5 and
    13.1 fF (pixel fall at ss_hot 810 to 785 ps with lamqr_cmp still schematic), lamqr_cmp's KX,
    DA, DB and D8 to 5.0, 5.6, 4.1 and 4.5 fF (cmp 1080 to 884 ps at tt). Cc alone holds 7.3 fF
    from QG to KO and 3.2 fF from KO to substrate, so KO and QG cannot go much lower. The drawn
    comparator is still about 250 ps slower than its schematic at OUT, and the pixel's fall on the
    whole extracted core is 745 to 1000 ps (ss_hot) against its 800 ps row: stage 2's 1/0.5 diodes
    and the 4.5/0.5 pull-up gate on DA only work with a few fF on each node. Open in
    signoff/pending.
60. **Drawn SENSE and QG moved the offsets.** With lamqr_div extracted, SENSE's 34 fF of wiring
    (7 fF of it to CAT) took the divider ratio from 0.354 to 0.319 and moved SENSE 7 mV up at
    release (idle sense_start 13 mV at ff_hot, against 15 mV). Fixed with C2 at two units (ratio
    0.338 at tt, drawn) and the restore dummy at 10.2 um (sense_start -3.6 to 4.7 mV, drawn). On
    the whole extracted core QG sat 20.8 mV from VPB at rearm at ss_hot (project row, 20 mV): the
    kick's slowed return, with KO's drawn wiring, still ran when the clamp opened; resizing the
    clamp dummy (0.5 to 1.0 um) moved it by 2 mV only, and the return NMOS at 2.5/0.5 brings it to
    12 mV with QG's floor at -0.12 V (row -0.3 V). The fourth recorded attempt on this row (items 3,
    5, 47).
61. **A photon 2 that came too early.** With the slow drawn comparator the quench bench once fired
    its second photon 0.5 ns after PULSE rose, not after it fell: its two B-source latches used one
    threshold on PULSE, so the Newton iteration at PULSE's rise set both. The latch that sees PULSE
    high now needs 0.9 VDD18.
62. **ctl block bench's stand-in stimulus after the new reset order.** The later release let the
    stand-in's second avalanche of photon D end before SENSE was released (9 of 10 counts at tt);
    its avalanches now last past the release. At ss_hot and ss_cold the longer cycle still puts
    photon E inside the previous recharge (9 of 10); the pixel benches, whose SPAD avalanches until
    quenched, count every photon.

## The timed model, the sequencer and its flow
63. **A PULSE held high never ended the production test.** The sequencer's settle step restarted
    its wait on every cycle with PULSE high, so a pixel with IBDT open (CAT held, PULSE high) gave no
    DONE (found by a probe beside seq_sim: still in the settle step after 20 us). Fixed by bounding
    the settle step at the time-out: DONE rises with pass low. seq_sim keeps the case (pulse held
    high: count 0, pass 0, done 1); the RTL before the fix fails it.
64. **Unknown outputs reported where there were none.** seq_sim's first run flagged unknown outputs
    in every phase while each output was 0 or 1: Icarus 13 returns 1 from $isunknown on a
    concatenation even when every bit is known. Each output is now tested on its own.
65. **Setup missed at the slow corner after the settle fix.** Slow setup was -0.043 ns
    (ss_100C_1v60, 5 % derate). The flow's default adder mapping put the kit's half-adder cells
    (SUM about 0.59 ns at ss, against about 0.32 ns for xor2) on the path from the synchronised Gray
    count through the count comparisons to cnt_last and pass. Fixed with an empty ADDER_MAP_FILE:
    +0.260 ns.
66. **The first flow run closed with almost no margin.** With a 0.1 ns setup margin and 30 %
    utilisation the slow setup slack was +0.02 ns, and the resizer reported setup violations it
    could not repair. Skipping the repair after global route gave -0.03 ns and TNS_END_PERCENT = 5
    gave -0.08 ns. A 0.2 ns margin with every endpoint repaired after global route closes the path.
67. **The flow's last-gasp pass cost time for nothing.** It spent 109 s in global route without a
    gain; SKIP_LAST_GASP = 1 cuts global route to about 60 s. One whole run takes 2.5 minutes on one
    core.

## The drawn comparator, once more
68. **GDS not rebuilt after a schematic change.** The layout scripts read their sizes from the
    schematic, but the GDS rule depended only on the scripts, so a size change in cells/lamqr_cmp.sp
    left the old layout in place and the first runs of item 69 simulated it. The rule now depends on
    the cell's schematic too.
69. **Stage 2 sized for the drawn wiring (a sixth attempt at fall_time).** A probe of the cmp bench
    placed the drawn cell's extra delay in stage 1's RC (OP and ON carry 6 to 7 fF of wiring against
    8.5 kOhm, about 70 ps at ss_hot) and in the diode turn-off path DB to D8 to M6 (about 100 ps).
    A stage-2 tail of 90 uA with 1:1 mirrors, 6 kOhm stage-1 loads, or both, moved the kick gate's
    output by -27, -44 and -55 ps at ss_hot (extracted), drew 415 to 445 uA at ff_hot against the
    400 uA row, and moved the pixel's fall at ss_hot from 1000 to only 997 ps. A fixed sink from NB
    in place of the D8 path tripped about 200 ps later on the schematic, as in item 52. With wiring
    about equal to device capacitance on each node, sizing at a fixed current barely changes the
    delay; none of these was kept. Left open: a stage-2 layout with much less wiring on DA, DB, D8,
    OP and ON, or a stage 2 without the double turn-off path at the same current.
70. **Where the drawn comparator's delay sits.** The drawn lamqr_cmp adds 234 ps before KX at
    ss_hot (quench, photon 1, extracted against schematic): about 84 ps in stage 1 and 150 ps in
    stage 2. KX to QG is unchanged (231 against 233 ps), so the kick's load on KX costs nothing,
    which corrects the guess in item 69. Adding the drawn wiring to the schematic one net at a time
    gives OP/ON +55, KX +44, DB +39, C1P/C1N +36, DA +33, D8 +25, INP/INN +18, T1 +16 and T2 +8 ps:
    4 to 9.5 ps per fF on the diode, load and KX nodes, about 1.3 ps per fF on the cascode nodes.
71. **Stage-2 gate bars and diode ties in the device (a seventh attempt at fall_time).** The
    stage-2 mirrors' gates now sit on short bars of their own and the diodes' drains are tied to
    their gate straps inside the devices, which takes the gate channel and the met3 drops off DA,
    DB and D8 (5.6, 4.1 and 4.5 fF to 4.9, 3.2 and 3.8 fF). The pixel's fall improved by 16 ps only
    (1000 to 984 ps at ss_hot, 854 to 839 ps at tt, quench, extracted), with DRC, LVS and the
    397.5 uA current unchanged; it is kept. The row style's shared channels and met3 drops hold
    most of each node's wiring: reaching 800 ps needs about 185 ps more at ss_hot, and even no
    wiring at all on DA, DB, D8 and KX would give at most about 140 ps. Left open: a hand-placed
    stage 2 wired in li and m1 with the load resistors over the cascodes and the stage-2 pair.
72. **Diode ties in the kit's one-finger devices.** The generated device's diffusion is not centred
    on the cell origin (about 0.18 um off at w = 1), and the gate contact's m1 pad reaches 0.185 um
    below the strap. The first tie missed the strip (LVS split DA, DB and D8) and then left an m1
    notch of 0.03 um (met1.2). The jumper now runs to the cell centre and the strap is widened down
    over the pad.

## lamqr_dt with a CMOS Schmitt trigger
73. **Standard-Vt input PMOS under the starved source.** The Schmitt trigger's PMOS stack ran out
    of headroom at ss_cold: the falling threshold was 0.60 V against 0.73 V at tt, and the delay
    6.32 against 5.31 ns (dt bench). Fixed with lvt input PMOS 0.84/0.35: 0.76 to 0.81 V over the
    corners.
74. **Feedback PMOS strength, the sizing of item 18.** At 0.42/0.15 it put the falling threshold
    at 0.68 V against 0.79 V at tt. Sized 0.42/0.5.
75. **Slow reset of the trigger.** With the feedback NMOS's drain at VDD18, DTO fell 350 to 550 ps
    after GO (limit 300 ps): the feedback NMOS held the stack's middle node up, and C_d's reset edge
    lifted Y to 2.03 to 2.16 V at ff, over the 1.98 V oxide limit. A feedback PMOS driven from YB made
    it worse (420 to 700 ps). Fixed with the feedback drain on GO, a 1.68/0.7 over 1.68/0.15 stack at
    twice IBDT, and a ramp stop that ends the ramp once the trigger fires (C_d rests near 0.5 V):
    158 to 266 ps, and Y within 10 mV of VDD18.
76. **The 6.0 ns dead time at tt against qg_at_rearm at ss_hot.** With C_d at 2.74 um the dead
    time was 6.09 ns at tt, but QG ended 21.6 mV from VPB at rearm at ss_hot (row 20 mV): the kick's
    slowed return needs the hold's length. At ss_hot a dead time of 6.99, 7.13 and 7.28 ns gave 14.1,
    10.6 and 7.7 mV. C_d is 3.25 um: 7.11 ns at ss_hot, 6.36 ns at tt. A dead time of 6.0 ns at tt
    needs a faster kick return first.
77. **GO's load.** A 6/0.15 reset PMOS on C_d raised DET to GO to 151.6 ps at tt (budget 150 ps);
    back at 4/0.15 once the ramp stop shortened the reset: 148.2 ps.
78. **The old trigger over the oxide limit.** The current comparator's output inverter reached
    2.002 V in the stress bench at ff_cold; the Schmitt trigger's worst device reaches 1.963 V.
79. **Dead-time collector read the process as the corner.** tools/dead_time.tcl first took the
    corner from the deck's first line, which names only the process (ss, ff), and labelled the
    corners ss and ff. It takes the corner from the run folder's name now and checks it against the
    process.
80. **Burst bench stopped at a photon.** With the new lamqr_dt and lamqr_cmp's stage-2 layout the
    burst bench at tt stopped at the photon of 112 ns with "timestep too small" on the trapezoidal
    method (CI run of commit 2b808f0), so function_typical had no value. The bench runs with gear,
    as the kick bench does: 10 of 10 counted.

## lamqr_lsu6 with the rails apart
81. **MGR and MGW over 5.5 V with VDD6 high and VDD3 low.** At reset off Z's fall drags G, still
    low from the reset, down through MU's channel while ZF holds MGR's and MGW's gates at VDD6. G's
    only floor, MGF with its gate on VDD3, sits near VDD3 - Vtn and follows VDD3 down while ZF
    follows VDD6 up. With VDD6 at 6.93 V and VDD3 at 3.135 V the stress bench (extracted core) gave
    5.56 V at ss_cold, 5.55 V at ff_cold and 5.48 V at ff_hot, the five locked corners at most 5.23 V,
    where the rails move together. The row oxide_rails_split now runs the stress bench at that
    setting. Tried on the cell alone (A from a kit buffer, 60 fF on Y, ss_cold at that setting):
    MGF widened from 10 to 20 um, 5.43 V, too little margin; MGF's gate on BZ, 5.33 V, but the off
    edge 21 ps slower at tt (shift: 312 ps against the 300 ps budget), because MGF's gate slowed
    BZ's boost. Kept: MGF's gate on BZ with CBZ 8 to 9 um (130 to 165 fF) and MBZ2 6 to 9 um, so
    the boost keeps its speed. Stress bench: 5.03 V at ss_cold, 4.84 V at ff_cold, 4.63 V at ff_hot
    at the split rails, 4.43 to 4.81 V at the five corners; shift: off edge 295 ps at tt, 363 ps at
    ss_hot (291 and 361 before).

## Datasheet
82. **EN during the rail ramps, and the threshold.** The datasheet let VDD18 come and go at any time
    and said nothing of EN while the rails come up, but EN is lamqr_ctl's only reset: with EN high as
    VDD18 rises the pixel can stay held or arm blind. It also gave the threshold as 3 (VRST - VREF),
    200 mV, where the drawn divider's ratio is 0.306 at tt and the threshold bench gives 234 mV
    (extracted core). The datasheet now requires EN low until the rails are up and gives the
    threshold through the drawn ratio.
