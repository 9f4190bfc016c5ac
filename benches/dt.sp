lamqr_dt bench: dead-time delay at IBDT = 10 uA, 1 uA and open, and the trip stage's thresholds
.param ibdt=10u tgo=6.5n tper=25n

Vdd vdd18 0 {vdd}

* IBDT: a current into the pin, with 10 MOhm and 0.2 pF across the source
Ib 0 ibdt {ibdt}
Rb ibdt 0 10meg
Cb ibdt 0 0.2p

* GO: a 1.8 V source behind 1 kOhm, 50 ps edges
Vgo gos 0 PULSE(0 {vdd} 5n 50p 50p {tgo} {tper})
Rgo gos go 1k

Xdut go dto ibdt vdd18 0 lamqr_dt

* DTO's load: lamqr_ctl's DTO input (six gates: nfet 8.4/0.15 and pfet 6.7/0.15 in all) and
* 2 fF of wire
Cl dto 0 2f
XLn 0 dto 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38
XLp vdd18 dto vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.94 as=1.94 pd=13.98 ps=13.98

* a second trip stage, biased from the DUT's IBDT diode with GO held high, on its own supply;
* its input is a 10 mV/ns triangle behind 1 kOhm, down from 120 ns and up from 320 ns
Vst vst 0 {vdd}
Vsgo sgos 0 {vdd}
Rsgo sgos sgo 1k
Vtri tris 0 PWL(0 {vdd} 120n {vdd} 300n 0 320n 0 500n {vdd} 520n {vdd})
Rtri tris tri 1k
Xtrip tri tyb sgo ibdt vst 0 lamqr_dt_trip
* its load: a copy of lamqr_dt's output inverter
XTn tdto tyb 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XTp tdto tyb vst vst sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

.save v(go) v(dto) v(vdd18) i(Vdd) v(xdut.cd) v(tri) v(tyb) v(ibdt)

.control
* IBDT = 10 uA, two 25 ns cycles; the second is measured
tran 5p 55n 0 10p
meas tran vdd_v find v(vdd18) at=1n
let hv = vdd_v/2
meas tran t_go_r when v(go)=$&hv rise=2
meas tran t_dto_r when v(dto)=$&hv rise=2
meas tran t_go_f when v(go)=$&hv fall=2
meas tran t_dto_f when v(dto)=$&hv fall=2
meas tran cd_at_dto_f find v(xdut.cd) when v(dto)=$&hv fall=2
meas tran i_avg avg i(Vdd) from=29.9n to=54.9n
let dt_ns = (t_dto_r - t_go_r)*1e9
let dt_reset_ps = (t_dto_f - t_go_f)*1e12
let dt_ua = -i_avg*1e6
echo "dt_ns = $&dt_ns"
echo "dt_reset_ps = $&dt_reset_ps"
echo "dt_ua = $&dt_ua"
let dt_cd_reset_v = cd_at_dto_f
echo "dt_cd_reset_v = $&dt_cd_reset_v"

* IBDT = 1 uA: GO held 80 ns
alterparam ibdt=1u
alterparam tgo=80n
alterparam tper=200n
reset
tran 20p 95n 0 50p
meas tran vdd_v find v(vdd18) at=1n
let hv = vdd_v/2
meas tran t1_go_r when v(go)=$&hv rise=1
meas tran t1_dto_r when v(dto)=$&hv rise=1
let dt1_ns = (t1_dto_r - t1_go_r)*1e9
echo "dt1_ns = $&dt1_ns"

* IBDT open: GO held 100 ns; DTO must stay low, VDD18 current only leakage
alterparam ibdt=0
alterparam tgo=100n
reset
tran 50p 105n 0 100p
meas tran dto_max max v(dto) from=5n to=105n
meas tran i0_avg avg i(Vdd) from=20n to=100n
let dt0_dto_v = dto_max
let dt0_ua = -i0_avg*1e6
echo "dt0_dto_v = $&dt0_dto_v"
echo "dt0_ua = $&dt0_ua"

* trip stage at IBDT = 10 uA: the input at the output's edges on the triangle
alterparam ibdt=10u
reset
tran 100p 520n 0 100p
meas tran vdd_v find v(vdd18) at=1n
let hv = vdd_v/2
meas tran vth_low find v(tri) when v(tyb)=$&hv fall=1 from=120n
meas tran vth_high find v(tri) when v(tyb)=$&hv rise=1 from=320n
meas tran vgs find v(ibdt) at=110n
let dt_vth_low_v = vth_low
let dt_vth_high_v = vth_high
let dt_hyst_mv = (vth_high - vth_low)*1e3
let dt_vgs_v = vgs
echo "dt_vth_low_v = $&dt_vth_low_v"
echo "dt_vth_high_v = $&dt_vth_high_v"
echo "dt_hyst_mv = $&dt_hyst_mv"
echo "dt_vgs_v = $&dt_vgs_v"
.endc
.end
