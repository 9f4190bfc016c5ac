# LAMQR review table

The project's own record of the faults found in the plan (LAMQR design review of the plan, R1 to
R10, and a second review of the plan, cases 1 to 5): each finding, the run that shows it, and its
result now. Every result below comes from `signoff run signoff/lamqr.toml` on the **schematic** at
the five locked corners (tt; ss and ff at 85 C and -40 C) unless it says otherwise; nothing is drawn
or extracted yet. "Met" means the row holds at every corner the row names.

## First review (R1 to R10)

| # | finding | run that shows it | result now |
|---|---|---|---|
| R1 | QG never returns to its prebias after being clamped | `quench`: photon 2 arrives 0.5 ns after PULSE falls, figures are the worse of two events; `qg_rearm_mv` (project row `qg_at_rearm`, at most 20 mV) | @R1@ |
| R2 | the kick fires again when the hold ends | `quench`: `qg_min_v` (project row `qg_floor`, at least -0.3 V), `q6_pc` (VDD6 charge per event), `pulses` = 2 (locked row `function`) | @R2@ |
| R3 | nothing arms the pixel at EN rising | every pixel bench starts with EN = 0 for 20 ns and raises it with a 50 ps edge through 1 kOhm, no `.ic`; `quench` and `burst` count no pulse at EN rising (`function`, `function_typical`) | @R3@ |
| R4 | rail order overstresses oxide; VDD18 last leaves a crowbar | `stress`: rails ramped VDD6 first, VDD3, VDD18 last; down with VDD18 first; up again with VDD18 first; `oxide_max_v` (locked row `oxide_stress`), `oxide18_max_v` (project row `oxide_1v8`), `crowbar_ma` (project row `rail_crowbar`) | @R4@ |
| R5 | RSTG cannot reach VDD3 through a PMOS-cascoded shifter | lamqr_lsu6 ends in a VDD3-VDD6 inverter whose NMOS sits in the isolated p-well; `quench` at ss_cold (`recharge_ps`); the rails-apart crossing run outside CI | @R5@ |
| R6 | comparator budget vs. fall time | `quench` at all corners (`fall_time`, `reaction_time`); `threshold` over 30 seeded samples at tt (`threshold_sigma`) | @R6@ |
| R7 | a photon during recharge is blind, fed, and races the latch | `burst`: two photons during a recharge, each counted once (`function_typical`), `charge_pc`; `sweep` (below, case 2) | @R7@ |
| R8 | 125 Mcps stretch missed by the plan's timeline | `model` (`periodic_mcps`) and `quench` (`dead_ns` at all corners) | @R8@ |
| R9 | CI time overruns 30 minutes | `make test` prints each bench's time (tools/bench_times.py) and CI's total | @R9@ |
| R10 | disabled power and an open IBDT | `stress`: `disabled_uw` (project row `disabled_power`, at most 50 uW at tt); open IBDT: lamqr_dt's own bench (`dt`, IBDT = 0 A) | @R10@ |

## Second review (cases 1 to 5)

| case | finding | what was done | run that shows it | result now |
|---|---|---|---|---|
| 1 | VDD3 up with VDD6 at 0 V forward-biases the isolated p-well | datasheet rule VDD6 >= VDD3 - 0.3 V beside VDD3 >= VDD6 - 5.0 V; lamqr_lsu6 carries the p-well and deep n-well diodes as kit devices | `stress` (ramps within both rules), project row `rail_crowbar` (at most 1 mA) | @C1@ |
| 2 | a photon during recharge can raise DET before the latch clears | the event latch sets by level: if DET is high when the clear is due, PULSE drops for at least 0.3 ns and a full new event (kick, hold) starts | `sweep`: nine pairs, the second photon 0 to 2 ns after the recharge starts, at every corner (project row `photon_in_recharge`, 18 pulses) | @C2@ |
| 3 | HOLD3 drives both the hold NMOS and the QG clamp | lamqr_kick has an RSTR3 port: the QG clamp follows RSTR3, the hold NMOS HOLD3; the kick buffer returns once RSTR3 closes the clamp | `quench` (`qg_rearm_mv`, `qg_min_v`) | @C3@ |
| 4 | QG and SENSE float while armed | weak always-on ties: QG-VPB through a 0.42/20 NMOS (~0.3 MOhm), SENSE-VRST through a PMOS in weak inversion (tau 10 to 25 us) | `idle`: armed 1 ms with the anode below breakdown; project rows `idle_sense`, `idle_qg` (within 10 mV at the end) | @C4@ |
| 5 | production test fails good pixels at a long dead time | the sequencer waits for the count to move and PULSE to fall (synchronised), plus two cycles, before each pull; 128-cycle time-out fails the test | `prodtest1`: IBDT = 1 uA at tt (project row `production_test_slow`) | @C5@ |
