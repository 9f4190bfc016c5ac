LAMQR level shifters: delays, static currents, levels with VDD18 absent, lsu6 ramps, oxide

* Rails of the corner. Each timed shifter draws its supplies through its own 0 V ammeter.
V18 vdd18 0 {vdd}
V3 vdd3 0 {vdd3}
V6 vdd6 0 {vdd6}

* lsu3, lsu3h: A rises at 5 ns and falls at 15 ns (1.8 V source, 50 ps edges, 1 kOhm)
VA a_src 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
RA3 a_src a3 1k
RA3H a_src a3h 1k
VM3 vdd3 s3_u3 0
VM18 vdd18 s18_u3 0
xu3 a3 y3 s18_u3 s3_u3 0 lamqr_lsu3
CY3 y3 0 20f
VM3H vdd3 s3_u3h 0
VM18H vdd18 s18_u3h 0
xu3h a3h y3h s18_u3h s3_u3h 0 lamqr_lsu3h
CY3H y3h 0 20f

* lsu6: A rises at 5 ns and falls at 15 ns, then a 0.6 ns pulse at 20 ns (t_rst at tt)
VA6 a6_src 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 20.6n {vdd} 20.65n 0)
RA6 a6_src a6 1k
VM6A vdd3 s3_u6 0
VM6B vdd6 s6_u6 0
VM6C vdd18 s18_u6 0
xu6 a6 y6 s18_u6 s3_u6 s6_u6 0 lamqr_lsu6
* RSTG load: the gate of the wide reset PMOS, whose source is VDD6
CY6 y6 vdd6 60f

* lsd: 0-3.3 V source behind 1 kOhm, 50 ps edges; load a 1.8 V inverter's gate and 5 fF
VD d_src 0 PWL(0 0 5n 0 5.05n {vdd3} 15n {vdd3} 15.05n 0)
RD d_src ad 1k
VMD3 vdd3 s3_d 0
VMD18 vdd18 s18_d 0
xd ad yd s3_d s18_d 0 lamqr_lsd
XLN ydl yd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLP ydl yd vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CYD yd 0 5f
CYDL ydl 0 2f

* VDD18 absent: A rises at 3 ns (lsu3, lsu6) to set the other state; VDD18 falls at 20 ns
VOFF v18off 0 PWL(0 {vdd} 20n {vdd} 21n 0)
VAO aoff_src 0 PWL(0 0 3n 0 3.05n {vdd} 20n {vdd} 21n 0)
RAO3 aoff_src ao3 1k
xo3 ao3 yo3 v18off vdd3 0 lamqr_lsu3
CO3 yo3 0 20f
RAO3H 0 ao3h 1k
xo3h ao3h yo3h v18off vdd3 0 lamqr_lsu3h
CO3H yo3h 0 20f
RAO6 aoff_src ao6 1k
xo6 ao6 yo6 v18off vdd3 vdd6 0 lamqr_lsu6
CO6 yo6 vdd6 60f
* lsd with VDD18 at 0 and A at VDD3
VDO ado_src 0 {vdd3}
RDO ado_src ado 1k
VOFF0 v18zero 0 0
xdo ado ydo vdd3 v18zero 0 lamqr_lsd
CDO ydo 0 5f

* lsu6 with no edge: A ramps up over 30 ns and down again; the level alone must set and clear
VAS as_src 0 PWL(0 0 40n 0 70n {vdd} 100n {vdd} 130n 0)
RAS as_src as 1k
VMS3 vdd3 s3_s6 0
VMS6 vdd6 s6_s6 0
VMS18 vdd18 s18_s6 0
VMS0 s0_s6 0 0
xs6 as ys6 s18_s6 s3_s6 s6_s6 s0_s6 lamqr_lsu6
CS6 ys6 vdd6 60f

* lsu6 through the rail orders (its own rails r6, r3, r18 through ammeters; 60 fF to r6)
* VDD6 first with VDD3 >= VDD6 - 5.0 V; VDD18 last; A toggles; VDD18 drops with A high;
* (then 28 ns without VDD18) VDD6 down to VDD3 - 0.3 V; VDD3 down to VDD6 - 4.95 V; both down.
VR6 r6 0 PWL(0 0 2n 0 12n {vdd6} 100n {vdd6} 105n {vdd3-0.3} 115n {vdd3-0.3} 120n {vdd6} 135n {vdd6} 145n 0)
VR3 r3 0 PWL(0 0 8n 0 12n {vdd6-4.95} 20n {vdd6-4.95} 25n {vdd3} 125n {vdd3} 130n {vdd6-4.95} 135n {vdd6-4.95} 145n 0)
VR18 r18 0 PWL(0 0 30n 0 32n {vdd} 70n {vdd} 72n 0)
VAR ar_src 0 PWL(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 72n 0)
RAR ar_src ar 1k
VMR3 r3 r3m 0
VMR6 r6 r6m 0
xr6 ar yr6 r18 r3m r6m 0 lamqr_lsu6
CR6 yr6 r6 60f

