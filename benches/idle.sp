LAMQR idle bench: the pixel armed for 1 ms with no photon
.param ibdt=10u
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -18
VPH ph 0 0
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
VTPS tps 0 0
RTP  tps tpull 1k

* step marks
* The enable sequence needs a fine step and the long idle a coarse one, and ngspice has one
* maximum step: a pulse train on a spare node puts a breakpoint every 50 ps over the first 60 ns
* (EN rises at 20 ns, the pixel arms by 30 ns), and the time step is free after it.
VMARK mark 0 pulse(0 1 0 50p 50p 50p 200p 300)
RMARK mark 0 1k

.tran 10p 1m 0 5u
.save v(cat) v(xpix.sense) v(vrst) v(xpix.qg) v(xpix.vpb) v(pulse) v(xpix.arm3)
.control
run
let cat = v(cat)
let sense = v(xpix.sense)
let vrst = v(vrst)
let qg = v(xpix.qg)
let vpb = v(xpix.vpb)
let pulse = v(pulse)
let arm3 = v(xpix.arm3)
set wr_singlescale
set wr_vecnames
wrdata idle.txt cat sense vrst qg vpb pulse arm3
.endc
