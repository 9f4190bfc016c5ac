LAMQR dead-time bench: one avalanche at rest, IBDT set by a parameter
.param ibdt=10u
* tslot: about one dead time (6 ns at 10 uA, 60 ns at 1 uA where the pixel's is 47 ns). EN's rise
* runs one dead time before the pixel arms, so the photon comes 40 ns and two slots in, and the
* record ends two slots after it.
.param tslot={6e-14/ibdt}
.param tph={40n + 2*tslot}
.csparam ibdt_set={ibdt}
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -26.2
* EN and TPULL from 1.8 V sources behind 1 kOhm, 50 ps edges
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
VTPS tps 0 0
RTP  tps tpull 1k
VPH ph 0 pwl(0 0 {tph} 0 {tph + 20p} 1 {tph + 120p} 1 {tph + 140p} 0)
.tran 10p {tph + 2*tslot + 10n} 0 10p
.save v(cat) v(ph) v(pulse)
.control
run
meas tran t_ph when v(ph)=0.5 rise=1
let t_rest = t_ph - 20e-12
meas tran rest find v(cat) at=$&t_rest
let level = rest - 0.2
let low = 0.1*rest
meas tran t_cross when v(cat)=$&level fall=1 from=$&t_ph
meas tran t_low when v(cat)=$&low fall=1 from=$&t_cross
meas tran t_start when v(cat)=$&low rise=1 from=$&t_low
meas tran pulse_max max v(pulse) from=$&t_ph
let dead_ns = (t_start - t_cross)*1e9
let rest_v = rest
let ibdt_ua = ibdt_set*1e6
echo "ibdt_ua = $&ibdt_ua"
echo "dead_ns = $&dead_ns"
echo "rest_v = $&rest_v"
echo "pulse_v = $&pulse_max"
.endc
