# LAMQR active quench and reset front end

LAMQR is the front end of one thick-epitaxy SPAD on a near-infrared photon-counting chip, in SKY130
(sky130A). The SPAD's cathode CAT rests at the 6.6 V rail, which with the anode at -26.2 V is 6.6 V
of excess bias. When an avalanche starts, LAMQR pulls CAT to VSS, where the SPAD sits exactly at
breakdown, holds it there for a dead time set by a bias current, recharges CAT to 6.6 V and rearms.
Each avalanche gives one pulse on PULSE. Afterpulsing follows the avalanche charge, so the quench is
made fast.

The quench switch is a wide g5v0d10v5 NMOS under a 3.3 V cascode. Its gate QG rests at a prebias VPB
just below threshold, taken from a replica of the switch, and a MIM capacitor kicks it on when the
comparator fires. A small hold NMOS then keeps CAT down, so the wide switch conducts only briefly. The
reset PMOS sits under a 3.3 V cascode too, and no gate oxide sees more than 5.5 V.

## Block diagram

```
  SPAD - CAT --> lamqr_div --SENSE--> lamqr_cmp --KX--> lamqr_kick --QG,QX--> lamqr_sw --> CAT to VSS
                 C1/C2, 1/3            VREF, IBC   |     Cc kick, VPB,          quench NMOS + cascode
                 restored to VRST                  |     hold NMOS, QG clamp    reset PMOS + cascode <- RSTG
                                                  OUT                          keeper
                                                   +--> lamqr_lsd --DET--> lamqr_ctl --> PULSE
                                                          EN, TPULL -->    1.8 V logic
                                           IBDT --> lamqr_dt <--GO--------+
                                                      +--DTO------------->|
        lamqr_lsu3, lamqr_lsu3h (1.8 V to 3.3 V): ARM3 HOLD3 RSTR3 TP3 EN3 <-+
        lamqr_lsu6 (1.8 V to the VDD3-VDD6 domain): RSTG <-- RST ------------+
        lamqr_tpull: TP3 pulls CAT through a res_high_po (production test)
```

| block | function |
|---|---|
| lamqr_div | MIM divider of about one third from CAT to SENSE, restored to VRST during each rearm |
| lamqr_cmp | two-stage NMOS-input comparator, common-centroid input pair, SENSE against VREF |
| lamqr_kick | kick driver, VPB prebias follower, QG clamp and hold NMOS |
| lamqr_sw | cascoded quench NMOS and reset PMOS, keeper, reset turn-off compensation |
| lamqr_dt | dead-time delay: IBDT mirror, current-starved ramp on a MIM, CMOS Schmitt trigger |
| lamqr_ctl | the sequence on 1.8 V transistors: event latch, test latch, hold, restore and reset |
| lamqr_lsu3, lamqr_lsu3h, lamqr_lsu6, lamqr_lsd | level shifters between 1.8 V, 3.3 V and the VDD3-VDD6 domain |
| lamqr_tpull | production-test pull on CAT |

The block circuits are described in the block circuits page, the ports and the timing contract
between blocks in the block interfaces page.

## Pins

| pin | direction | domain | range | load or drive |
|---|---|---|---|---|
| CAT | analog io | 0 to VDD6 | 0 to 6.93 V | SPAD cathode and pad; about 105 fF of the pixel's own beside the SPAD's 7 fF and the 80 fF pad |
| VREF | analog in | VDD3 | 2.433 V | four 8/0.75 um thick gates with kick-back during events; drive through at most 1 kOhm with 1 pF at the pin |
| VRST | analog in | VDD3 | 2.500 V | sinks about 0.4 pC at each recharge; drive through at most 100 Ohm with 2 pF at the pin |
| IBC | current in | VDD3 | 20 uA | diode-connected 4/1 thick NMOS behind 1.3 kOhm (about 1.1 V) |
| IBDT | current in | VDD18 | 1 to 10 uA | diode-connected 2/2 NMOS; 10 uA gives the shortest dead time |
| EN | logic in | VDD18 | 0 or VDD18 | one inverter, nfet 1.26/0.15 and pfet 2.52/0.15 |
| TPULL | logic in | VDD18 | 0 or VDD18 | one inverter, nfet 0.42/0.15 and pfet 0.84/0.15 |
| PULSE | logic out | VDD18 | 0 or VDD18 | drives 50 fF |
| VDD6 | supply | | 6.27 to 6.93 V | reset PMOS, keeper, VDD3-VDD6 shifter |
| VDD3 | supply | | 3.135 to 3.465 V | comparator, divider restore, kick, VPB, cascode gates, bias |
| VDD18 | supply | | 1.71 to 1.89 V | control logic, dead-time delay, down-shifter output |
| VSS | supply | | 0 V | substrate |

