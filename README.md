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

Every figure below comes from the **schematic** (no block is drawn or extracted yet), from
`make test` (`signoff run signoff/lamqr.toml`, verdict SIGNOFF OPEN) on 2026-12-23, at commit
f44012a, at the five locked corners: tt (27 C), ss and ff at
85 C and at -40 C, with each rail at its corner's 5 % edge. The worst corner is named.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| fall time, CAT 90 % to 10 % | <= 800 ps | 605 ps | 740 ps (ss_hot) | quench |
| reaction time, 200 mV crossing to QG half swing | <= 1.5 ns | 668 ps | 772 ps (ss_hot) | quench |
| recharge time, 10 % to 90 % | <= 1.0 ns | 387 ps | 516 ps (ss_hot) | quench |
| dead time, IBDT = 10 uA | 5 to 10 ns | 6.12 ns | 5.60 ns (ff_cold) to 6.58 ns (ss_hot) | quench |
| function: EN rising counts nothing, two avalanches counted once each | 2 pulses | 2 | 2 at every corner | quench |
| function at typical: 12 seeded photons | 10 pulses | 10 | (tt only) | burst |
| threshold sigma referred to CAT, 30 seeded samples | <= 15 mV | 10.7 mV | (tt only) | threshold |
| power at 40 Mcounts/s | <= 3 mW | 2.54 mW (VDD6 0.93, VDD3 1.44, VDD18 0.17) | (tt only) | power |
| production test, IBDT = 10 uA | 16 counts | 16 | 16 at every corner | prodtest |
| thick-oxide stress | <= 5.5 V | 5.02 V | 5.22 V (ff_cold) | stress |
| fall time, stretch | <= 500 ps | 605 ps: **missed** (stretch row) | | quench |
| timed model, logic bench and flow, periodic rate | | **not built** (signoff/pending) | | |

The project's own rows (Design review and the second review of the plan):

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| QG to VPB at rearm, worse of two events | <= 20 mV | 0.07 mV | 2.07 mV (ff_cold) | quench |
| QG floor over two events | >= -0.3 V | 0.11 V | -0.06 V (ff_hot) | quench |
| 1.8 V gate oxide over the stress run | <= 1.98 V | 2.07 V | 2.15 V (ff_cold): **missed** (signoff/pending) | stress |
| photons 0 to 2 ns into the recharge, nine pairs | 18 pulses | 18 | 18 at every corner | sweep |
| production test at IBDT = 1 uA | 16 counts | 16 | (tt only) | prodtest1 |
| SENSE - VRST after 1 ms armed | within 10 mV | 0.23 mV | 0.69 mV (ff_cold) | idle |
| QG - VPB after 1 ms armed | within 10 mV | -0.005 mV | -0.06 mV (ss_cold) | idle |
| largest rail current while the rails ramp | <= 1 mA | 0.49 mA | 0.89 mA (ss_cold) | stress |
| power with EN low | <= 50 uW | 34.5 uW | (row at tt; 51 uW at ff_hot) | stress |

Rows not met, and every part not built yet, stand in `signoff/pending` with their figures and
reasons; `docs/review.md` holds the project's review table and `docs/failures.md` the design
failures met on the way. `docs/datasheet.md` is the datasheet.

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
`signoff sim signoff/lamqr.toml quench --corner tt`, and plots the result. `make test` is the
command that CI (`.ci/run`) calls after installing what it uses; it prints the open items
(`signoff/pending`) and each bench's time. `docs/quench_tt.png` is a copy of the plot that
`make quench` wrote (generated by tools/plot_quench.py).

![quench at tt](docs/quench_tt.png)

## Layout of the repository

`cells/` subcircuits · `benches/` ngspice decks, the SPAD model and the figure script
`benches/measure.py` · `rtl/` the sequencer · `signoff/` the configuration, the locked limits' copy
and `pending` · `tests/` unit tests and `tests/cases/` (generated photon times, with their generator)
· `tools/` the plot and the bench-time report · `docs/` datasheet, interfaces, review table,
failures.
