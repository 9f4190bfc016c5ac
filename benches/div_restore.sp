LAMQR divider restore: a quench pulls SENSE to ~0.3 V, RSTR3 closes the restore 1.6 ns later
* rails
VDD3 vdd3 0 {vdd3}
* VRST: ideal source behind 100 Ohm, 2 pF at the pin; VREF behind 1 kOhm, 1 pF
VRSTS vrsts 0 2.5
RRST vrsts vrst 100
CRST vrst 0 2p
VREFS vrefs 0 2.433
RREF vrefs vref 1k
CREF vref 0 1p
* RSTR3: 3.3 V, 50 ps edges, behind 1 kOhm. Closed to 20 ns, open while armed, closed from
* 31.6 ns (the hold, ~1 ns after detection) through the recharge, open again at 40 ns
VRSTR rstrs 0 PWL(0 {vdd3} 20n {vdd3} 20.05n 0 31.6n 0 31.65n {vdd3} 40n {vdd3} 40.05n 0)
RRSTR rstrs rstr3 1k
* CAT through 50 Ohm: a 60 mV step at 22 ns for the ratio; the quench at 30 ns (VDD6 to VSS in
* 0.6 ns), the recharge at 37 ns (0.5 ns)
VCAT cats 0 PWL(0 {vdd6} 22n {vdd6} 22.1n {vdd6 - 0.06} 24n {vdd6 - 0.06} 24.1n {vdd6} 30n {vdd6} 30.6n 0 37n 0 37.5n {vdd6})
RCAT cats cat 50
XDIV cat sense vrst rstr3 vdd3 0 lamqr_div
* SENSE's load: the comparator's input pair (4 + 4 units of nfet 8/0.75, two fingers), its
* drains at the cascode node's ~1.8 V, the 160 uA tail; 2 fF of wire to it
VC1 c1 0 1.8
ITL t1 0 160u
XM1A c1 sense t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1B c1 sense t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1C c1 sense t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM1D c1 sense t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2A c1 vref t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2B c1 vref t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2C c1 vref t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2D c1 vref t1 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.75 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
CWS sense 0 2f
.save v(sense) v(vrst) v(cat) v(rstr3) v(vdd3)
.control
tran 5p 46n 0 10p
meas tran v3 find v(vdd3) at=1n
let vh = v3/2
* ratio: SENSE's step over CAT's, both settled
meas tran ca find v(cat) at=21.9n
meas tran cb find v(cat) at=23.9n
meas tran sa find v(sense) at=21.9n
meas tran sb find v(sense) at=23.9n
let ratio = (sa - sb)/(ca - cb)
* restore: RSTR3 at VDD3/2 to SENSE within 10 mV of VRST
meas tran sense_min min v(sense) from=30n to=32n
meas tran tclose when v(rstr3)=$&vh rise=1
let vd = v(sense) - v(vrst)
meas tran tset when vd=-0.01 rise=1 td=31n
let restore_ps = (tset - tclose)*1e12
* SENSE - VRST 5 ns after the restore opens
meas tran offset find vd at=45n
let offset_mv = offset*1e3
echo "restore_ps = $&restore_ps"
echo "offset_mv = $&offset_mv"
echo "ratio = $&ratio"
echo "sense_min_v = $&sense_min"
.endc
.end