The detection threshold at CAT is about (VRST - VREF) divided by the divider's ratio, which is 0.306
on the drawn divider at tt. The threshold bench gives 234 mV at tt with the typical pin levels
(signoff sim on 2026-12-23, extracted core). The ratio is lower at the fast corners, where the MIM
capacitors are smaller against SENSE's wiring and the comparator's input pair, so the threshold is
higher there.

## Rails and ordering

Each rail may lie within 5 % of its nominal value, from -40 to 85 C. At all times, ramps included,
VDD3 must stay at or above VDD6 - 5.0 V, so that no cascode or reset-PMOS gate sees more than 5.5 V,
and VDD6 must stay at or above VDD3 - 0.3 V, so that the isolated p-well of lamqr_lsu6 (at VDD3)
does not forward-bias into its deep n-well (at VDD6). The stress bench ramps the rails in both
allowed orders with VDD18 first and last. The largest rail current while the rails move is the
rail_crowbar row of the results table.

EN is the pixel's only reset, because lamqr_ctl has no power-on state of its own. EN must be held
low until VDD6, VDD3 and VDD18 are all up, and must be taken low before VDD18 returns after a loss.
VDD18 may fall at any time, and while it is absent the pixel sits in its disabled state. The pixel
arms again only when EN is raised with the rails up. With EN high while VDD18 rises the pixel fails:
it can stay held with CAT near VSS and the recharge never started, or it can arm with CAT at VSS, so
that SENSE is released low and ends far above VREF once the keeper lifts CAT. The pixel is then
blind until SENSE's weak path restores it, microseconds later. With VDD18 up first and EN tied to
it, it can also give a PULSE with no photon while VDD3 ramps. The stress bench holds EN low through
every ramp.

## Operating modes

Enabled (EN = 1). The pixel is armed: CAT at VDD6 on the keeper, SENSE floating at VRST, QG at VPB.
An avalanche that pulls CAT below rest by more than the detection threshold is detected. PULSE
rises, the switch pulls CAT to VSS and the hold keeps it there for the dead time, during which
photons are lost because the SPAD sits at breakdown. The reset PMOS then recharges CAT with SENSE
still held at VRST, SENSE is released, the reset ends and the event latch clears. PULSE falls at
rearm. A photon that arrives during the recharge is seen once the reset ends, and is quenched and
counted once.

Disabled (EN = 0, or VDD18 absent). CAT is held at VSS, SENSE is restored, the comparator and the
keeper are off, and PULSE is 0. The disabled power is the disabled_power row. A rising EN with the
rails up runs the recharge and the rearm with PULSE and the kick masked, so enabling never counts.

Production test. With the anode held below breakdown (-18 V in the benches), each rising edge of
TPULL while the pixel is armed fires one pull of CAT: a res_high_po of about R_D and a cascoded switch
draw about 0.8 mA from CAT, as an avalanche would. The production-test sequencer (rtl/lamqr_seq.sv)
fires 16 pulls on a rising edge of TEST. It counts PULSE's rising edges in PULSE's own domain with a
Gray counter, reads the count through a two-flop synchroniser, and waits for each rearm (the count
moved and PULSE low, plus two clock cycles) before the next pull. A pull with no count within 128
clock cycles ends the burst, and so does a PULSE still high 128 cycles after the last pull (IBDT
open). The count and a pass flag (count 16 and no time-out) are then latched with DONE. A TEST held
high through a reset of the sequencer starts a burst when the reset is released.

| sequencer port | direction | meaning |
|---|---|---|
| clk | in | clock, 200 MHz in the benches |
| rst_n | in | asynchronous reset, active low |
| test | in | asynchronous; its rising edge starts a burst |
| pulse | in | the pixel's PULSE |
| tpull | out | to the pixel's TPULL, through a buffer |
| pass | out | count = 16 and no time-out |
| done | out | count and pass are valid |
| count[4:0] | out | PULSE rising edges in the last burst |

## Characteristics

The table is generated by tools/results_table.tcl (`make datasheet`) from the `signoff run` folders
of the run named in its last column. "Extracted core" means that the drawn cells (lamqr_cmp, lamqr_div,
lamqr_kick and lamqr_sw) were simulated from their extracted netlists (capacitance only) and the other
cells from their schematics; "extracted" rows judge one drawn cell alone. "Model" rows come from the
timed SystemVerilog model with its times from block benches at the same corner, and "logic" rows from
the sequencer's Icarus bench and its run through the stock OpenROAD flow. The corners are tt (27 C,
nominal rails) and ss and ff at 85 C and -40 C with each rail at its slow or fast 5 % edge. A row
with a value at tt only is judged at tt, and a row of samples gives the range over its fixed-seed
mismatch samples. oxide_rails_split is judged at ss_cold and ff_cold with VDD6 at 6.93 V and VDD3 at
3.135 V instead of the corner's rails. Open rows stand in signoff/pending with their reasons.

