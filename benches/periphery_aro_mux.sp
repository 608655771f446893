* Multiplexer alone: tap load and delay matching of every pair
.include $ROOT/spice/aro_buffer.spice

vsupply vdd 0 {vdd}

* Each pair has a 12 ns window from 1 ns + 12 ns * p: select at its start, taps
* rise 1 ns in and fall 6 ns in, deselect 11 ns in. Only that pair's taps move.
.param window = 12n
.func begin(p) {1n + p * window}
vdrive0 drive_in0 0 pwl(0 {vdd} {begin(0) + 1n} {vdd} {begin(0) + 1.1n} 0 {begin(0) + 6n} 0 {begin(0) + 6.1n} {vdd})
vdrive1 drive_in1 0 pwl(0 {vdd} {begin(1) + 1n} {vdd} {begin(1) + 1.1n} 0 {begin(1) + 6n} 0 {begin(1) + 6.1n} {vdd})
vdrive2 drive_in2 0 pwl(0 {vdd} {begin(2) + 1n} {vdd} {begin(2) + 1.1n} 0 {begin(2) + 6n} 0 {begin(2) + 6.1n} {vdd})
vdrive3 drive_in3 0 pwl(0 {vdd} {begin(3) + 1n} {vdd} {begin(3) + 1.1n} 0 {begin(3) + 6n} 0 {begin(3) + 6.1n} {vdd})
vdrive4 drive_in4 0 pwl(0 {vdd} {begin(4) + 1n} {vdd} {begin(4) + 1.1n} 0 {begin(4) + 6n} 0 {begin(4) + 6.1n} {vdd})
vdrive5 drive_in5 0 pwl(0 {vdd} {begin(5) + 1n} {vdd} {begin(5) + 1.1n} 0 {begin(5) + 6n} 0 {begin(5) + 6.1n} {vdd})
vdrive6 drive_in6 0 pwl(0 {vdd} {begin(6) + 1n} {vdd} {begin(6) + 1.1n} 0 {begin(6) + 6n} 0 {begin(6) + 6.1n} {vdd})
vdrive7 drive_in7 0 pwl(0 {vdd} {begin(7) + 1n} {vdd} {begin(7) + 1.1n} 0 {begin(7) + 6n} 0 {begin(7) + 6.1n} {vdd})
vsel0 sel_in0 0 pwl(0 0 {begin(0)} 0 {begin(0) + 0.1n} {vdd} {begin(0) + 11n} {vdd} {begin(0) + 11.1n} 0)
vsel1 sel_in1 0 pwl(0 0 {begin(1)} 0 {begin(1) + 0.1n} {vdd} {begin(1) + 11n} {vdd} {begin(1) + 11.1n} 0)
vsel2 sel_in2 0 pwl(0 0 {begin(2)} 0 {begin(2) + 0.1n} {vdd} {begin(2) + 11n} {vdd} {begin(2) + 11.1n} 0)
vsel3 sel_in3 0 pwl(0 0 {begin(3)} 0 {begin(3) + 0.1n} {vdd} {begin(3) + 11n} {vdd} {begin(3) + 11.1n} 0)
vsel4 sel_in4 0 pwl(0 0 {begin(4)} 0 {begin(4) + 0.1n} {vdd} {begin(4) + 11n} {vdd} {begin(4) + 11.1n} 0)
vsel5 sel_in5 0 pwl(0 0 {begin(5)} 0 {begin(5) + 0.1n} {vdd} {begin(5) + 11n} {vdd} {begin(5) + 11.1n} 0)
vsel6 sel_in6 0 pwl(0 0 {begin(6)} 0 {begin(6) + 0.1n} {vdd} {begin(6) + 11n} {vdd} {begin(6) + 11.1n} 0)
vsel7 sel_in7 0 pwl(0 0 {begin(7)} 0 {begin(7) + 0.1n} {vdd} {begin(7) + 11n} {vdd} {begin(7) + 11.1n} 0)
vsel_b0 sel_b_in0 0 pwl(0 {vdd} {begin(0)} {vdd} {begin(0) + 0.1n} 0 {begin(0) + 11n} 0 {begin(0) + 11.1n} {vdd})
vsel_b1 sel_b_in1 0 pwl(0 {vdd} {begin(1)} {vdd} {begin(1) + 0.1n} 0 {begin(1) + 11n} 0 {begin(1) + 11.1n} {vdd})
vsel_b2 sel_b_in2 0 pwl(0 {vdd} {begin(2)} {vdd} {begin(2) + 0.1n} 0 {begin(2) + 11n} 0 {begin(2) + 11.1n} {vdd})
vsel_b3 sel_b_in3 0 pwl(0 {vdd} {begin(3)} {vdd} {begin(3) + 0.1n} 0 {begin(3) + 11n} 0 {begin(3) + 11.1n} {vdd})
vsel_b4 sel_b_in4 0 pwl(0 {vdd} {begin(4)} {vdd} {begin(4) + 0.1n} 0 {begin(4) + 11n} 0 {begin(4) + 11.1n} {vdd})
vsel_b5 sel_b_in5 0 pwl(0 {vdd} {begin(5)} {vdd} {begin(5) + 0.1n} 0 {begin(5) + 11n} 0 {begin(5) + 11.1n} {vdd})
vsel_b6 sel_b_in6 0 pwl(0 {vdd} {begin(6)} {vdd} {begin(6) + 0.1n} 0 {begin(6) + 11n} 0 {begin(6) + 11.1n} {vdd})
vsel_b7 sel_b_in7 0 pwl(0 {vdd} {begin(7)} {vdd} {begin(7) + 0.1n} 0 {begin(7) + 11n} 0 {begin(7) + 11.1n} {vdd})

