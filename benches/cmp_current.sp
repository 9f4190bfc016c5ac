LAMQR comparator supply current: enabled and idle, SENSE at VRST above VREF
* rails: VDD3 for the comparator alone; the IBC source has its own
VDD3 vdd3 0 {vdd3}
VDD3B vdd3b 0 {vdd3}
* INP: SENSE held at VRST, 2.5 V behind 100 Ohm with 2 pF at the pin
VRSTS vrsts 0 2.5
RRST vrsts sense 100
CRST sense 0 2p
* INN: VREF, 2.433 V behind 1 kOhm with 1 pF of line decoupling
VREFS vrefs 0 2.433
RREF vrefs vref 1k
CREF vref 0 1p
* IBC: 20 uA into the pin, 10 MOhm and 0.2 pF across the source
IIBC vdd3b ibc 20u
RIBC vdd3b ibc 10meg
CIBC vdd3b ibc 0.2p
* EN3 rises at 2 ns behind 1 kOhm
VEN ens 0 PWL(0 0 2n 0 2.05n {vdd3})
REN ens en3 1k
XCMP sense vref out kx en3 ibc nb vdd3 0 lamqr_cmp
* OUT's load: the kick buffer's and down-shifter's inputs and 5 fF of wire
XLKN kl out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLKP kl out vdd3b vdd3b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDN dl out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDP dl out vdd3b vdd3b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLW out 0 5f
.save v(out) v(kx) i(vdd3)
.control
tran 10p 40n 0 20p
* idle: enabled for 28 ns, averaged over the last 10 ns
meas tran icmp avg i(vdd3) from=30n to=40n
meas tran outmax max v(out) from=30n to=40n
let cmp_idle_ua = -icmp*1e6
echo "cmp_idle_ua = $&cmp_idle_ua"
echo "out_idle_v = $&outmax"
.endc
.end
