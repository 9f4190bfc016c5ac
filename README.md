# LAMQR: active quench and reset front end for one SPAD, SKY130

LAMQR is product IP for a near-infrared photon-counting chip: the front end of one thick-epitaxy
SPAD (26.2 V breakdown, about 7 fF, with 80 fF of pad) whose cathode CAT rests at the 6.6 V rail.
When an avalanche starts, LAMQR pulls the 6.6 V of excess bias off the diode in well under a
nanosecond, holds it off for a dead time set by a bias current, recharges CAT, and rearms. Each
quench gives one pulse on PULSE. Afterpulsing follows avalanche charge, so quench speed is what it
sells.

The quench switch is a wide g5v0d10v5 NMOS under a 3.3 V cascode. Its gate QG rests at a prebias
VPB just below threshold, from a replica of the switch, and a MIM coupling capacitor kicks it on
when the comparator fires. A small hold NMOS then keeps CAT down, so the wide switch conducts only
briefly, and QG is clamped to the buffered VPB line (not to VSS) until the restore ends. No gate
oxide sees more than 5.5 V.

## Block diagram

```
  SPAD ─ CAT ─► lamqr_div ─SENSE─► lamqr_cmp ─KX──► lamqr_kick ─QG,QX─► lamqr_sw ─► CAT pulled to VSS
  (cathode       C1/C2 about 1/3     ▲ VREF, IBC │   Cc kick, VPB prebias,  quench NMOS + cascode
   at 6.6 V)     restored to VRST                │   hold NMOS, QG clamp    reset PMOS + cascode ◄─ RSTG
                                                OUT                         keeper (from IBC),
                                                 └─► lamqr_lsd ─DET─► lamqr_ctl ─► PULSE    turn-off compensation
                                                              EN, TPULL ─►  1.8 V logic
                                            IBDT ─► lamqr_dt ◄──GO──────┤
                                                     └──DTO────────────►│
        lamqr_lsu3, lamqr_lsu3h (1.8 to 3.3 V): ARM3 HOLD3 RSTR3 TP3 EN3 ◄┤
        lamqr_lsu6 (1.8 V to the VDD3..VDD6 domain): RSTG ◄──── RST ──────┘
        lamqr_tpull: TP3 pulls CAT through a res_high_po (production test)
```

Eleven leaf cells in `cells/`, one hand-written SPICE subcircuit a file, and the top
`cells/lamqr_pixel.sp`. The core (lamqr_cmp, lamqr_div, lamqr_kick, lamqr_sw) is drawn by one Magic
Tcl script a cell in `layout/`, and the pixel benches simulate its extracted netlists; the other
cells stay schematic, with estimated wire loads on their nets. `doc/interfaces.md` gives each cell's
ports and contract, and the timing they build the sequence from. `rtl/lamqr_seq.sv` is the
production-test sequencer, run in the loop through ngspice's d_cosim with Icarus.

## Results

Every figure below comes from the whole CI run (`.ci/run`, which calls `make test`) on a clean clone
of commit 463a1b7 on 2026-12-23, verdict SIGNOFF OPEN. The pixel benches simulate the four drawn
cells (lamqr_cmp, lamqr_div, lamqr_kick, lamqr_sw) from their **extracted** netlists (capacitance
only) and the other cells from their **schematics**, at the five locked corners: tt (27 C), and ss
and ff at 85 C and at -40 C with each rail at its corner's 5 % edge. The worst corner is named.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| fall time, CAT 90 % to 10 % | <= 800 ps | 854 ps | 1000 (ss_hot): **missed** (signoff/pending) | quench |
| reaction time, 200 mV crossing to QG half swing | <= 1.5 ns | 954 ps | 1061 (ss_hot) | quench |
| recharge time, 10 % to 90 % | <= 1.0 ns | 433 ps | 571 (ss_hot) | quench |
| dead time, IBDT = 10 uA | 5 to 10 ns | 6.58 ns | 6.05 (ff_cold) to 7.08 (ss_hot) | quench |
| function: EN rising counts nothing, two avalanches counted once each | 2 pulses | 2 | 2 at every corner | quench |
| function at typical: 12 seeded photons | 10 pulses | 10 | (tt only) | burst |
| threshold sigma referred to CAT, 30 seeded samples | <= 15 mV | 12.5 mV | (tt only) | threshold |
| power at 40 Mcounts/s | <= 3 mW | 2.90 mW (VDD6 1.25, VDD3 1.48, VDD18 0.17) | (tt only) | power |
| production test, IBDT = 10 uA | 16 counts | 16 | 16 at every corner | prodtest |
| thick-oxide stress | <= 5.5 V | 5.03 V | 5.23 (ff_cold) | stress |
| VPB follower phase margin, loop broken at its output | >= 60 deg | 85.6 deg | 85.2 (ff_cold) | stability |
| fall time, stretch | <= 500 ps | 854 ps: **missed** (stretch row) | | quench |
| timed model, logic bench and flow, periodic rate | | **not built** (signoff/pending) | | |

