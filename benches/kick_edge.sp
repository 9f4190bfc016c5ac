LAMQR kick: the comparator's edge at KIN to QG at half swing, the quench switch and its cascode on QG
* rails
VDD3 vdd3 0 {vdd3}
VDD6 vdd6 0 {vdd6}
* NB: 20 uA into the IBC diode (4/1), 0.2 pF on the line
IIBC vdd3 nb 20u
XMB0 nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CNB nb 0 0.2p
* 3.3 V controls behind 1 kOhm, 50 ps edges: enabled throughout; QG clamped until 150 ns, armed,
* then the hold from 202 ns and the clamp from 203 ns
VEN ens 0 {vdd3}
REN ens en3 1k
VARM arms 0 PWL(0 {vdd3} 202n {vdd3} 202.05n 0)
RARM arms arm3 1k
VRSTR rstrs 0 PWL(0 {vdd3} 150n {vdd3} 150.05n 0 203n 0 203.05n {vdd3})
RRSTR rstrs rstr3 1k
VHLD hlds 0 PWL(0 0 202n 0 202.05n {vdd3})
RHLD hlds hold3 1k
* KIN: the comparator's output, a 150 ps edge at 200 ns behind 1 kOhm, back at 205 ns
VKIN kins 0 PWL(0 0 200n 0 200.15n {vdd3} 205n {vdd3} 205.15n 0)
RKIN kins kin 1k
* VPB and VPBS joined, as in the pixel
XKICK kin arm3 hold3 rstr3 en3 qg qx nb vpb vpb vdd3 0 lamqr_kick
* QG's load: the quench switch 60/0.5 (six fingers) under its cascode, on CAT (192 fF while
* quenching, resting at VDD6 through the keeper's ~5 uA), and 5 fF of wire
XMQ qx qg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCN cat vdd3 qx 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
CCAT cat 0 192f
RKEEP vdd6 cat 100k
CWQ qg 0 5f
* gear: the default trapezoidal step collapses on the KIN edge at ss_cold
.options method=gear
.save v(qg) v(kin) v(cat) v(vdd3) v(vpb)
.control
tran 10p 210n 0 20p
meas tran v3 find v(vdd3) at=1n
let vh = v3/2
meas tran qg_rest find v(qg) at=199.9n
meas tran qg_peak_v max v(qg) from=200n to=203n
let qmid = (qg_rest + qg_peak_v)/2
meas tran tk when v(kin)=$&vh rise=1
meas tran tq when v(qg)=$&qmid rise=1 td=200n
let kick_ps = (tq - tk)*1e12
meas tran cat_end find v(cat) at=202n
echo "kick_ps = $&kick_ps"
echo "qg_peak_v = $&qg_peak_v"
echo "qg_rest_v = $&qg_rest"
echo "cat_end_v = $&cat_end"
.endc
.end
