LAMQR model block: lamqr_ctl with lamqr_dt, DET to the logic's edges of one event
VDD18 vdd18 0 {vdd}
VDD3 vdd3 0 {vdd3}
VDD6 vdd6 0 {vdd6}

* IBDT at the shortest setting, 10 MOhm and 0.2 pF across the source
IIBDT 0 ibdt 10u
RIBDT ibdt 0 10meg
CIBDT ibdt 0 0.2p

* EN rises at 5 ns; DET is the down-shifter's edge at 40 ns, back low 3 ns later with the restore
VEN ens 0 PWL(0 0 5n 0 5.05n {vdd})
REN ens en 1k
VDET dets 0 PWL(0 0 40n 0 40.1n {vdd} 43n {vdd} 43.1n 0)
RDET dets det 1k
VTP tpull 0 0

XCTL det dto en tpull pulse go arm hold rst rstr tp enc vdd18 0 lamqr_ctl
XDT go dto ibdt vdd18 0 lamqr_dt

* loads: the pixel's shifters, its wires and PULSE's pin
XSARM arm arm3 vdd18 vdd3 0 lamqr_lsu3
XSTP tp tp3 vdd18 vdd3 0 lamqr_lsu3
XSEN enc en3 vdd18 vdd3 0 lamqr_lsu3
XSHLD hold hold3 vdd18 vdd3 0 lamqr_lsu3h
XSRST rstr rstr3 vdd18 vdd3 0 lamqr_lsu3h
XSRG rst rstg vdd18 vdd3 vdd6 0 lamqr_lsu6
CWGO go 0 2f
CWDTO dto 0 2f
CWARM arm 0 2f
CWHOLD hold 0 2f
CWRST rst 0 2f
CWRSTR rstr 0 2f
CWTP tp 0 2f
CWENC enc 0 2f
CPULSE pulse 0 50f

.save v(det) v(pulse) v(arm) v(hold) v(rst) v(rstr) v(vdd18)
.control
tran 5p 60n 0 10p
meas tran v18 find v(vdd18) at=1n
let vh = v18/2
meas tran tdet when v(det)=$&vh rise=1
meas tran tpr when v(pulse)=$&vh rise=1 from=30n
meas tran tpf when v(pulse)=$&vh fall=1 from=30n
meas tran tar when v(arm)=$&vh rise=1 from=30n
meas tran taf when v(arm)=$&vh fall=1 from=30n
meas tran thr when v(hold)=$&vh rise=1 from=30n
meas tran thf when v(hold)=$&vh fall=1 from=30n
meas tran trr when v(rst)=$&vh rise=1 from=30n
meas tran trf when v(rst)=$&vh fall=1 from=30n
meas tran tsr when v(rstr)=$&vh rise=1 from=30n
meas tran tsf when v(rstr)=$&vh fall=1 from=30n
* edges after DET rises, ns
let pulse_rise_ns = (tpr - tdet)*1e9
let pulse_fall_ns = (tpf - tdet)*1e9
let arm_fall_ns = (taf - tdet)*1e9
let arm_rise_ns = (tar - tdet)*1e9
let hold_rise_ns = (thr - tdet)*1e9
let hold_fall_ns = (thf - tdet)*1e9
let rst_rise_ns = (trr - tdet)*1e9
let rst_fall_ns = (trf - tdet)*1e9
let rstr_rise_ns = (tsr - tdet)*1e9
let rstr_fall_ns = (tsf - tdet)*1e9
echo "pulse_rise_ns = $&pulse_rise_ns"
echo "pulse_fall_ns = $&pulse_fall_ns"
echo "arm_fall_ns = $&arm_fall_ns"
echo "arm_rise_ns = $&arm_rise_ns"
echo "hold_rise_ns = $&hold_rise_ns"
echo "hold_fall_ns = $&hold_fall_ns"
echo "rst_rise_ns = $&rst_rise_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "rstr_rise_ns = $&rstr_rise_ns"
echo "rstr_fall_ns = $&rstr_fall_ns"
.endc
.end
