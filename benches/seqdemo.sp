LAMQR production-test sequencer in the loop: d_cosim (Icarus) with a kit buffer and a PULSE stand-in

* The sequencer runs in Icarus through d_cosim. signoff replaces $ROOT with the project's root, since
* it runs each deck in a folder of its own; build/seq.vvp comes from `make seq`.
.model useq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]
* Bridges with explicit delays and edges (their defaults are 1 ns).
* One threshold (in_low = in_high), so that no input passes through X: a 0-X-1 edge would be two
* rising edges to the logic.
.model a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

V18 vdd18 0 {vdd}

* Clock (200 MHz), reset and TEST from sources with real edges, each behind 1 kOhm.
VCLK clk_src 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK clk_src clk 1k
CCLK clk 0 2f
VRST rst_src 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 20n 0 20.05n {vdd})
RRST rst_src rst_n 1k
CRST rst_n 0 2f
VTEST test_src 0 PWL(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0)
RTEST test_src test 1k
CTEST test 0 2f

* Inputs in the module's order (clk rst_n test pulse), then outputs (tpull pass done count[4:0],
* most significant bit first).
abrin [clk rst_n test pulse] [dclk drst dtest dpulse] a2d
aseq [dclk drst dtest dpulse] [dtpull dpass ddone dc4 dc3 dc2 dc1 dc0] useq
abrout [dtpull dpass ddone dc4 dc3 dc2 dc1 dc0] [tpd pass done c4 c3 c2 c1 c0] d2a

* TPULL leaves through a kit standard cell on VDD18, as it will reach the pixel.
XBUF tpd 0 0 vdd18 vdd18 tpull sky130_fd_sc_hd__buf_2
CTP tpull 0 5f

* PULSE stand-in of kit devices: PULSE = TPULL and not (TPULL delayed by about 7 ns), so each pull
* gives one pulse. The delay is a long-channel inverter into a MIM, then an inverter.
XN1 tb tpull 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 tb tpull vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 dl tpull 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 dl tpull vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD dl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XN3 td dl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 td dl vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NOR(tb, td): high while TPULL is high and its delayed copy td is still low
XN4 pulse tb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN5 pulse td 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 pn tb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP5 pulse td pn vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
CPU pulse 0 2f

.save v(vdd18) v(tpull) v(pulse) v(c4) v(c3) v(c2) v(c1) v(c0) v(pass) v(done) v(test)
.tran 10p 700n 0 50p

.control
run
let h = v(vdd18)[0]/2
meas tran pulse_ns trig v(pulse) val=$&h rise=1 targ v(pulse) val=$&h fall=1
meas tran pulls when v(tpull)=$&h rise=16
meas tran done_at when v(done)=$&h rise=1
let pulse_width_ns = pulse_ns*1e9
let done_ns = done_at*1e9
let n = length(time) - 1
let count = (v(c4)[n] gt h)*16 + (v(c3)[n] gt h)*8 + (v(c2)[n] gt h)*4 + (v(c1)[n] gt h)*2 + (v(c0)[n] gt h)
let pbit = v(pass)[n] gt h
let dbit = v(done)[n] gt h
echo "seq_count = $&count"
echo "seq_pass = $&pbit"
echo "seq_done = $&dbit"
print pulse_width_ns done_ns
.endc
.end