On the same core with lamqr_cmp on its schematic (a `signoff run` of the main configuration in the
working tree before the comparator's layout was listed), the fall time was 547 to 775 ps (ss_hot)
and met its row at every corner: the drawn comparator's stage 2 is what costs the row. On the
schematic alone (`signoff sim --schematic`) it is 475 ps (ff_cold) to 670 ps (ss_hot), 564 ps at tt.

The project's own rows (the design review table, doc/design_review.rst):

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| SENSE - VRST 5 ns after arming (threshold after rearm) | within 15 mV | 2.93 mV | -1.34 (ss_hot) to 8.19 (ff_hot) | idle |
| SENSE - VRST after 1 ms armed | within 10 mV | 0.73 mV | 1.63 (ff_cold) | idle |
| QG - VPB after 1 ms armed | within 10 mV | -0.0021 mV | -0.0032 (ss_cold) to -0.001 (ss_hot) | idle |
| no count over 1 ms armed, enable on a fine step | 0 pulses | 0 | 0 at every corner | idle |
| no count in the idle, 30 seeded samples | 0 pulses | 0 in every sample | (tt only) | idle |
| two avalanches counted once each, 30 seeded samples | 2 pulses | 2 in every sample | (tt only) | quench |
| QG to VPB at rearm, worse of two events | <= 20 mV | 0.33 mV | 11.6 (ss_hot) | quench |
| QG floor over two events | >= -0.3 V | 0.026 V | -0.12 (ff_hot) | quench |
| photons 0 to 2 ns into the recharge, nine pairs | 18 pulses | 18 | 18 at every corner | sweep |
| production test at IBDT = 1 uA | 16 counts | 16 | (tt only) | prodtest1 |
| largest rail current while the rails ramp | <= 1 mA | 0.57 mA | 0.89 (ss_cold) | stress |
| power with EN low | <= 50 uW | 34.7 uW | (row at tt) | stress |
| 1.8 V gate oxide over the stress run | <= 1.98 V | 2.08 V | 2.16 (ff_cold): **missed** (signoff/pending) | stress |
| comparator, SENSE crossing to OUT | <= 250 ps at tt, <= 400 ps | 884 ps | 977 (ss_hot): **missed** (signoff/pending) | cmp |
| comparator OUT recovery after the restore closes | <= 1.5 ns | 3.15 ns | 3.91 (ss_hot): **missed** (signoff/pending) | cmp |

Each drawn cell has a configuration of its own (signoff/lamqr_cmp.toml and the others), which runs
DRC in the kit's KLayout deck and in Magic, LVS with netgen, extraction, and one row on that cell
alone on its extracted netlist; each ended in SIGNOFF PASS in the same CI run:

| cell | row | limit | extracted, worst corner | area |
|---|---|---|---|---|
| lamqr_cmp | idle current, enabled | <= 400 uA | 397.5 uA (ff_hot) | 4401 um2 |
| lamqr_div | restore, RSTR3 rising to SENSE within 10 mV of VRST | <= 2000 ps | 1260 ps (ss_hot) | 2446 um2 |
| lamqr_kick | KIN at VDD3/2 to QG at half swing | <= 250 ps | 195.9 ps (ss_hot) | 6603 um2 |
| lamqr_sw | reset path current, VDD6 - 5 %, VDD3 + 5 % | >= 2.2 mA | 2.55 mA (ss_hot) | 771 um2 |

Rows not met, and every part not built yet, stand in `signoff/pending` with their figures and
reasons; `doc/design_review.rst` holds the project's review table and `doc/failures.md` the design
failures met on the way. `doc/datasheet.md` is the datasheet; `make crossings` runs the blocks'
benches at the crossings beyond the locked corners, and its results are in
`doc/interfaces.md`.

![layout of lamqr_cmp](doc/layout_lamqr_cmp.png) ![layout of lamqr_div](doc/layout_lamqr_div.png)
![layout of lamqr_kick](doc/layout_lamqr_kick.png) ![layout of lamqr_sw](doc/layout_lamqr_sw.png)

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice 45, Icarus Verilog, Python 3), the sky130A kit
in `$PDK_ROOT`, and the sign-off command **`signoff`**, which is a tool this project needs and does
not carry. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
every check that failed stands in `signoff/pending`.

On a fresh machine, from the repository's root:

```
make quench    # the main job: the quench bench at typical, and build/quench_tt.png (CAT, QG, PULSE)
make test      # the tests: own unit tests, then signoff run on each configuration in signoff/
```

`make quench` builds the sequencer and a Python venv for the plot (matplotlib from PyPI), runs
`signoff sim signoff/lamqr.toml quench --corner tt --samples 0` (on the drawn cells, which it
builds with Magic first), and plots the result. `make test` is the
command that CI (`.ci/run`) calls after installing what it uses; it prints the open items
(`signoff/pending`) and each bench's time. `doc/quench_tt.png` is a copy of the plot that
`make quench` wrote (generated by tools/plot_quench.py).

![quench at tt](doc/quench_tt.png)

## Layout of the repository

`cells/` subcircuits · `layout/` the drawn cells' Magic scripts (`make layout`, into build/layout) ·
`benches/` ngspice decks, the SPAD model and the figure script `benches/measure.py` · `rtl/` the
sequencer · `signoff/` the configurations (lamqr.toml, one for each drawn cell, and crossings.toml,
which CI does not run), the locked limits' copy and `pending` · `tests/` unit tests, `tests/cases/`
(generated photon times, with their generator) and `tests/faults/` (planted faults, applied by
signoff to a copy) · `tools/` the plot and the bench-time report · `doc/` datasheet, interfaces,
design review table, failures, plots.