* park both outputs low before the first window
vpark park_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

* buffer every source, the selects and PARK as the controller does
xdrive0 drive_in0 0 0 vdd vdd drive0 sky130_fd_sc_hd__buf_2
xdrive1 drive_in1 0 0 vdd vdd drive1 sky130_fd_sc_hd__buf_2
xdrive2 drive_in2 0 0 vdd vdd drive2 sky130_fd_sc_hd__buf_2
xdrive3 drive_in3 0 0 vdd vdd drive3 sky130_fd_sc_hd__buf_2
xdrive4 drive_in4 0 0 vdd vdd drive4 sky130_fd_sc_hd__buf_2
xdrive5 drive_in5 0 0 vdd vdd drive5 sky130_fd_sc_hd__buf_2
xdrive6 drive_in6 0 0 vdd vdd drive6 sky130_fd_sc_hd__buf_2
xdrive7 drive_in7 0 0 vdd vdd drive7 sky130_fd_sc_hd__buf_2
xsel0 sel_in0 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 sel_in1 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2 sel_in2 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xsel3 sel_in3 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
xsel4 sel_in4 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
xsel5 sel_in5 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
xsel6 sel_in6 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
xsel7 sel_in7 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_2
xsel_b0 sel_b_in0 0 0 vdd vdd sel_b0 sky130_fd_sc_hd__buf_2
xsel_b1 sel_b_in1 0 0 vdd vdd sel_b1 sky130_fd_sc_hd__buf_2
xsel_b2 sel_b_in2 0 0 vdd vdd sel_b2 sky130_fd_sc_hd__buf_2
xsel_b3 sel_b_in3 0 0 vdd vdd sel_b3 sky130_fd_sc_hd__buf_2
xsel_b4 sel_b_in4 0 0 vdd vdd sel_b4 sky130_fd_sc_hd__buf_2
xsel_b5 sel_b_in5 0 0 vdd vdd sel_b5 sky130_fd_sc_hd__buf_2
xsel_b6 sel_b_in6 0 0 vdd vdd sel_b6 sky130_fd_sc_hd__buf_2
xsel_b7 sel_b_in7 0 0 vdd vdd sel_b7 sky130_fd_sc_hd__buf_2
xpark park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* drive both taps of a pair alike through the ring's tap gate, a NOR2, and a probe for the charge
xtap0 drive0 0 0 0 vdd vdd gate0 sky130_fd_sc_hd__nor2_1
xtap1 drive0 0 0 0 vdd vdd gate1 sky130_fd_sc_hd__nor2_1
xtap2 drive1 0 0 0 vdd vdd gate2 sky130_fd_sc_hd__nor2_1
xtap3 drive1 0 0 0 vdd vdd gate3 sky130_fd_sc_hd__nor2_1
xtap4 drive2 0 0 0 vdd vdd gate4 sky130_fd_sc_hd__nor2_1
xtap5 drive2 0 0 0 vdd vdd gate5 sky130_fd_sc_hd__nor2_1
xtap6 drive3 0 0 0 vdd vdd gate6 sky130_fd_sc_hd__nor2_1
xtap7 drive3 0 0 0 vdd vdd gate7 sky130_fd_sc_hd__nor2_1
xtap8 drive4 0 0 0 vdd vdd gate8 sky130_fd_sc_hd__nor2_1
xtap9 drive4 0 0 0 vdd vdd gate9 sky130_fd_sc_hd__nor2_1
xtap10 drive5 0 0 0 vdd vdd gate10 sky130_fd_sc_hd__nor2_1
xtap11 drive5 0 0 0 vdd vdd gate11 sky130_fd_sc_hd__nor2_1
xtap12 drive6 0 0 0 vdd vdd gate12 sky130_fd_sc_hd__nor2_1
xtap13 drive6 0 0 0 vdd vdd gate13 sky130_fd_sc_hd__nor2_1
xtap14 drive7 0 0 0 vdd vdd gate14 sky130_fd_sc_hd__nor2_1
xtap15 drive7 0 0 0 vdd vdd gate15 sky130_fd_sc_hd__nor2_1
vprobe0 gate0 tap0 0
vprobe1 gate1 tap1 0
vprobe2 gate2 tap2 0
vprobe3 gate3 tap3 0
vprobe4 gate4 tap4 0
vprobe5 gate5 tap5 0
vprobe6 gate6 tap6 0
vprobe7 gate7 tap7 0
vprobe8 gate8 tap8 0
vprobe9 gate9 tap9 0
vprobe10 gate10 tap10 0
vprobe11 gate11 tap11 0
vprobe12 gate12 tap12 0
vprobe13 gate13 tap13 0
vprobe14 gate14 tap14 0
vprobe15 gate15 tap15 0

