LAMQR burst bench: twelve seeded photons at the typical corner
.param ibdt=10u
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -26.2
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
VTPS tps 0 0
RTP  tps tpull 1k
.include tests/cases/burst_photons.sp
* gear: the trapezoidal step collapses on the photon at 112 ns
.options method=gear
.tran 10p 225n 0 10p
.save v(cat) v(pulse) i(v.xspad.vav) v(ph)
.control
run
let cat = v(cat)
let pulse = v(pulse)
let iav = i(v.xspad.vav)
let ph = v(ph)
set wr_singlescale
set wr_vecnames
wrdata burst.txt cat pulse iav ph
.endc
