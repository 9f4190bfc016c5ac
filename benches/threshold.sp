LAMQR detection threshold and divider ratio: divider and comparator, CAT ramped down at 1 mV/ns after the restore opens
* rails: the comparator has its own VDD3 source so that its current is measured alone
VDD3 vdd3 0 {vdd3}
VDD3C vdd3c 0 {vdd3}
* VREF: ideal source behind 1 kOhm, 1 pF of line decoupling at the pin
VREFS vrefs 0 2.433
RREF vrefs vref 1k
CREF vref 0 1p
* VRST: ideal source behind 100 Ohm, 2 pF at the pin
VRSTS vrsts 0 2.5
RRST vrsts vrst 100
CRST vrst 0 2p
* IBC: 20 uA into the pin, 10 MOhm and 0.2 pF across the source
IIBC vdd3 ibc 20u
RIBC vdd3 ibc 10meg
CIBC vdd3 ibc 0.2p
* logic inputs: 3.3 V sources, 50 ps edges, behind 1 kOhm. EN3 rises at 2 ns; the restore opens at 20 ns
VEN ens 0 PWL(0 0 2n 0 2.05n {vdd3})
REN ens en3 1k
VRSTR rstrs 0 PWL(0 {vdd3} 20n {vdd3} 20.05n 0)
RRSTR rstrs rstr3 1k
* CAT, through 50 Ohm: rests at VDD6; a 60 mV step down at 21 ns and back at 23 ns (100 ps edges)
* gives the divider's ratio from SENSE's step (20 mV at SENSE, far from the threshold); then a
* ramp down at 1 mV/ns from 25 ns (400 mV in 400 ns) crosses the threshold
VCAT cats 0 PWL(0 {vdd6} 21n {vdd6} 21.1n {vdd6 - 0.06} 23n {vdd6 - 0.06} 23.1n {vdd6} 25n {vdd6} 425n {vdd6 - 0.4})
RCAT cats cat 50
XDIV cat sense vrst rstr3 vdd3 0 lamqr_div
XCMP sense vref out kx en3 ibc nb vdd3c 0 lamqr_cmp
* loads: KX the kick gate's input (nfet 8/0.5, pfet 1/0.5), OUT the down-shifter's
* (nfet 0.7/0.6, pfet 2/0.5) and 5 fF of wire
XLKN kl kx 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLKP kl kx vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDN dl out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.6 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLDP dl out vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLW out 0 5f
.save v(cat) v(sense) v(out) v(vdd3) i(vdd3c)
.control
tran 0.1n 430n 0 0.2n
meas tran v3 find v(vdd3) at=1n
* ratio: SENSE's step over CAT's step, both settled (2.0 ns before and 1.8 ns into the step)
meas tran ca find v(cat) at=20.9n
meas tran cb find v(cat) at=22.9n
meas tran sa find v(sense) at=20.9n
meas tran sb find v(sense) at=22.9n
let ratio = (sa - sb)/(ca - cb)
meas tran rest find v(cat) at=24.9n
meas tran icmp avg i(vdd3c) from=22n to=24.9n
let vh = v3/2
meas tran tout when v(out)=$&vh rise=1
meas tran vth find v(cat) at=$&tout
let threshold_mv = (rest - vth)*1e3
let cmp_ua = -icmp*1e6
echo "threshold_mv = $&threshold_mv"
echo "ratio = $&ratio"
echo "cmp_ua = $&cmp_ua"
.endc
.end
