LAMQR model block: divider, comparator and kick, CAT falling at the SPAD's first slope, to QG and DET
VDD3 vdd3 0 {vdd3}
VDD6 vdd6 0 {vdd6}
VDD18 vdd18 0 {vdd}

* references and bias as the pixel's pins see them
VREFS vrefs 0 2.433
RREF vrefs vref 1k
CREF vref 0 1p
VRSTS vrsts 0 2.5
RRST vrsts vrst 100
CRST vrst 0 2p
IIBC vdd3 ibc 20u
RIBC vdd3 ibc 10meg
CIBC vdd3 ibc 0.2p

* CAT rests at VDD6, then falls from 22 ns at vdd6/(8.6k*192f) to 0 V, through 50 Ohm
.param tev = {22n + 8.6k*192f}
VCAT cats 0 PWL(0 {vdd6} 22n {vdd6} {tev} 0)
RCAT cats cat 50

* 3.3 V controls behind 1 kOhm: enabled at 2 ns, armed, restore open from 20 ns
VEN ens 0 PWL(0 0 2n 0 2.05n {vdd3})
REN ens en3 1k
VARM arms 0 {vdd3}
RARM arms arm3 1k
VHLD hold3 0 0
VRSTR rstrs 0 PWL(0 {vdd3} 20n {vdd3} 20.05n 0)
RRSTR rstrs rstr3 1k
VRSTG rstg 0 {vdd6}

XDIV cat sense vrst rstr3 vdd3 0 lamqr_div
XCMP sense vref out kx en3 ibc nb vdd3 0 lamqr_cmp
XKICK kx arm3 hold3 rstr3 en3 qg qx nb vpb vpb vdd3 0 lamqr_kick
XSW cat qg qx rstg nb en3 vdd6 vdd3 0 lamqr_sw
XLSD out det vdd3 vdd18 0 lamqr_lsd

* DET's load: lamqr_ctl's two DET gates (nfet 3.78/0.15, pfet 1.68/0.15) and 3 fF of wire
XLDN 0 det 0 0 sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.1 as=1.1 pd=8.14 ps=8.14
XLDP vdd18 det vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
CWDET det 0 3f

.save v(cat) v(kx) v(qg) v(det) v(vdd3) v(vdd18)
.control
tran 2p 26n 0 5p
meas tran v18 find v(vdd18) at=1n
meas tran rest find v(cat) at=21.9n
meas tran qg_rest find v(qg) at=21.9n
meas tran qg_peak max v(qg) from=22n to=26n
meas tran kx_rest find v(kx) at=21.9n
meas tran kx_peak max v(kx) from=22n to=26n
let vcr = rest - 0.2
let kxh = (kx_rest + kx_peak)/2
let kxlo = kx_rest + 0.1*(kx_peak - kx_rest)
let kxhi = kx_rest + 0.9*(kx_peak - kx_rest)
let v18h = v18/2
let qmid = (qg_rest + qg_peak)/2
meas tran tcr when v(cat)=$&vcr fall=1
meas tran tkx when v(kx)=$&kxh rise=1 from=22n
meas tran tk10 when v(kx)=$&kxlo rise=1 from=22n
meas tran tk90 when v(kx)=$&kxhi rise=1 from=22n
meas tran tqg when v(qg)=$&qmid rise=1 from=22n
meas tran tdet when v(det)=$&v18h rise=1 from=22n
* from the crossing, ns
let react_ns = (tqg - tcr)*1e9
let kx_ns = (tkx - tcr)*1e9
let kx_rise_ns = (tk90 - tk10)*1e9
let det_ns = (tdet - tcr)*1e9
let qg_swing_v = qg_peak - qg_rest
echo "react_ns = $&react_ns"
echo "kx_ns = $&kx_ns"
echo "kx_rise_ns = $&kx_rise_ns"
echo "det_ns = $&det_ns"
echo "qg_swing_v = $&qg_swing_v"
echo "kx_low_v = $&kx_rest"
echo "kx_high_v = $&kx_peak"
.endc
.end
