LAMQR idle bench: the pixel armed for 1 ms with no photon
* Pixel with the anode at -18 V (below breakdown, as in production test) and IBDT = 10 uA. EN rises
* at 20 ns; the pixel arms by ~30 ns, then nothing happens for 1 ms. SENSE and QG float while armed
* but for their weak ties to VRST and VPB; benches/measure.py prints their offsets (SENSE - VRST,
* QG - VPB) at the end and at 40 ns, in mV (second review of the plan, case 4: junction leakage must
* not walk the threshold or the prebias).
.param ibdt=10u
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -18
VPH ph 0 0
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
VTPS tps 0 0
RTP  tps tpull 1k
.tran 10p 1m 0 5u
.save v(cat) v(xpix.sense) v(vrst) v(xpix.qg) v(xpix.xkick.vpb) v(pulse)
.control
run
let cat = v(cat)
let sense = v(xpix.sense)
let vrst = v(vrst)
let qg = v(xpix.qg)
let vpb = v(xpix.xkick.vpb)
let pulse = v(pulse)
set wr_singlescale
set wr_vecnames
wrdata idle.txt cat sense vrst qg vpb pulse
.endc
