LAMQR quench bench: two avalanches, the second 0.5 ns after the pixel rearms
.param ibdt=10u
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -26.2
* EN and TPULL from 1.8 V sources behind 1 kOhm, 50 ps edges
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
VTPS tps 0 0
RTP  tps tpull 1k
* photon 1 at 60 ns
VPH1 ph1 0 pwl(0 0 60n 0 60.02n 1 60.12n 1 60.14n 0)
* photon 2: PULSE seen high after 60 ns, then low (PULSE below VDD18/2), then a 1 V/ns ramp; the
* photon fires while the ramp passes 0.5 to 0.6 V, i.e. 0.5 ns after PULSE fell, for 100 ps.
* PULSE counts as seen only above 0.9 VDD18: with one threshold, a Newton step at PULSE's rise
* could set both latches at once and fire photon 2 during event 1
BSEEN 0 seen I = ((time > 60n && v(pulse) > {0.9*vdd}) || v(seen) > 0.5) ? 1 : 0
RSEEN seen 0 1
CSEEN seen 0 1p
BFELL 0 fell I = ((v(seen) > 0.5 && v(pulse) < {vdd/2}) || v(fell) > 0.5) ? 1 : 0
RFELL fell 0 1
CFELL fell 0 1p
BRAMP 0 ramp I = v(fell) > 0.5 ? 1m : 0
CRAMP ramp 0 1p
RRAMP ramp 0 1g
BPH ph 0 V = (v(ph1) > 0.5 || (v(ramp) > 0.5 && v(ramp) < 0.6)) ? 1 : 0
.tran 10p 90n 0 10p
.save v(cat) v(xpix.qg) v(pulse) v(xpix.arm3) v(xpix.vpb) i(v.xspad.vav) i(v6) v(ph)
.control
run
let cat = v(cat)
let qg = v(xpix.qg)
let arm3 = v(xpix.arm3)
let vpb = v(xpix.vpb)
let iav = i(v.xspad.vav)
let i6 = -i(v6)
let ph = v(ph)
let pulse = v(pulse)
set wr_singlescale
set wr_vecnames
wrdata quench.txt cat qg pulse arm3 vpb iav i6 ph
.endc