.save v(a3) v(a3h) v(a6) v(ad) v(ado) v(ao3) v(ao3h) v(ao6) v(ar) v(as) v(r18)
.save v(r3) v(r3m) v(r6) v(r6m) v(s0_s6) v(s18_d) v(s18_s6) v(s18_u3) v(s18_u3h) v(s18_u6) v(s3_d)
.save v(s3_s6) v(s3_u3) v(s3_u3h) v(s3_u6) v(s6_s6) v(s6_u6) v(v18off) v(v18zero) v(vdd18) v(vdd3) v(vdd6)
.save v(xd.a3) v(xd.ab3) v(xd.m) v(xdo.a3) v(xdo.ab3) v(xdo.m) v(xo3.ab) v(xo3.d1) v(xo3.dn) v(xo3.x) v(xo3.xb)
.save v(xo3h.ab) v(xo3h.d1) v(xo3h.dn) v(xo3h.x) v(xo3h.xb) v(xo6.ab) v(xo6.abk) v(xo6.bg) v(xo6.bz) v(xo6.cd) v(xo6.d2)
.save v(xo6.dn) v(xo6.dn2) v(xo6.e1) v(xo6.e2) v(xo6.e3) v(xo6.fg) v(xo6.fz) v(xo6.g) v(xo6.kg) v(xo6.ku) v(xo6.n1)
.save v(xo6.n2) v(xo6.nvb) v(xo6.qg) v(xo6.qz) v(xo6.rn) v(xo6.rref) v(xo6.w1) v(xo6.w2) v(xo6.yd) v(xo6.z) v(xo6.zb)
.save v(xo6.zd) v(xo6.zf) v(xo6.zf1) v(xr6.ab) v(xr6.abk) v(xr6.bg) v(xr6.bz) v(xr6.cd) v(xr6.d2) v(xr6.dn) v(xr6.dn2)
.save v(xr6.e1) v(xr6.e2) v(xr6.e3) v(xr6.fg) v(xr6.fz) v(xr6.g) v(xr6.kg) v(xr6.ku) v(xr6.n1) v(xr6.n2) v(xr6.nvb)
.save v(xr6.qg) v(xr6.qz) v(xr6.rn) v(xr6.rref) v(xr6.w1) v(xr6.w2) v(xr6.yd) v(xr6.z) v(xr6.zb) v(xr6.zd) v(xr6.zf)
.save v(xr6.zf1) v(xs6.ab) v(xs6.abk) v(xs6.bg) v(xs6.bz) v(xs6.cd) v(xs6.d2) v(xs6.dn) v(xs6.dn2) v(xs6.e1) v(xs6.e2)
.save v(xs6.e3) v(xs6.fg) v(xs6.fz) v(xs6.g) v(xs6.kg) v(xs6.ku) v(xs6.n1) v(xs6.n2) v(xs6.nvb) v(xs6.qg) v(xs6.qz)
.save v(xs6.rn) v(xs6.rref) v(xs6.w1) v(xs6.w2) v(xs6.yd) v(xs6.z) v(xs6.zb) v(xs6.zd) v(xs6.zf) v(xs6.zf1) v(xu3.ab)
.save v(xu3.d1) v(xu3.dn) v(xu3.x) v(xu3.xb) v(xu3h.ab) v(xu3h.d1) v(xu3h.dn) v(xu3h.x) v(xu3h.xb) v(xu6.ab) v(xu6.abk)
.save v(xu6.bg) v(xu6.bz) v(xu6.cd) v(xu6.d2) v(xu6.dn) v(xu6.dn2) v(xu6.e1) v(xu6.e2) v(xu6.e3) v(xu6.fg) v(xu6.fz)
.save v(xu6.g) v(xu6.kg) v(xu6.ku) v(xu6.n1) v(xu6.n2) v(xu6.nvb) v(xu6.qg) v(xu6.qz) v(xu6.rn) v(xu6.rref) v(xu6.w1)
.save v(xu6.w2) v(xu6.yd) v(xu6.z) v(xu6.zb) v(xu6.zd) v(xu6.zf) v(xu6.zf1) v(y3) v(y3h) v(y6) v(yd)
.save v(ydl) v(ydo) v(yo3) v(yo3h) v(yo6) v(yr6) v(ys6)
.save i(vm3) i(vm18) i(vm3h) i(vm18h) i(vm6a) i(vm6b) i(vm6c) i(vmd3) i(vmd18) i(vmr3) i(vmr6) i(vms3) i(vms6) i(vms18) i(vms0)
* >>> oxide saves (generated by tools/oxide_lines.py)
.save v(a3) v(a3h) v(a6) v(ad) v(ado) v(ao3) v(ao3h) v(ao6) v(ar) v(as)
.save v(r18) v(r3m) v(r6m) v(s0_s6) v(s18_d) v(s18_s6) v(s18_u3) v(s18_u3h) v(s18_u6) v(s3_d)
.save v(s3_s6) v(s3_u3) v(s3_u3h) v(s3_u6) v(s6_s6) v(s6_u6) v(v18off) v(v18zero) v(vdd3) v(vdd6)
.save v(xd.a3) v(xd.ab3) v(xd.m) v(xdo.a3) v(xdo.ab3) v(xdo.m) v(xo3.ab) v(xo3.d1) v(xo3.dn) v(xo3.x)
.save v(xo3.xb) v(xo3h.ab) v(xo3h.d1) v(xo3h.dn) v(xo3h.x) v(xo3h.xb) v(xo6.ab) v(xo6.abk) v(xo6.bg) v(xo6.bz)
.save v(xo6.cd) v(xo6.d2) v(xo6.dn) v(xo6.dn2) v(xo6.e1) v(xo6.e2) v(xo6.e3) v(xo6.fg) v(xo6.fz) v(xo6.g)
.save v(xo6.kg) v(xo6.ku) v(xo6.n1) v(xo6.n2) v(xo6.nvb) v(xo6.qg) v(xo6.qz) v(xo6.rn) v(xo6.rref) v(xo6.w1)
.save v(xo6.w2) v(xo6.yd) v(xo6.z) v(xo6.zb) v(xo6.zd) v(xo6.zf) v(xo6.zf1) v(xr6.ab) v(xr6.abk) v(xr6.bg)
.save v(xr6.bz) v(xr6.cd) v(xr6.d2) v(xr6.dn) v(xr6.dn2) v(xr6.e1) v(xr6.e2) v(xr6.e3) v(xr6.fg) v(xr6.fz)
.save v(xr6.g) v(xr6.kg) v(xr6.ku) v(xr6.n1) v(xr6.n2) v(xr6.nvb) v(xr6.qg) v(xr6.qz) v(xr6.rn) v(xr6.rref)
.save v(xr6.w1) v(xr6.w2) v(xr6.yd) v(xr6.z) v(xr6.zb) v(xr6.zd) v(xr6.zf) v(xr6.zf1) v(xs6.ab) v(xs6.abk)
.save v(xs6.bg) v(xs6.bz) v(xs6.cd) v(xs6.d2) v(xs6.dn) v(xs6.dn2) v(xs6.e1) v(xs6.e2) v(xs6.e3) v(xs6.fg)
.save v(xs6.fz) v(xs6.g) v(xs6.kg) v(xs6.ku) v(xs6.n1) v(xs6.n2) v(xs6.nvb) v(xs6.qg) v(xs6.qz) v(xs6.rn)
.save v(xs6.rref) v(xs6.w1) v(xs6.w2) v(xs6.yd) v(xs6.z) v(xs6.zb) v(xs6.zd) v(xs6.zf) v(xs6.zf1) v(xu3.ab)
.save v(xu3.d1) v(xu3.dn) v(xu3.x) v(xu3.xb) v(xu3h.ab) v(xu3h.d1) v(xu3h.dn) v(xu3h.x) v(xu3h.xb) v(xu6.ab)
.save v(xu6.abk) v(xu6.bg) v(xu6.bz) v(xu6.cd) v(xu6.d2) v(xu6.dn) v(xu6.dn2) v(xu6.e1) v(xu6.e2) v(xu6.e3)
.save v(xu6.fg) v(xu6.fz) v(xu6.g) v(xu6.kg) v(xu6.ku) v(xu6.n1) v(xu6.n2) v(xu6.nvb) v(xu6.qg) v(xu6.qz)
.save v(xu6.rn) v(xu6.rref) v(xu6.w1) v(xu6.w2) v(xu6.yd) v(xu6.z) v(xu6.zb) v(xu6.zd) v(xu6.zf) v(xu6.zf1)
.save v(y3) v(y3h) v(y6) v(yd) v(ydo) v(yo3) v(yo3h) v(yo6) v(yr6) v(ys6)
* <<< oxide saves
.tran 5p 150n 0 10p

