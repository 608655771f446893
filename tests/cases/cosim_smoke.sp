* Sequencer smoke run in d_cosim
* Ring A runs at 147 MHz and ring B at 140 MHz, so the bit of pair 6 is 1.

.param vdd=1.8
.param tclk=20n
.param ta=6.802721n
.param tb=7.142857n
.param tdela=3.1n
.param tdelb=4.7n
.param tedge=0.2n

* system inputs
vclk clk_v 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_v 0 pwl(0 0 45n 0 45.2n {vdd})
vstart start_v 0 pwl(0 0 101n 0 101.2n {vdd} 121n {vdd} 121.2n 0)
vsingle single_v 0 {vdd}
vpair2 pair2_v 0 {vdd}
vpair1 pair1_v 0 {vdd}
vpair0 pair0_v 0 0

* Margin 3 makes pair 6 weak, since 47 >> 3 is 5 against a spread of about 2.
* Reversed margin bits would give margin 12 and a kept bit.
vmargin3 margin3_v 0 0
vmargin2 margin2_v 0 0
vmargin1 margin1_v 0 {vdd}
vmargin0 margin0_v 0 {vdd}

* longest window, code 0
vwindow1 window1_v 0 0
vwindow0 window0_v 0 0

* ring clocks
vclka clka_v 0 pulse(0 {vdd} {tdela} {tedge} {tedge} {ta/2-tedge} {ta})
vclkb clkb_v 0 pulse(0 {vdd} {tdelb} {tedge} {tedge} {tb/2-tedge} {tb})

* bridges into the digital domain
aadc [clk_v rst_v start_v single_v pair2_v pair1_v pair0_v
+ margin3_v margin2_v margin1_v margin0_v window1_v window0_v clka_v clkb_v]
+ [clk rst_n start single pair2 pair1 pair0
+ margin3 margin2 margin1 margin0 window1 window0 clka clkb] adc
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* sequencer with bits listed most significant first
aseq [clk rst_n start single pair2 pair1 pair0 margin3 margin2 margin1 margin0 window1 window0
+ clka clkb]
+ [en p2 p1 p0 busy done
+ r7 r6 r5 r4 r3 r2 r1 r0
+ i7 i6 i5 i4 i3 i2 i1 i0
+ w7 w6 w5 w4 w3 w2 w1 w0
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8
+ ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ win_a win_b] seq
.model seq d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/aro_seq_w4"]

* bridges back to voltages of 0 and 1 V
adac [en p2 p1 p0 busy done r6 i6 w6 win_a win_b
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8
+ ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]
+ [en_v p2_v p1_v p0_v busy_v done_v r6_v i6_v w6_v win_a_v win_b_v
+ ca15_v ca14_v ca13_v ca12_v ca11_v ca10_v ca9_v ca8_v
+ ca7_v ca6_v ca5_v ca4_v ca3_v ca2_v ca1_v ca0_v
+ cb15_v cb14_v cb13_v cb12_v cb11_v cb10_v cb9_v cb8_v
+ cb7_v cb6_v cb5_v cb4_v cb3_v cb2_v cb1_v cb0_v] dac
.model dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* decoded buses
bpair pair_v 0 v=4*v(p2_v) + 2*v(p1_v) + v(p0_v)
bcounta count_a_v 0 v=32768*v(ca15_v) + 16384*v(ca14_v) + 8192*v(ca13_v) + 4096*v(ca12_v)
+ + 2048*v(ca11_v) + 1024*v(ca10_v) + 512*v(ca9_v) + 256*v(ca8_v)
+ + 128*v(ca7_v) + 64*v(ca6_v) + 32*v(ca5_v) + 16*v(ca4_v)
+ + 8*v(ca3_v) + 4*v(ca2_v) + 2*v(ca1_v) + 1*v(ca0_v)
bcountb count_b_v 0 v=32768*v(cb15_v) + 16384*v(cb14_v) + 8192*v(cb13_v) + 4096*v(cb12_v)
+ + 2048*v(cb11_v) + 1024*v(cb10_v) + 512*v(cb9_v) + 256*v(cb8_v)
+ + 128*v(cb7_v) + 64*v(cb6_v) + 32*v(cb5_v) + 16*v(cb4_v)
+ + 8*v(cb3_v) + 4*v(cb2_v) + 2*v(cb1_v) + 1*v(cb0_v)

.save v(clka_v) v(clkb_v) v(en_v) v(pair_v) v(busy_v) v(done_v) v(r6_v) v(i6_v) v(w6_v)
+ v(win_a_v) v(win_b_v) v(count_a_v) v(count_b_v)

.control
set num_threads=1
tran 50p 1u

* read the outputs after reset, then the results once done
meas tran reset_en find v(en_v) at=90n
meas tran reset_busy find v(busy_v) at=90n
meas tran reset_done find v(done_v) at=90n
meas tran reset_count_a find v(count_a_v) at=90n
meas tran reset_count_b find v(count_b_v) at=90n
meas tran t_done when v(done_v)=0.5 rise=1
meas tran busy_end find v(busy_v) at=990n
meas tran done_end find v(done_v) at=990n
meas tran count_a find v(count_a_v) at=990n
meas tran count_b find v(count_b_v) at=990n
meas tran bit find v(r6_v) at=990n
meas tran flag find v(i6_v) at=990n
meas tran weak find v(w6_v) at=990n
meas tran pair_on find v(pair_v) when v(en_v)=0.5 rise=1

* find each counter window
meas tran t_en_on when v(en_v)=0.5 rise=1
meas tran t_en_off when v(en_v)=0.5 fall=1
meas tran t_a_on when v(win_a_v)=0.5 rise=1
meas tran t_a_off when v(win_a_v)=0.5 fall=1
meas tran t_b_on when v(win_b_v)=0.5 rise=1
meas tran t_b_off when v(win_b_v)=0.5 fall=1

* Count the ring edges after each window opens, up to and including its
* close. The control section cannot read .param values, so the periods and
* delays are repeated here and must match ta, tb, tdela and tdelb. The adc
* threshold is crossed half an edge after the delay.
let period_a = 6.802721n
let period_b = 7.142857n
let t0_a = 3.1n + 0.1n
let t0_b = 4.7n + 0.1n
let edges_a = floor((t_a_off - t0_a) / period_a) - floor((t_a_on - t0_a) / period_a)
let edges_b = floor((t_b_off - t0_b) / period_b) - floor((t_b_on - t0_b) / period_b)
let window_a_ns = (t_a_off - t_a_on) * 1e9
let window_b_ns = (t_b_off - t_b_on) * 1e9
let reset_sum = reset_en + reset_busy + reset_done + reset_count_a + reset_count_b
let en_ns = (t_en_off - t_en_on) * 1e9

echo "smoke.reset_sum = $&reset_sum"
echo "smoke.count_a = $&count_a"
echo "smoke.count_b = $&count_b"
echo "smoke.edges_a = $&edges_a"
echo "smoke.edges_b = $&edges_b"
echo "smoke.bit = $&bit"
echo "smoke.invalid = $&flag"
echo "smoke.weak = $&weak"
echo "smoke.pair = $&pair_on"
echo "smoke.busy_end = $&busy_end"
echo "smoke.done_end = $&done_end"
echo "smoke.window_a_ns = $&window_a_ns"
echo "smoke.window_b_ns = $&window_b_ns"
echo "smoke.en_ns = $&en_ns"
.endc
.end
