LAMQR design review table
=========================

Each fault found in the plan and in the first cut, with its failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Three reviews fed the table: the review of
the plan (R1 to R10), the second review of the plan (cases 1 to 5) and the review of the first cut
(F1 to F5); L1 was found in a later run. The results of R6 and R8 come from the CI run of commit 35416f9 on 2026-12-23 on a clean clone, those of R4, R9 and L1 from the CI runs named in them, the others from the CI run of commit 463a1b7 (the datasheet's results table gives every row from the CI run of 6d168e4), with the four drawn cells extracted and the other cells on their schematics, at the five locked corners, unless a row names another run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run that covers it, and its result
   * - R1
     - QG never returns to its prebias after being clamped
     - second and later avalanches: lifting QG from VSS through the prebias pair takes
       microseconds, so the next kick peaks low and the fall slows
     - serious
     - QG is clamped to VPB, a buffered, MIM-decoupled replica line, never to VSS
     - quench (photon 2 0.5 ns after PULSE falls), project row qg_at_rearm: met, 11.6 (ss_hot) worst (kick return 2.5/0.5 on the drawn core, Design failures, item 60)
   * - R2
     - the kick fires again when the hold ends
     - every event: SENSE still below VREF at the end of the hold, so the kick fights the
       recharge and drags QG below VSS
     - serious
     - the restore closes at HOLD3's rise and holds SENSE through the recharge; the kick fires
       only while ARM3; the latch clears only with DET low
     - quench: project row qg_floor and locked row function: met, QG floor -0.12 (ff_hot); 2 pulses at every corner
   * - R3
     - nothing arms the pixel at EN rising
     - every EN rising: a false count from an unrestored SENSE
     - serious
     - EN = 0 holds HOLD3 and RSTR3; EN rising runs the recharge and restore with PULSE and the
       kick masked, then arms
     - every pixel bench starts from EN = 0 with a real edge and no .ic; idle, project row
       idle_no_count: met, no count at enable at any corner (idle and quench)
   * - R4
     - rail order overstresses oxide; VDD18 last leaves a crowbar
     - VDD6 up with VDD3 low: 6.3 to 6.9 V across cascode gates
     - serious
     - datasheet rule VDD3 >= VDD6 - 5.0 V; shifters rest in the disabled state while VDD18 is
       absent
     - stress: locked row oxide_stress, project rows rail_crowbar and oxide_1v8: thick oxide met, 4.81 (ff_cold); rail current met, 0.89 (ss_cold); 1.8 V oxide **missed**, 2.16 (ff_cold) (signoff/pending); CI run of 6d168e4
   * - R5
     - RSTG cannot reach VDD3 through a PMOS-cascoded shifter
     - recharge at ss_cold with ~1.6 V of gate drive left
     - serious
     - lamqr_lsu6 ends in a VDD3-VDD6 inverter whose NMOS sits in an isolated p-well
     - quench at every corner (recharge_time); the rails-apart crossing (VDD6 low, VDD3 high, ss
       at 85 C) in make crossings: recharge met, 571 (ss_hot) worst; rails-apart crossing: RSTG reaches VDD3, reset path 2.55 mA, recharge 727 ps (make crossings)
   * - R6
     - comparator budget against the fall time
     - ss_cold: an input pair sized for the offset with a mirror load gives 550 to 650 ps
     - serious
     - low-gain preamp with resistor loads, quench path >= 7 mA at ss_cold
     - quench (fall_time, reaction_time), threshold over 30 samples (threshold_sigma): reaction met, 1044 (ss_hot) worst; threshold sigma met, 13.0 mV; fall **missed** on the extracted core, 984 (ss_hot) (signoff/pending)
   * - R7
     - a photon during recharge is blind, fed, and races the latch
     - avalanche while the reset is on: lost count or a double count
     - serious
     - start of recharge to armed kept short; DET accepted once RSTR has fallen; C_d minimum reset
     - burst (function_typical), sweep (photon_in_recharge): met: function_typical 10 at tt, photon_in_recharge 18 at every corner
   * - R8
     - the 125 Mcounts/s stretch is missed by the plan's timeline
     - tt: 8.5 ns to rearm gives 117 Mcounts/s
     - stretch
     - dead time 6.0 ns typical; recharge to armed at most 1.3 ns
     - model (periodic_rate, stretch) and quench (dead_time): dead time met, 5.80 (ff_cold) to 7.10 ns (ss_hot); periodic rate **missed** (stretch), 121.5 Mcounts/s at tt (model), because the start of recharge to rearm is 1.89 ns at tt, not 1.3 ns: the reset is held past the release of SENSE for the threshold after rearm (F1)
   * - R9
     - CI time overruns 30 minutes
     - prodtest at five corners plus faults on it: 35 to 50 minutes
     - minor
     - faults aim at short benches; configurations run side by side; bench times printed
     - make test prints each bench's time, the planted faults' reruns and the whole run's simulation time: printed; the CI runs of 0685466 and 6d168e4 on clean clones took 18 and 26 minutes of wall time on this 8-core machine and printed 7420 and 10849 s of simulation on one core, faults and the OpenROAD flow included, **over** the 7,200 s budget (signoff/pending); the run of 35416f9 printed 4295 s
   * - R10
     - disabled power and an open IBDT
     - EN = 0: keeper into the hold NMOS, up to 69 uW; open IBDT: stuck in hold
     - minor
     - keeper off while disabled; an open IBDT leaves CAT held with PULSE high
     - stress, project row disabled_power: met, 34.7 at tt

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - case
     - finding
     - failing case
     - severity
     - fix
     - run that covers it, and its result
   * - 1
     - VDD3 up with VDD6 at 0 V forward-biases the isolated p-well
     - VDD3 first: the p-well at VDD3 into its deep n-well at 0 V
     - serious
     - datasheet rule VDD6 >= VDD3 - 0.3 V; lamqr_lsu6 carries its well diodes
     - stress, project row rail_crowbar: met, 0.89 (ss_cold) worst
   * - 2
     - a photon during recharge can raise DET before the latch clears
     - lost or merged count
     - serious
     - the event latch sets by level, so a DET high at arming starts a new event
     - sweep, project row photon_in_recharge: met, 18 pulses at every corner
   * - 3
     - HOLD3 drives both the hold NMOS and the QG clamp
     - the hold must let go at DTO while the clamp stays closed through the restore
     - serious
     - lamqr_kick's QG clamp follows RSTR3, the hold NMOS HOLD3
     - quench, project rows qg_at_rearm and qg_floor: met, QG at rearm 11.6 (ss_hot) worst, floor -0.12 (ff_hot)
   * - 4
     - QG and SENSE float while armed
     - junction leakage walks the threshold and the prebias over a long idle
     - serious
     - weak always-on ties QG-VPB and SENSE-VRST
     - idle, project rows idle_sense and idle_qg: met, SENSE 1.63 (ff_cold) and QG -0.0032 (ss_cold) to -0.001 (ss_hot) after 1 ms
   * - 5
     - production test fails good pixels at a long dead time
     - IBDT = 1 uA: pulls arrive before the pixel rearms
     - serious
     - the sequencer waits for the count to move and PULSE to fall, with a time-out
     - prodtest1, project row production_test_slow: met, 16 counts at tt

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run that covers it, and its result
   * - F1
     - threshold after rearm: the threshold at CAT sits near 75 mV, not 200 mV, for tens of
       microseconds after each rearm
     - CAT overshoots VDD6 when the reset PMOS turns off (its overlap charge, ~35 fC), then sags
       below VDD6 until the keeper, in triode, matches the switch's prebias current; SENSE was
       released after the reset ended, so it followed CAT: 38 to 53 mV below VRST (tt, ss_cold,
       ff_cold)
     - serious
     - SENSE is released while the reset PMOS still holds CAT (lamqr_ctl: RSTR falls first, RST
       0.3 ns later); the keeper runs near weak inversion at 8 uA (20/0.5), so CAT rests within
       ~20 mV of VDD6; lamqr_sw takes the reset PMOS's turn-off charge back through a MIM driven
       from a node that falls as RSTG rises; the restore dummy is sized for CAT held at release
     - idle, project rows idle_sense_start (5 ns after arming, within 15 mV) and idle_sense (after
       1 ms, within 10 mV), every corner; planted fault reset_ends_before_release caught by
       idle_sense_start: met, SENSE - VRST -1.34 (ss_hot) to 8.19 (ff_hot) 5 ns after arming and 1.63 (ff_cold) worst after 1 ms; the planted fault fails idle_sense_start (-19 to -23 mV) and is caught
   * - F2
     - idle bench step: the idle bench's 5 us maximum step gives wrong answers
     - a count with no photon at ss_cold and ff_cold, CAT near VSS for ~1 us after EN at tt
     - serious
     - a pulse train on a spare node puts a breakpoint every 50 ps over the first 60 ns (the
       enable sequence), free steps after; checked against a 20 ps maximum step over 400 ns
     - idle, project row idle_no_count, every corner: met, no count at any corner; the 50 ps breakpoint grid agrees with a 20 ps maximum step within about 1 mV of SENSE (Design failures, item 51)
   * - F3
     - mismatch count without a photon: the pixel counts with no photon under mismatch
     - quench bench, 16 samples at tt: one sample fires ~30 ns after arming (switch 0.98 uA against
       a keeper delivering 0.20 uA in triode)
     - serious
     - as F1
     - quench over 30 fixed-seed samples (project row function_mismatch, exactly 2 in every
       sample) and idle over 30 samples (idle_no_count_mismatch): met, 2 pulses in each of 30 samples, no count in each of 30 idle samples
   * - F4
     - comparator budget and extraction margin: the quench path has no margin for extraction
     - comparator 513 / 576 ps (tt / ss_hot) against 250 / 400 ps, recovery 2.4 ns against
       1.5 ns; fall 740 ps at ss_hot against 800 ps before drawn capacitance
     - serious
     - the kick gate takes the comparator's second-stage node KX directly (two inverters off the
       critical path), stage 2's pull-up x4.5, a stronger kick gate and driver, the reset
       turn-off compensation; five recorded attempts at a faster comparator topology failed
       (Design failures)
     - cmp bench, project rows comparator_delay_typical, comparator_delay and comparator_recovery;
       quench at every corner on the extracted core: comparator rows **missed** (884 at tt, 977 (ss_hot) worst; recovery 3.91 (ss_hot)); fall **missed** on the extracted core (745 (ff_cold) to 1000 (ss_hot)); on the schematic the fall is 475 to 670 ps (ss_hot), 564 ps at tt, and 547 to 775 ps with only lamqr_cmp on its schematic (signoff/pending)
   * - F5
     - stability bench: the VPB follower is a feedback amplifier with no stability run
     - no bench
     - serious
     - the follower's sense input is its own port (VPBS), joined to VPB in the pixel, so the loop
       can be broken at the output with the pixel's load on it
     - stability at every corner, locked row vpb_stability (at least 60 degrees): met, 85.2 (ff_cold) worst, 87.7 (ff_hot) best

Found in later runs
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - run that covers it, and its result
   * - L1
     - lamqr_lsu6: G's floor follows VDD3
     - reset off, VDD6 6.93 V, VDD3 3.135 V: 5.56 V on MGW
     - minor
     - MGF's gate on BZ
     - stress, project row oxide_rails_split: met, 5.03 V (ss_cold), CI run of 6d168e4