.control
run
let h18 = v(vdd18)[0]/2
let h3 = v(vdd3)[0]/2
let h6 = (v(vdd3)[0] + v(vdd6)[0])/2
* delays, both edges, from A at half its swing to Y at half of Y's swing
meas tran lsu3_rise trig v(a3) val=$&h18 rise=1 targ v(y3) val=$&h3 rise=1
meas tran lsu3_fall trig v(a3) val=$&h18 fall=1 targ v(y3) val=$&h3 fall=1
meas tran lsu3h_rise trig v(a3h) val=$&h18 rise=1 targ v(y3h) val=$&h3 rise=1
meas tran lsu3h_fall trig v(a3h) val=$&h18 fall=1 targ v(y3h) val=$&h3 fall=1
* lsu6: A rising gives Y falling to VDD3 (reset on); second pair: the 0.6 ns pulse
meas tran lsu6_on trig v(a6) val=$&h18 rise=1 targ v(y6) val=$&h6 fall=1
meas tran lsu6_off trig v(a6) val=$&h18 fall=1 targ v(y6) val=$&h6 rise=1
meas tran lsu6_on2 trig v(a6) val=$&h18 rise=2 targ v(y6) val=$&h6 fall=2
meas tran lsu6_off2 trig v(a6) val=$&h18 fall=2 targ v(y6) val=$&h6 rise=2
meas tran lsd_rise trig v(ad) val=$&h3 rise=1 targ v(yd) val=$&h18 rise=1
meas tran lsd_fall trig v(ad) val=$&h3 fall=1 targ v(yd) val=$&h18 fall=1
let lsu3_rise_ps = lsu3_rise*1e12
let lsu3_fall_ps = lsu3_fall*1e12
let lsu3h_rise_ps = lsu3h_rise*1e12
let lsu3h_fall_ps = lsu3h_fall*1e12
let lsu6_on_ps = lsu6_on*1e12
let lsu6_off_ps = lsu6_off*1e12
let lsu6_on_short_ps = lsu6_on2*1e12
let lsu6_off_short_ps = lsu6_off2*1e12
let lsd_rise_ps = lsd_rise*1e12
let lsd_fall_ps = lsd_fall*1e12
* RSTG on level against VDD3, at the end of the A = 1 window
meas tran y6_on avg v(y6) from=13n to=14.5n
let lsu6_on_above_mv = (y6_on - v(vdd3)[0])*1e3
* static currents: A = 1 (11-14.5 ns) and A = 0 (25-30 ns), every rail of the cell
meas tran i3_hi avg i(vm3) from=11n to=14.5n
meas tran i3_lo avg i(vm3) from=25n to=30n
meas tran i18_hi avg i(vm18) from=11n to=14.5n
meas tran i18_lo avg i(vm18) from=25n to=30n
meas tran i3h_hi avg i(vm3h) from=11n to=14.5n
meas tran i3h_lo avg i(vm3h) from=25n to=30n
meas tran i18h_hi avg i(vm18h) from=11n to=14.5n
meas tran i18h_lo avg i(vm18h) from=25n to=30n
meas tran id3_hi avg i(vmd3) from=11n to=14.5n
meas tran id3_lo avg i(vmd3) from=25n to=30n
meas tran id18_hi avg i(vmd18) from=11n to=14.5n
meas tran id18_lo avg i(vmd18) from=25n to=30n
let lsu3_static_na = 1e9*max(abs(i3_hi) + abs(i18_hi), abs(i3_lo) + abs(i18_lo))
let lsu3h_static_na = 1e9*max(abs(i3h_hi) + abs(i18h_hi), abs(i3h_lo) + abs(i18h_lo))
* lsu6 at rest (the no-edge instance: A = 0 since t = 0, and A = 1 for 20 ns), every rail
meas tran is3_lo avg i(vms3) from=30n to=39n
meas tran is6_lo avg i(vms6) from=30n to=39n
meas tran is18_lo avg i(vms18) from=30n to=39n
meas tran is3_hi avg i(vms3) from=92n to=99n
meas tran is6_hi avg i(vms6) from=92n to=99n
meas tran is18_hi avg i(vms18) from=92n to=99n
meas tran is0_lo avg i(vms0) from=30n to=39n
meas tran is0_hi avg i(vms0) from=92n to=99n
let lsu6_vdd6_static_ua = 1e6*max(abs(is6_hi), abs(is6_lo))
let lsu6_vdd3_static_ua = 1e6*max(abs(is3_hi), abs(is3_lo))
let lsu6_vdd18_static_ua = 1e6*max(abs(is18_hi), abs(is18_lo))
* total, as the current returned at VSS (the cell's well diodes conserve current, so it is the rails' sum)
let lsu6_static_ua = 1e6*max(abs(is0_hi), abs(is0_lo))
let lsd_static_na = 1e9*max(abs(id3_hi) + abs(id18_hi), abs(id3_lo) + abs(id18_lo))
* rest levels with VDD18 at 0 (20 ns after it fell)
meas tran lsu3_off_v avg v(yo3) from=40n to=45n
meas tran lsu3h_off_v avg v(yo3h) from=40n to=45n
meas tran lsu6_off_v avg v(yo6) from=40n to=45n
let lsu3h_off_below_mv = (v(vdd3)[0] - lsu3h_off_v)*1e3
let lsu6_off_below_mv = (v(vdd6)[0] - lsu6_off_v)*1e3
let lsd_off_y_v = vecmax(abs(v(ydo)))
* lsu6 with no edge: Y near VDD3 at the top of A's ramp, near VDD6 after it
meas tran ys6_on avg v(ys6) from=95n to=99n
meas tran ys6_off avg v(ys6) from=145n to=149n
let lsu6_level_on_above_mv = (ys6_on - v(vdd3)[0])*1e3
let lsu6_level_off_below_mv = (v(vdd6)[0] - ys6_off)*1e3
* Y of lsu6 while VDD18 is absent in the rail-order run (24 to 27 ns after it fell) against VDD6
meas tran yr6_off avg v(yr6) from=96n to=99n
meas tran r6_off avg v(r6) from=96n to=99n
let lsu6_ramp_off_below_mv = (r6_off - yr6_off)*1e3
* current into the cell from VDD6 while VDD6 sits 0.3 V below VDD3 (the p-well diode 0.3 V forward, the replica)
meas tran ir6_low max i(vmr6) from=107n to=114n
let lsu6_ramp_i6_ua = abs(ir6_low)*1e6
* lsu6 nodes with n+ in the p-well at VDD3 (Z, ZF1, ZF, ZB, ZD, YD, Y): how far below VDD3 any goes
let d = vecmax(v(vdd3) - v(xu6.z))
let d = max(d, vecmax(v(vdd3) - v(xu6.zb)))
let d = max(d, vecmax(v(vdd3) - v(xu6.zd)))
let d = max(d, vecmax(v(vdd3) - v(xu6.yd)))
let d = max(d, vecmax(v(vdd3) - v(y6)))
let d = max(d, vecmax(v(vdd3) - v(xu6.zf)))
let d = max(d, vecmax(v(vdd3) - v(xu6.zf1)))
let d = max(d, vecmax(v(vdd3) - v(xs6.z)))
let d = max(d, vecmax(v(vdd3) - v(xs6.zb)))
let d = max(d, vecmax(v(vdd3) - v(xs6.zd)))
let d = max(d, vecmax(v(vdd3) - v(xs6.yd)))
let d = max(d, vecmax(v(vdd3) - v(ys6)))
let d = max(d, vecmax(v(vdd3) - v(xs6.zf)))
let d = max(d, vecmax(v(vdd3) - v(xs6.zf1)))
* in the rail-order run, outside the windows where VDD6 sits below VDD3 (there the p-well itself is
* 0.3 V forward of its deep n-well) or both rails collapse to 0: there VDD6's fall couples every node
* down with nothing in the domain able to hold it; printed apart as lsu6_collapse_dip_mv
let dr = v(r3) - v(xr6.z)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dr3, dr4)
let dr = v(r3) - v(xr6.zb)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dw, max(dr3, dr4))
let dr = v(r3) - v(xr6.zd)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dw, max(dr3, dr4))
let dr = v(r3) - v(xr6.yd)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dw, max(dr3, dr4))
let dr = v(r3) - v(yr6)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dw, max(dr3, dr4))
let dr = v(r3) - v(xr6.zf)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dw, max(dr3, dr4))
let dr = v(r3) - v(xr6.zf1)
meas tran dr1 max dr from=0 to=100n
meas tran dr2 max dr from=122n to=135n
meas tran dr3 max dr from=100n to=122n
meas tran dr4 max dr from=135n to=150n
let d = max(d, max(dr1, dr2))
let dw = max(dw, max(dr3, dr4))
let lsu6_collapse_dip_mv = dw*1e3
let lsu6_pwell_dip_mv = d*1e3
let lsu6_g_min_v = vecmin(v(xu6.g))
* the reset-off kick: D2 is pulled low from AB rising until E3 (A delayed) falls; an A pulse shorter
* than this delay gets no kick (E3 not yet high) and resets through the level stack, slowly
meas tran d2w trig v(a6) val=$&h18 fall=1 targ v(xu6.e3) val=$&h18 fall=1
let lsu6_kick_ps = d2w*1e12
* gate oxide: every device of every instance, gate against source, drain and body
* >>> oxide lets (generated by tools/oxide_lines.py)
let lsd_g5 = 0
let lsd_g5 = max(lsd_g5, vecmax(abs(v(ad) - v(xd.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(ad))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(ad) - v(s3_d))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xd.a3) - v(xd.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xd.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(s3_d) - v(xd.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(s18_d) - v(xd.a3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xd.a3) - v(yd))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xd.a3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(s3_d) - v(yd))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(s3_d) - v(xd.m))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(s3_d))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xd.ab3) - v(xd.m))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(ado) - v(xdo.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(ado))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(ado) - v(vdd3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xdo.a3) - v(xdo.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xdo.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(vdd3) - v(xdo.ab3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(v18zero) - v(xdo.a3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xdo.a3) - v(ydo))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xdo.a3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(vdd3) - v(ydo))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(vdd3) - v(xdo.m))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(vdd3))))
let lsd_g5 = max(lsd_g5, vecmax(abs(v(xdo.ab3) - v(xdo.m))))
let lsd_18 = 0
let lsu3_g5 = 0
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3) - v(xu3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.ab) - v(xu3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.x) - v(xu3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3) - v(xu3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3) - v(xu3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3) - v(xu3.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.ab) - v(xu3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3) - v(s3_u3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3) - v(xu3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.xb) - v(y3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.ab) - v(y3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3) - v(xu3.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3) - v(xu3.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3) - v(xu3.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3) - v(s3_u3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.dn) - v(xu3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3h) - v(xu3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.ab) - v(xu3h.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.x) - v(xu3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3h) - v(xu3h.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3h) - v(xu3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3h) - v(xu3h.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.ab) - v(xu3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3h) - v(s3_u3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(a3h) - v(xu3h.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.xb) - v(y3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.ab) - v(y3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s3_u3h) - v(xu3h.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3h) - v(xu3h.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3h) - v(xu3h.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3h) - v(s3_u3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(s18_u3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.dn) - v(xu3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xu3h.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3) - v(xo3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.ab) - v(xo3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.x) - v(xo3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.ab) - v(xo3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3) - v(vdd3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3) - v(xo3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.xb) - v(yo3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.ab) - v(yo3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(v18off) - v(xo3.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(v18off) - v(xo3.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(v18off) - v(vdd3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(v18off))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.dn) - v(xo3.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3h) - v(xo3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.ab) - v(xo3h.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.x) - v(xo3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3h.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3h.ab))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.ab) - v(xo3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3h) - v(vdd3))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(ao3h) - v(xo3h.x))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.xb) - v(yo3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.ab) - v(yo3h))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(vdd3) - v(xo3h.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(v18off) - v(xo3h.dn))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(v18off) - v(xo3h.d1))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.dn) - v(xo3h.xb))))
let lsu3_g5 = max(lsu3_g5, vecmax(abs(v(xo3h.dn))))
let lsu3_18 = 0
let lsu3_18 = max(lsu3_18, vecmax(abs(v(a3) - v(xu3.ab))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(a3))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(a3) - v(s18_u3))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(a3h) - v(xu3h.ab))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(a3h))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(a3h) - v(s18_u3h))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(ao3) - v(xo3.ab))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(ao3))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(ao3) - v(v18off))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(ao3h) - v(xo3h.ab))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(ao3h))))
let lsu3_18 = max(lsu3_18, vecmax(abs(v(ao3h) - v(v18off))))
let lsu6_g5 = 0
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bg) - v(xu6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bg) - v(xu6.fg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bz) - v(xu6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bz) - v(xu6.fz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.cd) - v(xu6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.fg) - v(xu6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.fz) - v(xu6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.cd) - v(xu6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(s6_u6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.rn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.rn) - v(xu6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.dn) - v(xu6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.fg) - v(xu6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.fz) - v(xu6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.bz) - v(xu6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(a6) - v(xu6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(a6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.w1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.ab) - v(xu6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.ab))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.dn) - v(xu6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.w2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.kg) - v(xu6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.g) - v(xu6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.kg) - v(xu6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.ku) - v(xu6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.g) - v(xu6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.g) - v(xu6.ku))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.z) - v(y6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(y6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(y6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.z) - v(xu6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.zf) - v(xu6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.z) - v(xu6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.zb) - v(xu6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_u6) - v(xu6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xu6.yd) - v(xu6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_u6) - v(xu6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s18_u6) - v(xu6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s18_u6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s18_u6) - v(s3_u6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bg) - v(xo6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bg) - v(xo6.fg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bz) - v(xo6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bz) - v(xo6.fz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.cd) - v(xo6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.fg) - v(xo6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.fz) - v(xo6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.cd) - v(xo6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(vdd6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.rn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.rn) - v(xo6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.dn) - v(xo6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.fg) - v(xo6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.fz) - v(xo6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.bz) - v(xo6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(ao6) - v(xo6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(ao6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.w1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.ab) - v(xo6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.ab))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.dn) - v(xo6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.w2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.kg) - v(xo6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.g) - v(xo6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.kg) - v(xo6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.ku) - v(xo6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.g) - v(xo6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.g) - v(xo6.ku))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.z) - v(yo6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(yo6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(yo6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.z) - v(xo6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.zf) - v(xo6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.z) - v(xo6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.zb) - v(xo6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd6) - v(xo6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xo6.yd) - v(xo6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(vdd3) - v(xo6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(v18off) - v(xo6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(v18off))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(v18off) - v(vdd3))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.bg) - v(xs6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.bg) - v(xs6.fg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(xs6.bg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.bz) - v(xs6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.bz) - v(xs6.fz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(xs6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.cd) - v(xs6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.fg) - v(xs6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.fz) - v(xs6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.cd) - v(xs6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(xs6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(s6_s6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.rn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.rn) - v(xs6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(xs6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.dn) - v(xs6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(xs6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.fg) - v(xs6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.fz) - v(xs6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.bz) - v(xs6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(as) - v(xs6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(as) - v(s0_s6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.w1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(s3_s6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.ab) - v(xs6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(xs6.ab))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.dn) - v(xs6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.w2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.kg) - v(xs6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.g) - v(xs6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.kg) - v(xs6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.ku) - v(xs6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.g) - v(xs6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.g) - v(xs6.ku))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.z) - v(ys6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(ys6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(ys6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.z) - v(xs6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.zf) - v(xs6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.z) - v(xs6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.zb) - v(xs6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s6_s6) - v(xs6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xs6.yd) - v(xs6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s3_s6) - v(xs6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s18_s6) - v(xs6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s0_s6) - v(s18_s6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(s18_s6) - v(s3_s6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bg) - v(xr6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bg) - v(xr6.fg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bg))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bz) - v(xr6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bz) - v(xr6.fz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.cd) - v(xr6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.fg) - v(xr6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.fz) - v(xr6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.cd) - v(xr6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(r6m))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.rn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.rn) - v(xr6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.rref))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.dn) - v(xr6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.fg) - v(xr6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.fz) - v(xr6.nvb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.bz))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.bz) - v(xr6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(ar) - v(xr6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(ar))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.w1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.n1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.ab) - v(xr6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.ab))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.dn) - v(xr6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.w2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.n2))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.kg) - v(xr6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.yd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.g) - v(xr6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.kg) - v(xr6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.zf))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.ku) - v(xr6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.g) - v(xr6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.g) - v(xr6.ku))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.g))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.z) - v(yr6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(yr6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(yr6))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.z) - v(xr6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.z))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.zf) - v(xr6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.zf1))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.z) - v(xr6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.zb) - v(xr6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r6m) - v(xr6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.zb))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(xr6.yd) - v(xr6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r3m) - v(xr6.zd))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r18) - v(xr6.dn))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r18))))
let lsu6_g5 = max(lsu6_g5, vecmax(abs(v(r18) - v(r3m))))
let lsu6_18 = 0
let lsu6_18 = max(lsu6_18, vecmax(abs(v(a6) - v(xu6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(a6))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(a6) - v(s18_u6))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(a6) - v(xu6.abk))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.ab) - v(xu6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_u6) - v(xu6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.e1) - v(xu6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_u6) - v(xu6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.e2) - v(xu6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_u6) - v(xu6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.ab) - v(xu6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.ab) - v(xu6.dn2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.dn2) - v(xu6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.d2) - v(xu6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_u6) - v(xu6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.ab) - v(xu6.qg))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.d2) - v(xu6.qz))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xu6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_u6) - v(xu6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ao6) - v(xo6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ao6))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ao6) - v(v18off))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ao6) - v(xo6.abk))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.ab) - v(xo6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(v18off) - v(xo6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.e1) - v(xo6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(v18off) - v(xo6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.e2) - v(xo6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(v18off) - v(xo6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.ab) - v(xo6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.ab) - v(xo6.dn2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.dn2) - v(xo6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.d2) - v(xo6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(v18off) - v(xo6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.ab) - v(xo6.qg))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.d2) - v(xo6.qz))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xo6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(v18off) - v(xo6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(as) - v(xs6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(as) - v(s0_s6))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(as) - v(s18_s6))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(as) - v(xs6.abk))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.ab) - v(xs6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s0_s6) - v(xs6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_s6) - v(xs6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.e1) - v(xs6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s0_s6) - v(xs6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_s6) - v(xs6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.e2) - v(xs6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s0_s6) - v(xs6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_s6) - v(xs6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.ab) - v(xs6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.ab) - v(xs6.dn2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.dn2) - v(xs6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s0_s6) - v(xs6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.d2) - v(xs6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_s6) - v(xs6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.ab) - v(xs6.qg))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xs6.d2) - v(xs6.qz))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s0_s6) - v(xs6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(s18_s6) - v(xs6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ar) - v(xr6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ar))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ar) - v(r18))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(ar) - v(xr6.abk))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.ab) - v(xr6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(r18) - v(xr6.ab))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.e1) - v(xr6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(r18) - v(xr6.e1))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.e2) - v(xr6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(r18) - v(xr6.e2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.ab) - v(xr6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.ab) - v(xr6.dn2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.dn2) - v(xr6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.d2) - v(xr6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(r18) - v(xr6.e3))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.ab) - v(xr6.qg))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.d2) - v(xr6.qz))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(xr6.d2))))
let lsu6_18 = max(lsu6_18, vecmax(abs(v(r18) - v(xr6.d2))))
* <<< oxide lets
let lsu6_oxide_max_v = lsu6_g5
let lsu6_oxide18_max_v = lsu6_18
let lsu3_oxide_max_v = lsu3_g5
let lsu3_oxide18_max_v = lsu3_18
let lsd_oxide_max_v = lsd_g5
* lsd's load: the 1.8 V inverter's gate (Y) against its source, drain and body
let o18 = vecmax(abs(v(yd) - v(ydl)))
let o18 = max(o18, vecmax(abs(v(yd))))
let o18 = max(o18, vecmax(abs(v(yd) - v(vdd18))))
let lsd_oxide18_max_v = max(o18, lsd_18)
let lsd_y_max_v = vecmax(v(yd))
let thick_gate_max_v = max(max(lsu6_g5, lsu3_g5), lsd_g5)
let thin_gate_max_v = max(max(lsu6_18, lsu3_18), max(o18, lsd_18))
print lsu3_rise_ps lsu3_fall_ps lsu3h_rise_ps lsu3h_fall_ps lsd_rise_ps lsd_fall_ps
print lsu6_on_ps lsu6_off_ps lsu6_on_short_ps lsu6_off_short_ps lsu6_on_above_mv
print lsu3_static_na lsu3h_static_na lsu6_vdd3_static_ua lsu6_vdd6_static_ua lsu6_vdd18_static_ua lsu6_static_ua lsd_static_na
print lsu3_off_v lsu3h_off_below_mv lsu6_off_below_mv lsu6_ramp_off_below_mv lsd_off_y_v
print lsu6_kick_ps lsu6_level_on_above_mv lsu6_level_off_below_mv lsu6_pwell_dip_mv lsu6_collapse_dip_mv lsu6_g_min_v lsu6_ramp_i6_ua
print lsu6_oxide_max_v lsu6_oxide18_max_v lsu3_oxide_max_v lsu3_oxide18_max_v lsd_oxide_max_v lsd_oxide18_max_v lsd_y_max_v
print thick_gate_max_v thin_gate_max_v
.endc
.end
