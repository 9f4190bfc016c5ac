LAMQR switch: quench path current from CAT at 1 V, reset path current into CAT at VSS
* rails
VDD3 vdd3 0 {vdd3}
VDD6 vdd6 0 {vdd6}
* NB: 20 uA into the IBC diode (4/1), as the bias block feeds it
IIBC vdd3 nb 20u
XMB0 nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quench: QG at the kick's 2.5 V peak, reset off, keeper on
VCQ catq 0 1
VQG qg 0 2.5
XQ catq qg qxq vdd6 nb vdd3 vdd6 vdd3 0 lamqr_sw
* reset: RSTG at VDD3, quench gate low, CAT held at VSS
VCR catr 0 0
XR catr 0 qxr vdd3 nb vdd3 vdd6 vdd3 0 lamqr_sw
* reset with the rails apart: VDD6 at the corner, VDD3 at its 3.465 V limit on RSTG and the cascode
VDD3H vdd3h 0 3.465
VCA cata 0 0
XA cata 0 qxa vdd3h nb vdd3 vdd6 vdd3h 0 lamqr_sw
.control
op
let iq_ma = -i(vcq)*1e3
let ir_ma = i(vcr)*1e3
let ir_apart_ma = i(vca)*1e3
echo "iq_ma = $&iq_ma"
echo "ir_ma = $&ir_ma"
echo "ir_apart_ma = $&ir_apart_ma"
.endc
.end
