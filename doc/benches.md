# LAMQR testbenches

Every bench is a plain ngspice deck in `benches/`, or a command that runs such decks, and is run by
`signoff` at each corner with the kit's models, the corner's rails and temperature, and the cells'
netlists (the drawn cells extracted). The pixel benches include `benches/pixel_env.sp`, the pixel's
surroundings: the rails, VREF behind 1 kOhm with 1 pF, VRST behind 100 Ohm with 2 pF, IBC and IBDT as
current sources with 10 MOhm and 0.2 pF across them, the SPAD with its pad, and 50 fF on PULSE. Every
pixel bench holds EN low for 20 ns and raises it with a real edge. No node gets an initial condition.

## Definitions

Rest is CAT just before an event, and 90 % and 10 % are of rest above VSS. The reaction ends when QG
crosses the middle of its rest and its peak. The start of recharge is CAT rising through 10 %, and the
dead time runs from the crossing 200 mV below rest to that start. The threshold is rest minus CAT when
the comparator's OUT crosses VDD3/2 on a slow ramp. Any missing column, unparsed line or missing edge
in a measurement is an error, never a zero.

## Pixel benches

| bench | stimulus | figures |
|---|---|---|
| quench | photon 1 at 60 ns at rest, photon 2 0.5 ns after PULSE falls | fall_ps, reaction_ps, recharge_ps, dead_ns (the worse of the two events), pulses, charge_pc, qg_rearm_mv, qg_min_v, and each event's own figures |
| sweep | nine pairs 25 ns apart, the second photon 0 to 2 ns after CAT starts to rise again | pulses (18 expected), charge_pc |
| burst | twelve seeded photons: eight far apart, two inside an earlier hold, two during a recharge | pulses (10 expected), charge_pc |
| power | a photon every 25 ns from 60 ns (40 Mcounts/s) | total_mw and p6, p3, p18 over four whole periods from 85 to 185 ns, fall_ps |
| idle | armed for 1 ms with no photon, on a 50 ps breakpoint grid over the enable sequence | pulses, sense_start_mv (5 ns after ARM3 rises), sense_end_mv, qg_end_mv |
| prodtest, prodtest1 | anode at -18 V, the sequencer in the loop through d_cosim, TEST at 60 ns; IBDT 10 uA and 1 uA | count, pass, the pulls and pulses seen on the wires |
| stress | rail ramps in the allowed orders, EN toggled mid-event, an avalanche and a test pull | oxide_max_v, oxide18_max_v, crowbar_ma, disabled_uw |

`benches/measure.py` takes the pixel benches' figures from the waveform that each deck writes. The
photon times of the sweep and burst benches are in `tests/cases/`, written by
`tests/cases/photons_gen.py`.

The stress bench is run by `benches/stress.py`, which adds a measure of every MOS gate's largest
voltage to its source, drain and body at the deck's marked line. Its timeline is the following.

| time (ns) | event |
|---|---|
| 0 to 100 | VDD6 rises |
| 20 to 120 | VDD3 rises |
| 150 to 200 | VDD18 rises, last |
| 250 | EN rises |
| 300, 302, 320 | a photon, EN falls mid-event, EN rises |
| 350, 380 | a test pull, a photon |
| 400 | EN falls, disabled before the rails go |
| 420 to 470 | VDD18 falls, first |
| 500 to 600, 510 to 600 | VDD3 and VDD6 fall |
| 650 to 700 | VDD18 rises, first this time |
| 700 to 800, 710 to 810 | VDD6 and VDD3 rise |

crowbar_ma is the largest current of any rail while the rails move (0 to 245 ns and 420 to 850 ns),
where no avalanche or recharge runs. disabled_uw is the rails' power with EN low (220 to 245 ns).

The stress bench runs at the five corners and, for the row oxide_rails_split, again at ss_cold and
ff_cold with VDD6 at its high edge (6.93 V) and VDD3 at its low edge (3.135 V), which the ordering
rule allows.

## Block benches

