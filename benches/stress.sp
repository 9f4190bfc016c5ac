LAMQR stress bench: rail ramps, EN toggled mid-event, an avalanche and a test pull
.include benches/spad.sp
.include cells/lamqr_pixel.sp
V6   vdd6  0 pwl(0 0 100n {vdd6} 510n {vdd6} 600n 0 700n 0 800n {vdd6})
V3   vdd3  0 pwl(0 0 20n 0 120n {vdd3} 500n {vdd3} 600n 0 710n 0 810n {vdd3})
V18  vdd18 0 pwl(0 0 150n 0 200n {vdd} 420n {vdd} 470n 0 650n 0 700n {vdd})
* references and biases follow their rails (they come from the same chip's supplies)
BREF vrefs 0 V = 2.433 * min(v(vdd3) / {vdd3}, 1)
RREF vrefs vref 1k
CREF vref 0 1p
BRST vrsts 0 V = 2.5 * min(v(vdd3) / {vdd3}, 1)
RRST vrsts vrst 100
CRST vrst 0 2p
* the bias currents come from supplies of their own that follow VDD3 and VDD18, so that the rails'
* currents and power leave them out
VBC  vbc  0 pwl(0 0 20n 0 120n {vdd3} 500n {vdd3} 600n 0 710n 0 810n {vdd3})
VBD  vbd  0 pwl(0 0 150n 0 200n {vdd} 420n {vdd} 470n 0 650n 0 700n {vdd})
BIBC vbc ibc I = 20u * min(v(vbc) / {vdd3}, 1)
RIBC vbc ibc 10meg
BIBDT vbd ibdt I = 10u * min(v(vbd) / {vdd}, 1)
RIBDT vbd ibdt 10meg
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
XSPAD cat an ph spad
Van an 0 -26.2
CPULSE pulse 0 50f
VENS ens 0 pwl(0 0 250n 0 250.05n {vdd} 302n {vdd} 302.05n 0 320n 0 320.05n {vdd} 400n {vdd} 400.05n 0)
REN  ens en 1k
VTPS tps 0 pwl(0 0 350n 0 350.05n {vdd} 360n {vdd} 360.05n 0)
RTP  tps tpull 1k
VPH ph 0 pwl(0 0 300n 0 300.02n 1 300.12n 1 300.14n 0 380n 0 380.02n 1 380.12n 1 380.14n 0)
.tran 20p 850n 0 20p
.control
run
let a6 = abs(i(v6))
let a3 = abs(i(v3))
let a18 = abs(i(v18))
meas tran c6a max a6 from=0 to=245n
meas tran c6b max a6 from=420n to=850n
meas tran c3a max a3 from=0 to=245n
meas tran c3b max a3 from=420n to=850n
meas tran c18a max a18 from=0 to=245n
meas tran c18b max a18 from=420n to=850n
echo "c6a = $&c6a"
echo "c6b = $&c6b"
echo "c3a = $&c3a"
echo "c3b = $&c3b"
echo "c18a = $&c18a"
echo "c18b = $&c18b"
let pdis = -v(vdd6)*i(v6) - v(vdd3)*i(v3) - v(vdd18)*i(v18)
meas tran pdisavg avg pdis from=220n to=245n
let disabled = pdisavg*1e6
echo "disabled_uw = $&disabled"
* @oxide@
.endc
