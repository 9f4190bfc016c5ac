LAMQR power bench: periodic avalanches at 40 Mcounts/s
.param ibdt=10u
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -26.2
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
VTPS tps 0 0
RTP  tps tpull 1k
* photons: 100 ps wide, every 25 ns from 60 ns
VPH ph 0 pulse(0 1 60n 20p 20p 100p 25n)
.tran 10p 200n 0 10p
.save v(cat) v(xpix.qg) v(pulse) v(ph) i(v6) i(v3) i(v18) i(vbc) i(vbd) v(vdd6) v(vdd3) v(vdd18)
.control
run
let cat = v(cat)
let qg = v(xpix.qg)
let pulse = v(pulse)
let ph = v(ph)
let p6 = -v(vdd6)*i(v6)
let p3 = -v(vdd3)*i(v3)
let p18 = -v(vdd18)*i(v18)
let ibc = -i(vbc)
let ibdt = -i(vbd)
set wr_singlescale
set wr_vecnames
wrdata power.txt cat qg pulse ph p6 p3 p18 ibc ibdt
.endc