<!-- results table: generated by tools/results_table.tcl (make datasheet) -->
| row | source | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | unit | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| fall_time | extracted core | at most 800 | 839.9 | 985.5 | 769 | 922.4 | 732 | ps | open | CI 6d168e4 |
| reaction_time | extracted core | at most 1500 | 939.3 | 1046 | 894.7 | 995.4 | 861.9 | ps | met | CI 6d168e4 |
| recharge_time | extracted core | at most 1000 | 433.3 | 571.5 | 436 | 418.5 | 316.9 | ps | met | CI 6d168e4 |
| dead_time | extracted core | at least 5, at most 10 | 6.341 | 7.097 | 6.928 | 6.202 | 5.803 | ns | met | CI 6d168e4 |
| function | extracted core | at least 2, at most 2 | 2 | 2 | 2 | 2 | 2 | pulses | met | CI 6d168e4 |
| function_typical | extracted core | at least 10, at most 10 | 10 |  |  |  |  | pulses | met | CI 6d168e4 |
| threshold_sigma | extracted core | at most 15 | 12.96 |  |  |  |  | mV | met | CI 6d168e4 |
| power_40mcps | extracted core | at most 3.0 | 2.897 |  |  |  |  | mW | met | CI 6d168e4 |
| production_test | extracted core | at least 16, at most 16 | 16 | 16 | 16 | 16 | 16 | counts | met | CI 6d168e4 |
| oxide_stress | extracted core | at most 5.5 | 4.63 | 4.431 | 4.451 | 4.791 | 4.811 | V | met | CI 6d168e4 |
| vpb_stability | extracted core | at least 60 | 85.62 | 86.22 | 85.37 | 87.67 | 85.18 | deg | met | CI 6d168e4 |
| model_dead_time | model | at most 5 | 2.625 | 2.942 | 2.323 | 3.127 | 2.453 | % | met | CI 6d168e4 |
| logic_bench | logic, Icarus | at most 0 | 0 |  |  |  |  | failures | met | CI 6d168e4 |
| logic_setup_slack | logic, routed | at least 0 | 0.26 |  |  |  |  | ns | met | CI 6d168e4 |
| logic_hold_slack | logic, routed | at least 0 | 0.207 |  |  |  |  | ns | met | CI 6d168e4 |
| logic_routed | logic, routed | at most 0 | 0 |  |  |  |  | violations | met | CI 6d168e4 |
| comparator_delay_typical | extracted core | at most 250 | 867 |  |  |  |  | ps | open | CI 6d168e4 |
| comparator_delay | extracted core | at most 400 | 867 | 958.6 | 848 | 891.9 | 794.8 | ps | open | CI 6d168e4 |
| comparator_recovery | extracted core | at most 1.5 | 3.132 | 3.887 | 2.946 | 3.328 | 2.491 | ns | open | CI 6d168e4 |
| qg_at_rearm | extracted core | at most 20 | 0.3159 | 10.75 | 1.589 | 5.028 | 1.486 | mV | met | CI 6d168e4 |
| qg_floor | extracted core | at least -0.3 | 0.02442 | -0.05777 | 0.1852 | -0.1173 | 0.1378 | V | met | CI 6d168e4 |
| oxide_1v8 | extracted core | at most 1.98 | 2.073 | 1.988 | 2.015 | 2.132 | 2.163 | V | open | CI 6d168e4 |
| oxide_rails_split | extracted core | at most 5.5 |  |  | 5.034 |  | 4.843 | V | met | CI 6d168e4 |
| photon_in_recharge | extracted core | at least 18, at most 18 | 18 | 18 | 18 | 18 | 18 | pulses | met | CI 6d168e4 |
| production_test_slow | extracted core | at least 16, at most 16 | 16 |  |  |  |  | counts | met | CI 6d168e4 |
| idle_sense | extracted core | at least -10, at most 10 | 0.7296 | 0.4521 | 0.4113 | 1.249 | 1.629 | mV | met | CI 6d168e4 |
| idle_qg | extracted core | at least -10, at most 10 | -0.002126 | -0.001047 | -0.003256 | -0.001024 | -0.002794 | mV | met | CI 6d168e4 |
| idle_no_count | extracted core | at least 0, at most 0 | 0 | 0 | 0 | 0 | 0 | pulses | met | CI 6d168e4 |
| idle_sense_start | extracted core | at least -15, at most 15 | 3.251 | -1.071 | -0.24 | 8.361 | 5.895 | mV | met | CI 6d168e4 |
| idle_no_count_mismatch | extracted core | at least 0, at most 0 | 0 |  |  |  |  | pulses | met | CI 6d168e4 |
| function_mismatch | extracted core | at least 2, at most 2 | 2 |  |  |  |  | pulses | met | CI 6d168e4 |
| dead_time_mismatch | extracted core | at least 5, at most 10 | 6.414 |  |  |  |  | ns | met | CI 6d168e4 |
| rail_crowbar | extracted core | at most 1 | 0.5755 | 0.5989 | 0.8902 | 0.235 | 0.7842 | mA | met | CI 6d168e4 |
| disabled_power | extracted core | at most 50 | 34.66 |  |  |  |  | uW | met | CI 6d168e4 |
| periodic_rate | model | at least 125 | 121.5 |  |  |  |  | Mcounts/s | stretch, missed | CI 6d168e4 |
| fall_time_stretch | extracted core | at most 500 | 839.9 |  |  |  |  | ps | stretch, missed | CI 6d168e4 |
| cmp_idle_current | extracted | at most 400 | 390.6 | 387.7 | 358.1 | 397.5 | 371.2 | uA | met | CI 6d168e4 |
| corners | extracted |  |  |  |  |  |  |  | met | CI 6d168e4 |
| restore_time | extracted | at most 2000 | 1022 | 1260 | 1030 | 983.8 | 795 | ps | met | CI 6d168e4 |
| corners | extracted |  |  |  |  |  |  |  | met | CI 6d168e4 |
| kick_time | extracted | at most 250 | 158.2 | 195.9 | 161.5 | 152.2 | 124.9 | ps | met | CI 6d168e4 |
| corners | extracted |  |  |  |  |  |  |  | met | CI 6d168e4 |
| reset_current | extracted | at least 2.2 | 3.918 | 2.553 | 3.124 | 4.783 | 6.073 | mA | met | CI 6d168e4 |
| corners | extracted |  |  |  |  |  |  |  | met | CI 6d168e4 |
<!-- end of the results table -->

