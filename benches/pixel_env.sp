* pixel surroundings, included by the pixel benches
.include benches/spad.sp
.include cells/lamqr_pixel.sp
V6   vdd6  0 {vdd6}
V3   vdd3  0 {vdd3}
V18  vdd18 0 {vdd}
* references: an on-chip reference line, 1 kOhm with 1 pF for VREF; VRST, which sinks C1's charge
* at each recharge, 100 Ohm with 2 pF (Block interfaces, "Loads and drives")
VREFS vrefs 0 2.433
RREF  vrefs vref 1k
CREF  vref  0 1p
VRSTS vrsts 0 2.5
RRST  vrsts vrst 100
CRST  vrst  0 2p
* bias currents into the pins: 20 uA and 10 uA sources with 10 MOhm and 0.2 pF across them, fed
* from their own supplies so that the rails' power leaves them out (they are reported apart)
VBC   vbc   0 {vdd3}
IIBC  vbc   ibc  20u
RIBC  vbc   ibc  10meg
CIBC  vbc   ibc  0.2p
VBD   vbd   0 {vdd}
IIBDT vbd   ibdt {ibdt}
RIBDT vbd   ibdt 10meg
CIBDT vbd   ibdt 0.2p
* SPAD on CAT (its model carries the 80 fF pad); PULSE drives a pin: 50 fF
XSPAD cat an ph spad
CPULSE pulse 0 50f
