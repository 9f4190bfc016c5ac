# LAMQR review table

The project's own record of the faults found in the plan (LAMQR design review of the plan, R1 to
R10, and a second review of the plan, cases 1 to 5): each finding, the run that shows it, and its
result now. Every result below comes from `make test` (`signoff run signoff/lamqr.toml`) at commit f44012a on
2026-12-23, on the **schematic** at the five locked corners (tt; ss and ff at 85 C and -40 C) unless
it says otherwise; nothing is drawn or extracted yet. "Met" means the row holds at every corner the row names.

## First review (R1 to R10)

| # | finding | run that shows it | result now |
|---|---|---|---|
| R1 | QG never returns to its prebias after being clamped | `quench`: photon 2 arrives 0.5 ns after PULSE falls, figures are the worse of two events; `qg_rearm_mv` (project row `qg_at_rearm`, at most 20 mV) | met: 0.07 mV at tt, 2.07 mV worst (ff_cold); was 26.5 mV at ss_hot before the kick return was sped up (Design failures, item 47) |
| R2 | the kick fires again when the hold ends | `quench`: `qg_min_v` (project row `qg_floor`, at least -0.3 V), `q6_pc` (VDD6 charge per event), `pulses` = 2 (locked row `function`) | met: QG floor -0.06 V worst (ff_hot), 0.11 V at tt; `pulses` = 2 at every corner; `q6_pc` 3.42 pC at tt (printed, no row) |
| R3 | nothing arms the pixel at EN rising | every pixel bench starts with EN = 0 for 20 ns and raises it with a 50 ps edge through 1 kOhm, no `.ic`; `quench` and `burst` count no pulse at EN rising (`function`, `function_typical`) | met: `function` 2 pulses at every corner, `function_typical` 10 at tt; no count at EN rising in either bench |
| R4 | rail order overstresses oxide; VDD18 last leaves a crowbar | `stress`: rails ramped VDD6 first, VDD3, VDD18 last; down with VDD18 first; up again with VDD18 first; `oxide_max_v` (locked row `oxide_stress`), `oxide18_max_v` (project row `oxide_1v8`), `crowbar_ma` (project row `rail_crowbar`) | thick oxide met (5.22 V worst, ff_cold); rail current met (0.89 mA worst, ss_cold); 1.8 V oxide **missed**: 2.07 V at tt, 2.15 V at ff_cold against 1.98 V (signoff/pending) |
| R5 | RSTG cannot reach VDD3 through a PMOS-cascoded shifter | lamqr_lsu6 ends in a VDD3-VDD6 inverter whose NMOS sits in the isolated p-well; `quench` at ss_cold (`recharge_ps`); the rails-apart crossing run outside CI | recharge met at every corner (516 ps worst, ss_hot; 402 ps at ss_cold); the rails-apart run is **not yet run** (signoff/pending, rails_apart) |
| R6 | comparator budget vs. fall time | `quench` at all corners (`fall_time`, `reaction_time`); `threshold` over 30 seeded samples at tt (`threshold_sigma`) | fall (740 ps worst) and reaction (772 ps worst) met at every corner; threshold sigma 10.7 mV met; the comparator block budget (250 / 400 ps) is **missed**: 513 ps at tt, 576 ps at ss_hot, cmp bench (signoff/pending, comparator_budget) |
| R7 | a photon during recharge is blind, fed, and races the latch | `burst`: two photons during a recharge, each counted once (`function_typical`), `charge_pc`; `sweep` (below, case 2) | met: `function_typical` 10 at tt (charge 1.22 pC over the burst); `sweep` 18 at every corner |
| R8 | 125 Mcps stretch missed by the plan's timeline | `model` (`periodic_mcps`) and `quench` (`dead_ns` at all corners) | dead time met at every corner (5.60 to 6.58 ns); the model and `periodic_mcps` are **not built** (signoff/pending, model); the fall-time stretch row is missed (605 ps at tt against 500) |
| R9 | CI time overruns 30 minutes | `make test` prints each bench's time (tools/bench_times.py) and CI's total | printed: CI prints each bench's time; 58 runs, 2414 s of simulation in all, longest run 197 s (prodtest1); the whole of `.ci/run` took about 7 minutes of wall time on this machine |
| R10 | disabled power and an open IBDT | `stress`: `disabled_uw` (project row `disabled_power`, at most 50 uW at tt); open IBDT: lamqr_dt's own bench (`dt`, IBDT = 0 A) | disabled power met at tt (34.5 uW; 51.1 uW at ff_hot, where the row does not apply); open IBDT: the dt bench (IBDT = 0) gives DTO 0.17 mV and 1.4 nA, run at tt outside CI |

## Second review (cases 1 to 5)

| case | finding | what was done | run that shows it | result now |
|---|---|---|---|---|
| 1 | VDD3 up with VDD6 at 0 V forward-biases the isolated p-well | datasheet rule VDD6 >= VDD3 - 0.3 V beside VDD3 >= VDD6 - 5.0 V; lamqr_lsu6 carries the p-well and deep n-well diodes as kit devices | `stress` (ramps within both rules), project row `rail_crowbar` (at most 1 mA) | fixed: `rail_crowbar` met (0.89 mA worst, ss_cold); the VDD3-first order with VDD6 0.3 V below is run on lamqr_lsu6 alone in the shift_ramp bench (1.2 uA from VDD6 at tt, tt and ff_hot only); stress ramps VDD6 first |
| 2 | a photon during recharge can raise DET before the latch clears | the event latch sets by level: if DET is high when the clear is due, PULSE drops for at least 0.3 ns and a full new event (kick, hold) starts | `sweep`: nine pairs, the second photon 0 to 2 ns after the recharge starts, at every corner (project row `photon_in_recharge`, 18 pulses) | fixed: 18 pulses at every corner |
| 3 | HOLD3 drives both the hold NMOS and the QG clamp | lamqr_kick has an RSTR3 port: the QG clamp follows RSTR3, the hold NMOS HOLD3; the kick buffer returns once RSTR3 closes the clamp | `quench` (`qg_rearm_mv`, `qg_min_v`) | fixed: `qg_at_rearm` and `qg_floor` met at every corner (above) |
| 4 | QG and SENSE float while armed | weak always-on ties: QG-VPB through a 0.42/20 NMOS (~0.3 MOhm), SENSE-VRST through a PMOS in weak inversion (tau 10 to 25 us) | `idle`: armed 1 ms with the anode below breakdown; project rows `idle_sense`, `idle_qg` (within 10 mV at the end) | fixed: SENSE 0.69 mV worst (ff_cold), QG 0.06 mV worst, after 1 ms; SENSE sits 30 to 36 mV low just after EN rises at ff_hot (signoff/pending, enable_sense_offset) |
| 5 | production test fails good pixels at a long dead time | the sequencer waits for the count to move and PULSE to fall (synchronised), plus two cycles, before each pull; 128-cycle time-out fails the test | `prodtest1`: IBDT = 1 uA at tt (project row `production_test_slow`) | fixed: 16 counts at tt (run at tt only) |
