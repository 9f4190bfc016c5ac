lamqr_ctl bench: the control sequence with lamqr_dt, playing the pixel

Vdd vdd18 0 {vdd}

* IBDT: 10 uA into the pin, 10 MOhm and 0.2 pF across the source
Ib 0 ibdt 10u
Rb ibdt 0 10meg
Cb ibdt 0 0.2p

* EN and TPULL: sources behind 1 kOhm, 50 ps edges
Ven ens 0 PWL(0 0 20n 0 20.05n {vdd} 97n {vdd} 97.05n 0 105n 0 105.05n {vdd}
+ 134n {vdd} 134.05n 0)
Ren ens en 1k
Vtp tps 0 PWL(0 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0
+ 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0
+ 53n 0 53.05n {vdd} 54n {vdd} 54.05n 0
+ 115n 0 115.05n {vdd} 117n {vdd} 117.05n 0)
Rtp tps tpull 1k

Xctl det dto en tpull pulse go arm hold rst rstr tp enc vdd18 0 lamqr_ctl
Xdt go dto ibdt vdd18 0 lamqr_dt
* GO's wire
Cgo go 0 2f

* output loads: 2 fF and a level shifter's input (nfet 1/0.15, pfet 2/0.15); PULSE's pin 50 fF
Cl1 pulse 0 52f
XL1n 0 pulse 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1p vdd18 pulse vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl2 arm 0 2f
XL2n 0 arm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2p vdd18 arm vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl3 hold 0 2f
XL3n 0 hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3p vdd18 hold vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl4 rst 0 2f
XL4n 0 rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4p vdd18 rst vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl5 rstr 0 2f
XL5n 0 rstr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5p vdd18 rstr vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl6 tp 0 2f
XL6n 0 tp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6p vdd18 tp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl7 enc 0 2f
XL7n 0 enc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7p vdd18 enc vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pixel stand-in (bench only)
Cs s 0 60f
* restore: RSTR inverted, PMOS 2/0.15 and 1 kOhm to VDD18
XRIn rstrb rstr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRIp rstrb rstr vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRp sr rstrb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rr sr s 1k
* test pull: NMOS 1/0.15 on TP and 1 kOhm
XTn st tp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rt s st 1k
* avalanches: 300 uA for 0.5 ns (A..G); D's follower: 150 uA from 67.5 to 70.5 ns (from about
* the start of D's recharge; the restore holds S until RSTR falls); E's follower: 2 mA from
* 83.55 to 86.5 ns (around E's recharge, overpowering the restore: DET is high at the clear)
Iph s 0 PWL(0 0
+ 30n 0 30.05n 300u 30.5n 300u 30.55n 0
+ 52n 0 52.05n 300u 52.5n 300u 52.55n 0
+ 54n 0 54.05n 300u 54.5n 300u 54.55n 0
+ 62n 0 62.05n 300u 62.5n 300u 62.55n 0
+ 67.5n 0 67.55n 150u 70.5n 150u 70.55n 0
+ 78n 0 78.05n 300u 78.5n 300u 78.55n 0
+ 83.55n 0 83.6n 2m 86.5n 2m 86.55n 0
+ 95n 0 95.05n 300u 95.5n 300u 95.55n 0
+ 125n 0 125.05n 300u 125.5n 300u 125.55n 0)
* DET = S inverted three times (the comparator and down-shifter's place)
XD1n d1 s 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1p d1 s vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2n d2 d1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2p d2 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3n det d2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3p det d2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.save v(xctl.q) v(vdd18) v(det) v(dto) v(pulse) v(go) v(arm) v(hold) v(rst) v(rstr) v(tp) v(enc)

.control
tran 5p 138n 0 10p
meas tran vdd_v find v(vdd18) at=1n
let hv = vdd_v/2

* event A (photon at 30 ns)
meas tran a_det when v(det)=$&hv rise=1 from=29n
meas tran a_pulse when v(pulse)=$&hv rise=1 from=29n
meas tran a_go when v(go)=$&hv rise=1 from=29n
meas tran a_hold when v(hold)=$&hv rise=1 from=29n
meas tran a_dto when v(dto)=$&hv rise=1 from=29n
meas tran a_holdf when v(hold)=$&hv fall=1 from=29n
meas tran a_rst when v(rst)=$&hv rise=1 from=29n
meas tran a_rstf when v(rst)=$&hv fall=1 from=29n
meas tran a_rstrf when v(rstr)=$&hv fall=1 from=29n
meas tran a_gof when v(go)=$&hv fall=1 from=29n
meas tran a_qf when v(xctl.q)=$&hv fall=1 from=29n
meas tran a_arm when v(arm)=$&hv rise=1 from=29n
let det_to_pulse_ps = (a_pulse - a_det)*1e12
let det_to_go_ps = (a_go - a_det)*1e12
let go_to_hold_ns = (a_hold - a_go)*1e9
let rst_width_ps = (a_rstf - a_rst)*1e12
let rst_to_rstr_ps = (a_rstrf - a_rstf)*1e12
let rstr_to_clear_ps = (a_qf - a_rstrf)*1e12
let rstr_to_gofall_ps = (a_gof - a_rstrf)*1e12
let recharge_to_arm_ns = (a_arm - a_dto)*1e9
let dto_to_rst_ps = (a_rst - a_dto)*1e12
let hold_to_rst_ps = (a_rst - a_holdf)*1e12

* back-to-back events: PULSE low between D and its follower, E and its follower
meas tran d_pf when v(pulse)=$&hv fall=1 from=63n
meas tran d_pr when v(pulse)=$&hv rise=1 from=63n
meas tran e_pf when v(pulse)=$&hv fall=1 from=79n
meas tran e_pr when v(pulse)=$&hv rise=1 from=79n
let low_d = (d_pr - d_pf)*1e12
let low_e = (e_pr - e_pf)*1e12
let pulse_low_min_ps = low_d
if low_e < low_d
  let pulse_low_min_ps = low_e
end

* the disabled state (EN = 0 since power-up at 15 ns, since 134 ns at 137.5 ns): HOLD,
* RSTR high; RST, ARM, GO, PULSE, TP, ENC low; disabled_wrong counts outputs found otherwise
let disabled_wrong = 0
foreach tchk 15n 137.5n
  meas tran w_hold find v(hold) at=$tchk
  meas tran w_rstr find v(rstr) at=$tchk
  meas tran w_rst find v(rst) at=$tchk
  meas tran w_arm find v(arm) at=$tchk
  meas tran w_go find v(go) at=$tchk
  meas tran w_pulse find v(pulse) at=$tchk
  meas tran w_tp find v(tp) at=$tchk
  meas tran w_enc find v(enc) at=$tchk
  let disabled_wrong = disabled_wrong + (w_hold lt hv) + (w_rstr lt hv) + (w_rst gt hv) + (w_arm gt hv)
  let disabled_wrong = disabled_wrong + (w_go gt hv) + (w_pulse gt hv) + (w_tp gt hv) + (w_enc gt hv)
end

* rising-edge counts: samples above VDD18/2 after samples below
let np = length(v(pulse))
let pb = v(pulse) gt hv
let pulses = mean(pb[1,np-1] gt pb[0,np-2])*(np-1)
let hb = v(hold) gt hv
let hold_rises = mean(hb[1,np-1] gt hb[0,np-2])*(np-1)
let rb = v(rst) gt hv
let rst_rises = mean(rb[1,np-1] gt rb[0,np-2])*(np-1)
let sb = v(rstr) gt hv
let rstr_rises = mean(sb[1,np-1] gt sb[0,np-2])*(np-1)
let ab = v(arm) gt hv
let arm_rises = mean(ab[1,np-1] gt ab[0,np-2])*(np-1)
let tb = v(tp) gt hv
let tp_pulls = mean(tb[1,np-1] gt tb[0,np-2])*(np-1)

echo "pulses = $&pulses"
echo "det_to_pulse_ps = $&det_to_pulse_ps"
echo "go_to_hold_ns = $&go_to_hold_ns"
echo "rst_width_ps = $&rst_width_ps"
echo "rst_to_rstr_ps = $&rst_to_rstr_ps"
echo "rstr_to_clear_ps = $&rstr_to_clear_ps"
echo "pulse_low_min_ps = $&pulse_low_min_ps"
echo "recharge_to_arm_ns = $&recharge_to_arm_ns"
echo "rstr_to_gofall_ps = $&rstr_to_gofall_ps"
echo "det_to_go_ps = $&det_to_go_ps"
echo "dto_to_rst_ps = $&dto_to_rst_ps"
echo "hold_to_rst_ps = $&hold_to_rst_ps"
echo "hold_rises = $&hold_rises"
echo "rst_rises = $&rst_rises"
echo "rstr_rises = $&rstr_rises"
echo "arm_rises = $&arm_rises"
echo "tp_pulls = $&tp_pulls"
echo "disabled_wrong = $&disabled_wrong"
.endc
.end