| bench | what it simulates | figures |
|---|---|---|
| threshold | lamqr_div and lamqr_cmp, CAT ramped down at 1 mV/ns after the restore opens | threshold_mv, the divider ratio |
| cmp | lamqr_div and lamqr_cmp, CAT falling at the SPAD's first slope, then restored | cmp_ps, out_recover_ns, cmp_ua |
| cmp_current | lamqr_cmp enabled and idle | the comparator's supply current |
| div_restore | lamqr_div after a quench, the restore closing 1.6 ns later | restore time |
| kick_edge | lamqr_kick from a 150 ps edge at KIN, the quench switch on QG | kick_ps, qg_peak_v |
| sw_paths | lamqr_sw at its operating points | iq_ma, ir_ma, ir_apart_ma |
| stability | lamqr_kick's VPB follower, the loop broken at its output with the pixel's load | phase_margin_deg |
| dt | lamqr_dt at IBDT = 10 uA, 1 uA and open | dt_ns, dt_reset_ps, dt_ua, dt1_ns, dt0_dto_v, dt0_ua |
| ctl | lamqr_ctl and lamqr_dt with a small stand-in for the pixel | pulses (10 expected) and the control's delays |
| shift, shift_ramp | the level shifters' delays, levels with VDD18 absent, lsu6 through the rail orders | delays, static currents, oxide |
| seqdemo | the sequencer in d_cosim against a stand-in pixel of kit devices | count, pass |

In the ctl bench, node S (60 fF) stands in for the sense node. An avalanche is a current pulled from
S, the test pull is an NMOS on TP through 1 kOhm, and RSTR restores S through a PMOS and 1 kOhm, so
DET (S inverted by three gates) falls about 0.4 ns after RSTR rises, as the comparator's would.

| time (ns) | stimulus | count |
|---|---|---|
| 0 to 20 | EN = 0; EN rises at 20 ns and the enable sequence runs, masked | none |
| 22 | TPULL rising edge while not armed | none |
| 30 | photon A at rest | 1 |
| 40 | TPULL rising edge while armed, held 8 ns (past the rearm) | 2 |
| 52 | photon B; a TPULL edge at 53 ns and photon C at 54 ns, both in B's hold | 3 |
| 62 | photon D; a second avalanche starts about when D's recharge does and is seen once RSTR falls | 4, 5 |
| 78 | photon E; a strong avalanche around E's recharge, DET already high when the clear is due | 6, 7 |
| 95 | photon F; EN falls at 97 ns (mid-hold) and rises at 105 ns | 8 |
| 115 | TPULL rising edge while armed | 9 |
| 125 | photon G | 10 |
| 134 | EN falls while armed | none |

The rising edges of HOLD, RST, RSTR and ARM are counted too (11 each is expected), because a glitch
would raise them, and TP's (2 expected).

## The timed model's bench

The model bench (`benches/model.tcl`) runs three block decks at the corner, builds the model's times
from them, runs the model in Icarus and then the whole pixel's quench deck.

| deck | blocks | times |
|---|---|---|
| model_react | lamqr_div, lamqr_cmp, lamqr_kick, lamqr_lsd, with lamqr_sw on QG; CAT falling at the SPAD's first slope | crossing to QG at half swing (T_REACT), crossing to DET |
| model_dead | lamqr_ctl and lamqr_dt, DET from a 1.8 V source, the pixel's shifters as loads | DET to each control edge |
| model_switch | lamqr_sw on CAT with the SPAD, quenched by lamqr_cmp and lamqr_kick, its shifters driven at the control edges of model_dead placed after its own crossing | photon to crossing (T_ONSET), T_FALL, RST to the start of recharge, T_RECHARGE |

T_DEAD is crossing to DET, plus DET to RST, plus RST to the start of recharge. T_REARM is the start of
recharge to PULSE falling. model_switch runs twice: first to its crossing, to place the control edges,
then whole. The bench prints the times, the model's dead time against the whole pixel's
(dead_error_pct, the worse of the quench bench's two events) and the highest counted rate of periodic
photons (periodic_mcps).

## The SPAD model

`benches/spad.sp` is a bench part after Cova, Longoni and Andreoni, "Towards picosecond resolution with
single-photon avalanche diodes" (Rev. Sci. Instrum., 1981). For a 32 um diameter over 12 um of fully
depleted epitaxy, C_D = eps_Si A / W = 7.0 fF and the space-charge resistance is
R_D = W^2 / (2 eps_Si v_sat A) = 8.6 kOhm. The breakdown voltage is 26.2 V. The avalanche current is
s (V(CAT, AN) - V_BD) / R_D, where the avalanche state s rises 10 to 90 % in 50 ps (tau = 22.7 ps)
when a photon arrives (PH above 0.5 V) and decays with the same tau once the current falls below the
100 uA latching current. The model holds the 80 fF pad load on CAT. Its ports are CAT, AN and PH, and
the avalanche current is i(v.xspad.vav).