## Quench and recharge

![quench at tt](quench_tt.png)

![quench at ss_hot](quench_ss_hot.png)

The quench bench at tt and at ss_hot, the slowest corner (`make quench` and `make quench-slow`,
plotted by tools/plot_quench.py), on the extracted core. Photon 1 arrives at rest, photon 2 0.5 ns
after PULSE falls.

## Count rate

![count rate](count_rate.png)

Counted rate against the rate of Poisson photons, from the timed model with the times of its block
benches at tt and at the corners of the longest and shortest cycle, against an ideal non-paralysable
counter with the model's photon-to-recharge time (`make count-rate`, doc/count_rate.csv, generated by
tools/count_rate.tcl). At tt, 100 Mcounts/s of Poisson photons give 59.9 Mcounts/s counted and
1000 Mcounts/s give 119. A photon during the recharge is counted at rearm, so the counter is close to
non-paralysable with a dead time from photon to the start of recharge (6.47 ns at tt). The highest
periodic rate that is counted whole is 1 / (T_DEAD + T_REARM): 121.5 Mcounts/s at tt, 103.6 at ss_hot
and 138.4 at ff_cold (model bench, runs of `make count-rate` on 2026-12-23), so the 125 Mcounts/s
stretch row is missed at tt. The start of recharge to rearm is 1.89 ns at tt because the reset is held
until after SENSE is released, which keeps the threshold after rearm.

The model bench composes the dead time from block benches: crossing to DET (lamqr_div, lamqr_cmp,
lamqr_kick, lamqr_lsd), DET to RST (lamqr_ctl, lamqr_dt) and RST to the start of recharge (lamqr_sw
with the SPAD, lamqr_lsu6). It agrees with the whole extracted pixel's quench within 2.3 to 3.1 % at
the five corners (model_dead_time in the results table).

## Dead time against IBDT

![dead time against IBDT](dead_time.png)

The pixel's dead time (crossing to the start of recharge) against the current into IBDT (`make
dead-time`, doc/dead_time.csv, generated by tools/dead_time.tcl, extracted core). It runs from
5.8 ns (ff_cold) to 7.1 ns (ss_hot) at 10 uA and from 46.8 to 47.9 ns at 1 uA, roughly inversely to
IBDT. The bench's IBDT source has 10 MOhm to VDD18, which adds about 0.1 uA at the low end.

## Layout

Each drawn cell is built by one Magic script in `layout/` (`make layout`). The comparator's input
pair is a common-centroid cross (ABBA over BAAB) with dummies and matched load resistors. The
divider's unit MIMs sit in a 5 x 5 array whose inner 3 x 3 holds C1 and C2 about a common centre
inside a ring of dummies. The switches are multi-finger devices in guard rings, the PMOS in a VDD6
n-well. The pictures are generated by tools/layout_png.py.

![lamqr_cmp](layout_lamqr_cmp.png) ![lamqr_div](layout_lamqr_div.png)
![lamqr_kick](layout_lamqr_kick.png) ![lamqr_sw](layout_lamqr_sw.png)
