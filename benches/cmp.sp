LAMQR comparator delay and recovery: divider and comparator, CAT falling at the SPAD's first slope, then restored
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
* the event: CAT rests at VDD6 and falls from 22 ns at the SPAD's first slope vdd6/(8.6k*192f) to
* 0 V (reached at tev), where the quench switch and the hold keep it, through 50 Ohm
.param tev = {22n + 8.6k*192f}
VCAT cats 0 PWL(0 {vdd6} 22n {vdd6} {tev} 0)
RCAT cats cat 50
* logic inputs: 3.3 V sources, 50 ps edges, behind 1 kOhm. EN3 rises at 2 ns (from a disabled
* start: SENSE held, comparator off); the restore opens at 20 ns and closes again 1 ns after CAT
* has reached 0 V, as the hold and restore do in the pixel after an event
VEN ens 0 PWL(0 0 2n 0 2.05n {vdd3})
REN ens en3 1k
VRSTR rstrs 0 PWL(0 {vdd3} 20n {vdd3} 20.05n 0 {tev + 1n} 0 {tev + 1.05n} {vdd3})
RRSTR rstrs rstr3 1k
XDIV cat sense vrst rstr3 vdd3 0 lamqr_div
XCMP sense vref out kx en3 ibc nb vdd3c 0 lamqr_cmp
* loads: KX the kick gate's input (nfet 8/0.5, pfet 1/0.5), OUT the down-shifter's
* (nfet 0.7/0.6, pfet 2/0.5) and 5 fF of wire
XLKN kl kx 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLKP kl kx vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDN dl out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.6 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLDP dl out vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLW out 0 5f
.save v(cat) v(out) v(vdd3) v(rstr3) i(vdd3c)
.control
tran 1p 30n 0 2p
meas tran v3 find v(vdd3) at=1n
meas tran rest find v(cat) at=21.9n
* supply: disabled (EN3 = 0, before 2 ns) and idle armed (restore open, before the event)
meas tran ioff avg i(vdd3c) from=1n to=1.9n
meas tran icmp avg i(vdd3c) from=20.5n to=21.9n
* no flash on OUT while EN3 rises and the restore is still closed
meas tran oen max v(out) from=2n to=21.9n
let vcr = rest - 0.2
let vh = v3/2
let v10 = 0.1*v3
let v90 = 0.9*v3
* delay: CAT crossing 200 mV below rest to OUT at VDD3/2
meas tran tcr when v(cat)=$&vcr fall=1
meas tran tout when v(out)=$&vh rise=1
meas tran t10 when v(out)=$&v10 rise=1
meas tran t90 when v(out)=$&v90 rise=1
* recovery: RSTR3 at the pin through VDD3/2 (rising) to OUT back below 10 % of VDD3
meas tran trr when v(rstr3)=$&vh rise=1
meas tran tof when v(out)=$&v10 fall=1 from=$&trr
meas tran tof50 when v(out)=$&vh fall=1 from=$&trr
let cmp_ps = (tout - tcr)*1e12
let out_rise_ps = (t90 - t10)*1e12
let out_recover_ns = (tof - trr)*1e9
let out_recover50_ns = (tof50 - trr)*1e9
let cmp_ua = -icmp*1e6
let cmp_off_na = -ioff*1e9
let out_en_max_v = oen
echo "cmp_ps = $&cmp_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "out_recover_ns = $&out_recover_ns"
echo "out_recover50_ns = $&out_recover50_ns"
echo "cmp_ua = $&cmp_ua"
echo "cmp_off_na = $&cmp_off_na"
echo "out_en_max_v = $&out_en_max_v"
.endc
.end