* multiplexer under test
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ park out_a out_b vdd 0 aro_mux

* load each output with its clock buffer, a flop clock pin and 50 fF of clock wire
xbuffer_a out_a clk_a vdd 0 aro_buffer
xbuffer_b out_b clk_b vdd 0 aro_buffer
xflop_a clk_a 0 vdd 0 0 vdd vdd q_a sky130_fd_sc_hd__dfrtp_1
xflop_b clk_b 0 vdd 0 0 vdd vdd q_b sky130_fd_sc_hd__dfrtp_1
cclk_a clk_a 0 50f
cclk_b clk_b 0 50f

.save v(vdd) v(out_a) v(out_b)
+ v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7)
+ i(vprobe8) i(vprobe9) i(vprobe10) i(vprobe11) i(vprobe12) i(vprobe13) i(vprobe14) i(vprobe15)

.control
set num_threads=1
tran 20p 98n

let half = v(vdd)[0] / 2
let missing = 0
let cap_worst = 0
let delay_worst = 0
let p = 0
while p < 8
  let start = 1e-9 + p * 12e-9
  let settled = start + 0.5e-9
  let turn = start + 5.5e-9
  let finish = start + 10.5e-9
  let even = 2 * p
  let odd = even + 1

  * preset every measure, since a failed one keeps its old value
  let tap_rise_a = -1
  let tap_rise_b = -1
  let out_rise_a = -1
  let out_rise_b = -1
  let tap_fall_a = -1
  let tap_fall_b = -1
  let out_fall_a = -1
  let out_fall_b = -1
  let charge_a = 0
  let charge_b = 0
  let low_a = 1e9
  let low_b = 1e9
  let high_a = -1e9
  let high_b = -1e9

  * time both edges on the two taps and the two outputs inside the pair's window
  meas tran tap_rise_a when v(tap$&even)=$&half rise=1 from=$&settled to=$&turn
  meas tran tap_rise_b when v(tap$&odd)=$&half rise=1 from=$&settled to=$&turn
  meas tran out_rise_a when v(out_a)=$&half rise=1 from=$&settled to=$&turn
  meas tran out_rise_b when v(out_b)=$&half rise=1 from=$&settled to=$&turn
  meas tran tap_fall_a when v(tap$&even)=$&half fall=1 from=$&turn to=$&finish
  meas tran tap_fall_b when v(tap$&odd)=$&half fall=1 from=$&turn to=$&finish
  meas tran out_fall_a when v(out_a)=$&half fall=1 from=$&turn to=$&finish
  meas tran out_fall_b when v(out_b)=$&half fall=1 from=$&turn to=$&finish

  * take the charge of the rising edge into each tap over its swing
  meas tran charge_a integ i(vprobe$&even) from=$&settled to=$&turn
  meas tran charge_b integ i(vprobe$&odd) from=$&settled to=$&turn
  meas tran low_a find v(tap$&even) at=$&settled
  meas tran low_b find v(tap$&odd) at=$&settled
  meas tran high_a find v(tap$&even) at=$&turn
  meas tran high_b find v(tap$&odd) at=$&turn

  * count what is missing, else print the pair's figures in fF and ps
  let found = (tap_rise_a gt 0) + (tap_rise_b gt 0) + (out_rise_a gt 0) + (out_rise_b gt 0)
  let found = found + (tap_fall_a gt 0) + (tap_fall_b gt 0) + (out_fall_a gt 0) + (out_fall_b gt 0)
  let found = found + (charge_a gt 0) + (charge_b gt 0) + (high_a - low_a gt half) + (high_b - low_b gt half)
  if found < 12
    let missing = missing + 12 - found
  else
    let cap_a = charge_a / (high_a - low_a) * 1e15
    let cap_b = charge_b / (high_b - low_b) * 1e15
    let rise_a = (out_rise_a - tap_rise_a) * 1e12
    let rise_b = (out_rise_b - tap_rise_b) * 1e12
    let fall_a = (out_fall_a - tap_fall_a) * 1e12
    let fall_b = (out_fall_b - tap_fall_b) * 1e12
    let cap_diff = abs(cap_a - cap_b)
    let delay_diff = abs(rise_a - rise_b)
    if abs(fall_a - fall_b) > delay_diff
      let delay_diff = abs(fall_a - fall_b)
    end
    echo "cap_ff_tap$&even = $&cap_a"
    echo "cap_ff_tap$&odd = $&cap_b"
    echo "rise_ps_tap$&even = $&rise_a"
    echo "rise_ps_tap$&odd = $&rise_b"
    echo "fall_ps_tap$&even = $&fall_a"
    echo "fall_ps_tap$&odd = $&fall_b"
    echo "cap_diff_ff_pair$&p = $&cap_diff"
    echo "delay_diff_ps_pair$&p = $&delay_diff"
    if cap_diff > cap_worst
      let cap_worst = cap_diff
    end
    if delay_diff > delay_worst
      let delay_worst = delay_diff
    end
  end
  let p = p + 1
end

* print the row's figures, impossible ones if any measure is missing
if missing > 0
  echo "missing = $&missing"
  echo "mux_cap_diff_ff = 1e9"
  echo "mux_delay_diff_ps = 1e9"
else
  echo "mux_cap_diff_ff = $&cap_worst"
  echo "mux_delay_diff_ps = $&delay_worst"
end
rusage all
.endc
.end
