LAMQR prebias follower loop gain: lamqr_kick's VPB buffer, the loop broken at its output
VDD3 vdd3 0 {vdd3}
VDD6 vdd6 0 {vdd6}
VDD18 vdd18 0 {vdd}

* EN3, ARM3 and RSTR3 from 1.8 V levels through the pixel's shifters
XSEN vdd18 en3 vdd18 vdd3 0 lamqr_lsu3
XSARM vdd18 arm3 vdd18 vdd3 0 lamqr_lsu3
XSR1 0 rstr1 vdd18 vdd3 0 lamqr_lsu3h
XSR2 vdd18 rstr2 vdd18 vdd3 0 lamqr_lsu3h

* bias: the IBC diode of lamqr_cmp at 20 uA
IIBC vdd3 nb 20u
XMB0 nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two copies with the pixel's load on QG (the switch's gate, Cc, clamp and weak tie):
* 1 armed, clamp open; 2 restoring, clamp closed
XK1 0 arm3 0 rstr1 en3 qg1 qx1 nb vpb1 vpbs1 vdd3 0 lamqr_kick
XS1 vdd6 qg1 qx1 vdd6 nb en3 vdd6 vdd3 0 lamqr_sw
XK2 0 arm3 0 rstr2 en3 qg2 qx2 nb vpb2 vpbs2 vdd3 0 lamqr_kick
XS2 vdd6 qg2 qx2 vdd6 nb en3 vdd6 vdd3 0 lamqr_sw

* loop break: VPBS follows VPB at DC through 1 GOhm and takes the test signal through 1 F;
* MP2's gate (8/1), now on VPBS, is put back on VPB as a load
VINJ inj 0 dc 0 ac 1
RDC1 vpb1 vpbs1 1g
CAC1 vpbs1 inj 1
XLG1 tlg vpb1 tlg vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
RDC2 vpb2 vpbs2 1g
CAC2 vpbs2 inj 1
XLG2 tlg vpb2 tlg vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VTLG tlg 0 {vdd3 - 1.2}

.control
ac dec 40 1k 10g
let loop1 = -v(vpb1)/v(vpbs1)
let loop2 = -v(vpb2)/v(vpbs2)
let g1 = db(loop1)
let g2 = db(loop2)
let p1 = 180/pi*cph(loop1)
let p2 = 180/pi*cph(loop2)
meas ac f1 when g1=0 fall=1
meas ac f2 when g2=0 fall=1
meas ac ph1 find p1 at=f1
meas ac ph2 find p2 at=f2
meas ac dc1 find g1 at=1k
meas ac dc2 find g2 at=1k
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let phase_margin_deg = pm1 + (pm2 - pm1)*(pm2 lt pm1)
let unity_mhz = f1*1e-6
let unity_restore_mhz = f2*1e-6
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_armed_deg = $&pm1"
echo "phase_margin_restore_deg = $&pm2"
echo "unity_mhz = $&unity_mhz"
echo "unity_restore_mhz = $&unity_restore_mhz"
echo "dc_gain_db = $&dc1"
.endc
.end
