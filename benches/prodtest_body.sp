* lamqr production-test body, included by prodtest.sp and prodtest1.sp
.include benches/pixel_env.sp
XPIX cat vref vrst ibc ibdt en tpull pulse vdd6 vdd3 vdd18 0 lamqr_pixel
Van an 0 -18
VPH ph 0 0
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
REN  ens en 1k
* sequencer: clock (200 MHz), reset and TEST from sources with real edges, each behind 1 kOhm
.model useq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]
* bridges with explicit delays and edges (their defaults are 1 ns); one threshold, so that no input
* passes through X (a 0-X-1 edge would be two rising edges to the logic)
.model a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
VCLK clks 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK clks clk 1k
CCLK clk 0 2f
VRSN rsts 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 20n 0 20.05n {vdd})
RRSN rsts rst_n 1k
CRSN rst_n 0 2f
VTST tsts 0 pwl(0 0 60n 0 60.05n {vdd})
RTST tsts test 1k
CTST test 0 2f
* ports in the module's order: clk rst_n test pulse | tpull pass done count[4:0] (MSB first)
abrin [clk rst_n test pulse] [dclk drst dtest dpulse] a2d
aseq [dclk drst dtest dpulse] [dtpull dpass ddone dc4 dc3 dc2 dc1 dc0] useq
abrout [dtpull dpass ddone dc4 dc3 dc2 dc1 dc0] [tpd pass done c4 c3 c2 c1 c0] d2a
* TPULL reaches the pixel through a kit buffer, as from the chip's logic
XBUF tpd 0 0 vdd18 vdd18 tpull sky130_fd_sc_hd__buf_2
.save v(pulse) v(tpull) v(cat) v(pass) v(done) v(c4) v(c3) v(c2) v(c1) v(c0)
.control
run
let pulse = v(pulse)
let tpull = v(tpull)
let cat = v(cat)
let pass = v(pass)
let done = v(done)
let c4 = v(c4)
let c3 = v(c3)
let c2 = v(c2)
let c1 = v(c1)
let c0 = v(c0)
set wr_singlescale
set wr_vecnames
wrdata prodtest.txt pulse tpull cat pass done c4 c3 c2 c1 c0
.endc
