LAMQR model block: the switches on CAT with the SPAD, quenched by the comparator and kick, reset by the logic's edges
* the logic's event edges are parameters, absolute times from the model bench; full = 0 stops
* after the crossing
.param full=1 tph=40n
.param tarmf=1u tarmr=2u tholdr=1u tholdf=2u trstr=1u trstf=2u trstrr=1u trstrf=2u
.csparam full={full}
.csparam tph={tph}

.include benches/spad.sp
VDD6 vdd6 0 {vdd6}
VDD3 vdd3 0 {vdd3}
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

* SPAD with its pad, photon at tph; CAT's strap to the pad
VAN an 0 -26.2
VPH ph 0 PWL(0 0 {tph} 0 {tph + 20p} 1 {tph + 120p} 1 {tph + 140p} 0)
XSPAD cat an ph spad
CWCAT cat 0 10f

* analog path
XDIV cat sense vrst rstr3 vdd3 0 lamqr_div
XCMP sense vref out kx en3 ibc nb vdd3 0 lamqr_cmp
XKICK kx arm3 hold3 rstr3 en3 qg qx nb vpb vpb vdd3 0 lamqr_kick
XSW cat qg qx rstg nb en3 vdd6 vdd3 0 lamqr_sw
XTP cat tp3 vdd3 0 lamqr_tpull
XLSD out det vdd3 vdd18 0 lamqr_lsd
XLDN 0 det 0 0 sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.1 as=1.1 pd=8.14 ps=8.14
XLDP vdd18 det vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* shifters from the logic
XSARM arm arm3 vdd18 vdd3 0 lamqr_lsu3
XSTP tp tp3 vdd18 vdd3 0 lamqr_lsu3
XSEN enc en3 vdd18 vdd3 0 lamqr_lsu3
XSHLD hold hold3 vdd18 vdd3 0 lamqr_lsu3h
XSRST rstr rstr3 vdd18 vdd3 0 lamqr_lsu3h
XSRG rst rstg vdd18 vdd3 vdd6 0 lamqr_lsu6

* the logic's outputs: 1.8 V sources behind 1 kOhm, 50 ps edges. Enable: held until 10 ns, a
* recharge from 10 to 11 ns, released at 11.5 ns, armed at 12 ns; then the event's edges
VENC encs 0 PWL(0 0 2n 0 2.05n {vdd})
RENC encs enc 1k
VTP tp 0 0
VHOLD holds 0 PWL(0 {vdd} 10n {vdd} 10.05n 0 {tholdr} 0 {tholdr + 50p} {vdd} {tholdf} {vdd} {tholdf + 50p} 0)
RHOLD holds hold 1k
VRST rsts 0 PWL(0 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 {trstr} 0 {trstr + 50p} {vdd} {trstf} {vdd} {trstf + 50p} 0)
RRST1 rsts rst 1k
VRSTR rstrs 0 PWL(0 {vdd} 11.5n {vdd} 11.55n 0 {trstrr} 0 {trstrr + 50p} {vdd} {trstrf} {vdd} {trstrf + 50p} 0)
RRSTR rstrs rstr 1k
VARM arms 0 PWL(0 0 12n 0 12.05n {vdd} {tarmf} {vdd} {tarmf + 50p} 0 {tarmr} 0 {tarmr + 50p} {vdd})
RARM arms arm 1k
CWL1 hold 0 2f
CWL2 rst 0 2f
CWL3 rstr 0 2f
CWL4 arm 0 2f

.save v(cat) v(qg) v(rst) v(vdd18) v(ph)
.control
if full > 0
  tran 5p 60n 0 10p
else
  let tend = tph + 1n
  tran 5p $&tend 0 10p
end
let tlook = tph - 20p
meas tran rest find v(cat) at=$&tlook
let vcr = rest - 0.2
let v90 = 0.9*rest
let v10 = 0.1*rest
meas tran tcr when v(cat)=$&vcr fall=1 from=$&tph
let onset_ns = (tcr - tph)*1e9
echo "onset_ns = $&onset_ns"
echo "rest_v = $&rest"
if full > 0
  meas tran v18 find v(vdd18) at=1n
  let v18h = v18/2
  meas tran tf90 when v(cat)=$&v90 fall=1 from=$&tph
  meas tran tf10 when v(cat)=$&v10 fall=1 from=$&tph
  meas tran trst when v(rst)=$&v18h rise=1 from=$&tph
  meas tran tr10 when v(cat)=$&v10 rise=1 from=$&tf10
  meas tran tr90 when v(cat)=$&v90 rise=1 from=$&tr10
  let fall_ns = (tf10 - tf90)*1e9
  let rst_start_ns = (tr10 - trst)*1e9
  let recharge_ns = (tr90 - tr10)*1e9
  let dead_ns = (tr10 - tcr)*1e9
  echo "fall_ns = $&fall_ns"
  echo "rst_start_ns = $&rst_start_ns"
  echo "recharge_ns = $&recharge_ns"
  echo "dead_ns = $&dead_ns"
end
.endc
.end
