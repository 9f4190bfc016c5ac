# LAMQR datasheet (preliminary)

Active quench and reset front end for one thick-epitaxy SPAD, SKY130 (g5v0d10v5, 01v8, MIM and
poly resistor devices of the sky130A kit). The comparator, the divider, the kick driver and the
switches are drawn; every pixel figure here simulates their **extracted** netlists (capacitance
only) with the other cells on their schematics and the behavioural SPAD model of the benches.

## What it does
CAT, the SPAD's cathode, rests at VDD6 (6.6 V), which with the anode at -26.2 V gives 6.6 V of
excess bias. An avalanche pulls CAT down; a capacitive divider (about 1/3) brings the step to a
comparator against VREF, whose second-stage node KX kicks the gate QG of a wide quench NMOS from
its prebias VPB (just below threshold) through a MIM capacitor. CAT falls to VSS, a small hold NMOS keeps it there
for the dead time (set by IBDT), a cascoded PMOS recharges CAT to VDD6, the divider is restored to
VRST, and the pixel rearms. SENSE is released while the reset PMOS still holds CAT at VDD6, and a
weak keeper near weak inversion (8 uA) holds CAT within about 20 mV of VDD6 afterwards, so the
threshold at CAT stays at 200 mV through every rearm. PULSE is high from detection to rearm: one
pulse per avalanche.

## Pins
| pin | kind | typical | meaning |
|---|---|---|---|
| CAT | analog io, 0 to 6.6 V | | SPAD cathode and pad |
| VREF | analog in, 3.3 V domain | 2.433 V | comparator reference |
| VRST | analog in, 3.3 V domain | 2.500 V | SENSE restore level; threshold at CAT about 3 (VRST - VREF) = 200 mV |
| IBC | current into the pin | 20 uA | master bias: comparator, VPB, keeper |
| IBDT | current into the pin | 1 to 10 uA | dead-time bias; 10 uA is the shortest dead time |
| EN | 1.8 V logic in | | 0: CAT at VSS, SENSE restored, comparator and keeper off, no counts |
| TPULL | 1.8 V logic in | | each rising edge while armed fires one test pull of CAT |
| PULSE | 1.8 V logic out | | one pulse per quench, high from detection to rearm |
| VDD6, VDD3, VDD18, VSS | supplies | 6.6, 3.3, 1.8, 0 V | |

## Operating conditions
- Rails 6.6 V, 3.3 V and 1.8 V, each within 5 %; -40 to 85 C.
- Rail order, at all times including every ramp: **VDD3 >= VDD6 - 5.0 V** and **VDD6 >= VDD3 - 0.3 V**
  (the second keeps the isolated p-well of lamqr_lsu6, at VDD3, from forward-biasing into its deep
  n-well at VDD6). VDD18 may come and go at any time; while it is absent the pixel is disabled
  (reset off, keeper and comparator off).
- SPAD: breakdown 26.2 V, about 7 fF, with 80 fF of pad; CAT's total load about 192 fF.

## Characteristics
All rows: the CI run of commit 463a1b7 (`make test`, `signoff run signoff/lamqr.toml`), drawn
cells extracted, SPAD model; corners tt (27 C, nominal rails), ss and ff at 85 C and -40 C with the
rails at their slow or fast 5 % edge. "Worst" is the worst of the five unless the row names its
corner.

| parameter | condition | min | typ (tt) | max / worst | bench |
|---|---|---|---|---|---|
| fall time, CAT 90 % to 10 % | worse of two events | 745 (ff_cold) | 854 ps | 1000 (ss_hot), over the 800 ps row | quench |
| reaction time, CAT 200 mV below rest to QG half swing | | 876 (ff_cold) | 954 ps | 1061 (ss_hot) | quench |
| recharge time, CAT 10 % to 90 % | | 317 (ff_cold) | 433 ps | 571 (ss_hot) | quench |
| dead time | IBDT = 10 uA | 6.05 (ff_cold) | 6.58 ns | 7.08 (ss_hot) | quench |
| detection threshold sigma, referred to CAT, untrimmed | 30 seeded mismatch samples | | 12.5 mV | | threshold |
| SENSE - VRST 5 ns after arming | threshold after rearm | -1.34 (ss_hot) | 2.93 mV | 8.19 (ff_hot) | idle |
| SENSE and QG drift after 1 ms armed | anode below breakdown | | 0.73 mV, -0.0021 mV | 1.63 (ff_cold) | idle |
| power, all three rails | 40 Mcounts/s periodic | | 2.90 mW (VDD6 1.25, VDD3 1.48, VDD18 0.17) | | power |
| power, EN low | | | 34.7 uW | | stress |
| bias inputs | | | IBC 20 uA, IBDT 10 uA | | |
| VPB follower phase margin | loop broken at VPB, pixel load | 85.2 (ff_cold) | 85.6 deg | | stability |
| QG offset from VPB at rearm | worse of two events | | 0.33 mV | 11.6 (ss_hot) | quench |
| largest rail current during the allowed ramps | | | 0.57 mA | 0.89 (ss_cold) | stress |
| thick-gate oxide, any device, any time | ramps, events, test pull, EN toggles | | 5.03 V | 5.23 (ff_cold), limit 5.5 V | stress |
| 1.8 V gate oxide | as above | | 2.08 V | 2.16 (ff_cold): over the 1.98 V aim, open | stress |
| production test count | IBDT = 10 uA, every corner; IBDT = 1 uA at tt | 16 | 16 | 16 | prodtest, prodtest1 |

## Production test
With the anode held below breakdown (-18 V in the bench), a rising edge of TEST lets the sequencer
(rtl/lamqr_seq.sv) fire 16 pulls on CAT through TPULL (a res_high_po and a cascoded g5v0d10v5 switch
pull about 0.8 mA from CAT). It counts PULSE's rising edges in PULSE's own domain, waits for each
rearm (the count moved and PULSE low, synchronised, plus two clock cycles) before the next pull,
fails on a 128-cycle time-out, and latches the count and a pass flag. A good pixel counts 16 at any
IBDT setting.

## Limits of this revision
Open items stand in `signoff/pending`: the timed model, the logic's own bench and flow, the fall
time on the extracted core (the drawn comparator's stage 2 is about 250 ps slower than its
schematic), the comparator's block budget and recovery, and the 1.8 V oxide row.

![quench at tt](quench_tt.png)

The plot is the quench bench at tt, made by `make quench` (tools/plot_quench.py) and copied here.

## Layout
Each drawn cell is built by one Magic script in `layout/` (`make layout`). The comparator's input
pair is a common-centroid cross (ABBA over BAAB) with dummies and matched load resistors; the
divider's unit MIMs sit in a 5 x 5 array whose inner 3 x 3 holds C1 and C2 about a common centre
inside a ring of dummies; the switches are multi-finger devices in guard rings, the PMOS in a VDD6
n-well.

![lamqr_cmp](layout_lamqr_cmp.png) ![lamqr_div](layout_lamqr_div.png)
![lamqr_kick](layout_lamqr_kick.png) ![lamqr_sw](layout_lamqr_sw.png)
