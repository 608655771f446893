* Power-down of the ring array
.include $ROOT/benches/core.inc

* one enable of pair 3, long enough for three periods of the slowest ring
venable en_drive 0 pulse(0 {vdd} 5n 100p 100p 90n 1u)
vpair0 pair0_drive 0 {vdd}
vpair1 pair1_drive 0 {vdd}
vpair2 pair2_drive 0 0

* save only the ring inputs
.save v(en) v(vdd) v(clk_a) v(clk_b) v(xarray.xring0.in0) v(xarray.xring0.in1)
.save v(xarray.xring0.in2) v(xarray.xring0.in3) v(xarray.xring0.in4) v(xarray.xring0.in5) v(xarray.xring0.in6) v(xarray.xring0.in7)
.save v(xarray.xring0.in8) v(xarray.xring0.in9) v(xarray.xring0.in10) v(xarray.xring0.in11) v(xarray.xring0.in12) v(xarray.xring1.in0)
.save v(xarray.xring1.in1) v(xarray.xring1.in2) v(xarray.xring1.in3) v(xarray.xring1.in4) v(xarray.xring1.in5) v(xarray.xring1.in6)
.save v(xarray.xring1.in7) v(xarray.xring1.in8) v(xarray.xring1.in9) v(xarray.xring1.in10) v(xarray.xring1.in11) v(xarray.xring1.in12)
.save v(xarray.xring2.in0) v(xarray.xring2.in1) v(xarray.xring2.in2) v(xarray.xring2.in3) v(xarray.xring2.in4) v(xarray.xring2.in5)
.save v(xarray.xring2.in6) v(xarray.xring2.in7) v(xarray.xring2.in8) v(xarray.xring2.in9) v(xarray.xring2.in10) v(xarray.xring2.in11)
.save v(xarray.xring2.in12) v(xarray.xring3.in0) v(xarray.xring3.in1) v(xarray.xring3.in2) v(xarray.xring3.in3) v(xarray.xring3.in4)
.save v(xarray.xring3.in5) v(xarray.xring3.in6) v(xarray.xring3.in7) v(xarray.xring3.in8) v(xarray.xring3.in9) v(xarray.xring3.in10)
.save v(xarray.xring3.in11) v(xarray.xring3.in12) v(xarray.xring4.in0) v(xarray.xring4.in1) v(xarray.xring4.in2) v(xarray.xring4.in3)
.save v(xarray.xring4.in4) v(xarray.xring4.in5) v(xarray.xring4.in6) v(xarray.xring4.in7) v(xarray.xring4.in8) v(xarray.xring4.in9)
.save v(xarray.xring4.in10) v(xarray.xring4.in11) v(xarray.xring4.in12) v(xarray.xring5.in0) v(xarray.xring5.in1) v(xarray.xring5.in2)
.save v(xarray.xring5.in3) v(xarray.xring5.in4) v(xarray.xring5.in5) v(xarray.xring5.in6) v(xarray.xring5.in7) v(xarray.xring5.in8)
.save v(xarray.xring5.in9) v(xarray.xring5.in10) v(xarray.xring5.in11) v(xarray.xring5.in12) v(xarray.xring6.in0) v(xarray.xring6.in1)
.save v(xarray.xring6.in2) v(xarray.xring6.in3) v(xarray.xring6.in4) v(xarray.xring6.in5) v(xarray.xring6.in6) v(xarray.xring6.in7)
.save v(xarray.xring6.in8) v(xarray.xring6.in9) v(xarray.xring6.in10) v(xarray.xring6.in11) v(xarray.xring6.in12) v(xarray.xring7.in0)
.save v(xarray.xring7.in1) v(xarray.xring7.in2) v(xarray.xring7.in3) v(xarray.xring7.in4) v(xarray.xring7.in5) v(xarray.xring7.in6)
.save v(xarray.xring7.in7) v(xarray.xring7.in8) v(xarray.xring7.in9) v(xarray.xring7.in10) v(xarray.xring7.in11) v(xarray.xring7.in12)
.save v(xarray.xring8.in0) v(xarray.xring8.in1) v(xarray.xring8.in2) v(xarray.xring8.in3) v(xarray.xring8.in4) v(xarray.xring8.in5)
.save v(xarray.xring8.in6) v(xarray.xring8.in7) v(xarray.xring8.in8) v(xarray.xring8.in9) v(xarray.xring8.in10) v(xarray.xring8.in11)
.save v(xarray.xring8.in12) v(xarray.xring9.in0) v(xarray.xring9.in1) v(xarray.xring9.in2) v(xarray.xring9.in3) v(xarray.xring9.in4)
.save v(xarray.xring9.in5) v(xarray.xring9.in6) v(xarray.xring9.in7) v(xarray.xring9.in8) v(xarray.xring9.in9) v(xarray.xring9.in10)
.save v(xarray.xring9.in11) v(xarray.xring9.in12) v(xarray.xring10.in0) v(xarray.xring10.in1) v(xarray.xring10.in2) v(xarray.xring10.in3)
.save v(xarray.xring10.in4) v(xarray.xring10.in5) v(xarray.xring10.in6) v(xarray.xring10.in7) v(xarray.xring10.in8) v(xarray.xring10.in9)
.save v(xarray.xring10.in10) v(xarray.xring10.in11) v(xarray.xring10.in12) v(xarray.xring11.in0) v(xarray.xring11.in1) v(xarray.xring11.in2)
.save v(xarray.xring11.in3) v(xarray.xring11.in4) v(xarray.xring11.in5) v(xarray.xring11.in6) v(xarray.xring11.in7) v(xarray.xring11.in8)
.save v(xarray.xring11.in9) v(xarray.xring11.in10) v(xarray.xring11.in11) v(xarray.xring11.in12) v(xarray.xring12.in0) v(xarray.xring12.in1)
.save v(xarray.xring12.in2) v(xarray.xring12.in3) v(xarray.xring12.in4) v(xarray.xring12.in5) v(xarray.xring12.in6) v(xarray.xring12.in7)
.save v(xarray.xring12.in8) v(xarray.xring12.in9) v(xarray.xring12.in10) v(xarray.xring12.in11) v(xarray.xring12.in12) v(xarray.xring13.in0)
.save v(xarray.xring13.in1) v(xarray.xring13.in2) v(xarray.xring13.in3) v(xarray.xring13.in4) v(xarray.xring13.in5) v(xarray.xring13.in6)
.save v(xarray.xring13.in7) v(xarray.xring13.in8) v(xarray.xring13.in9) v(xarray.xring13.in10) v(xarray.xring13.in11) v(xarray.xring13.in12)
.save v(xarray.xring14.in0) v(xarray.xring14.in1) v(xarray.xring14.in2) v(xarray.xring14.in3) v(xarray.xring14.in4) v(xarray.xring14.in5)
.save v(xarray.xring14.in6) v(xarray.xring14.in7) v(xarray.xring14.in8) v(xarray.xring14.in9) v(xarray.xring14.in10) v(xarray.xring14.in11)
.save v(xarray.xring14.in12) v(xarray.xring15.in0) v(xarray.xring15.in1) v(xarray.xring15.in2) v(xarray.xring15.in3) v(xarray.xring15.in4)
.save v(xarray.xring15.in5) v(xarray.xring15.in6) v(xarray.xring15.in7) v(xarray.xring15.in8) v(xarray.xring15.in9) v(xarray.xring15.in10)
.save v(xarray.xring15.in11) v(xarray.xring15.in12)

.control
set num_threads=1

* Steps of up to 1 ns once the rings have stopped: at tt the deficit moved from
* 0.46801 to 0.46797 V and the run from 128 to 35 CPU seconds.
tran 50p 310n 0 1n

* find the disable edge at the core input
let half = v(vdd)[0] / 2
meas tran disable when v(en)=$&half fall=1
let probe_time = disable + 200e-9

* take the worst stage input 200 ns later, and the highest over those 200 ns
* The probes are written out by name, because names built from loop variables do not
* reach the drawn array's nets.
let worst = -1
let highest = -1
let highest_late = -1
* A stopped ring's input can sit a little below VSS, so only the impossible preset
* marks a probe as missing.
let missing = 0
foreach probe v(xarray.xring0.in0) v(xarray.xring0.in1) v(xarray.xring0.in2) v(xarray.xring0.in3) v(xarray.xring0.in4) v(xarray.xring0.in5) v(xarray.xring0.in6) v(xarray.xring0.in7) v(xarray.xring0.in8) v(xarray.xring0.in9) v(xarray.xring0.in10) v(xarray.xring0.in11) v(xarray.xring0.in12)
+ v(xarray.xring1.in0) v(xarray.xring1.in1) v(xarray.xring1.in2) v(xarray.xring1.in3) v(xarray.xring1.in4) v(xarray.xring1.in5) v(xarray.xring1.in6) v(xarray.xring1.in7) v(xarray.xring1.in8) v(xarray.xring1.in9) v(xarray.xring1.in10) v(xarray.xring1.in11) v(xarray.xring1.in12)
+ v(xarray.xring2.in0) v(xarray.xring2.in1) v(xarray.xring2.in2) v(xarray.xring2.in3) v(xarray.xring2.in4) v(xarray.xring2.in5) v(xarray.xring2.in6) v(xarray.xring2.in7) v(xarray.xring2.in8) v(xarray.xring2.in9) v(xarray.xring2.in10) v(xarray.xring2.in11) v(xarray.xring2.in12)
+ v(xarray.xring3.in0) v(xarray.xring3.in1) v(xarray.xring3.in2) v(xarray.xring3.in3) v(xarray.xring3.in4) v(xarray.xring3.in5) v(xarray.xring3.in6) v(xarray.xring3.in7) v(xarray.xring3.in8) v(xarray.xring3.in9) v(xarray.xring3.in10) v(xarray.xring3.in11) v(xarray.xring3.in12)
+ v(xarray.xring4.in0) v(xarray.xring4.in1) v(xarray.xring4.in2) v(xarray.xring4.in3) v(xarray.xring4.in4) v(xarray.xring4.in5) v(xarray.xring4.in6) v(xarray.xring4.in7) v(xarray.xring4.in8) v(xarray.xring4.in9) v(xarray.xring4.in10) v(xarray.xring4.in11) v(xarray.xring4.in12)
+ v(xarray.xring5.in0) v(xarray.xring5.in1) v(xarray.xring5.in2) v(xarray.xring5.in3) v(xarray.xring5.in4) v(xarray.xring5.in5) v(xarray.xring5.in6) v(xarray.xring5.in7) v(xarray.xring5.in8) v(xarray.xring5.in9) v(xarray.xring5.in10) v(xarray.xring5.in11) v(xarray.xring5.in12)
+ v(xarray.xring6.in0) v(xarray.xring6.in1) v(xarray.xring6.in2) v(xarray.xring6.in3) v(xarray.xring6.in4) v(xarray.xring6.in5) v(xarray.xring6.in6) v(xarray.xring6.in7) v(xarray.xring6.in8) v(xarray.xring6.in9) v(xarray.xring6.in10) v(xarray.xring6.in11) v(xarray.xring6.in12)
+ v(xarray.xring7.in0) v(xarray.xring7.in1) v(xarray.xring7.in2) v(xarray.xring7.in3) v(xarray.xring7.in4) v(xarray.xring7.in5) v(xarray.xring7.in6) v(xarray.xring7.in7) v(xarray.xring7.in8) v(xarray.xring7.in9) v(xarray.xring7.in10) v(xarray.xring7.in11) v(xarray.xring7.in12)
+ v(xarray.xring8.in0) v(xarray.xring8.in1) v(xarray.xring8.in2) v(xarray.xring8.in3) v(xarray.xring8.in4) v(xarray.xring8.in5) v(xarray.xring8.in6) v(xarray.xring8.in7) v(xarray.xring8.in8) v(xarray.xring8.in9) v(xarray.xring8.in10) v(xarray.xring8.in11) v(xarray.xring8.in12)
+ v(xarray.xring9.in0) v(xarray.xring9.in1) v(xarray.xring9.in2) v(xarray.xring9.in3) v(xarray.xring9.in4) v(xarray.xring9.in5) v(xarray.xring9.in6) v(xarray.xring9.in7) v(xarray.xring9.in8) v(xarray.xring9.in9) v(xarray.xring9.in10) v(xarray.xring9.in11) v(xarray.xring9.in12)
+ v(xarray.xring10.in0) v(xarray.xring10.in1) v(xarray.xring10.in2) v(xarray.xring10.in3) v(xarray.xring10.in4) v(xarray.xring10.in5) v(xarray.xring10.in6) v(xarray.xring10.in7) v(xarray.xring10.in8) v(xarray.xring10.in9) v(xarray.xring10.in10) v(xarray.xring10.in11) v(xarray.xring10.in12)
+ v(xarray.xring11.in0) v(xarray.xring11.in1) v(xarray.xring11.in2) v(xarray.xring11.in3) v(xarray.xring11.in4) v(xarray.xring11.in5) v(xarray.xring11.in6) v(xarray.xring11.in7) v(xarray.xring11.in8) v(xarray.xring11.in9) v(xarray.xring11.in10) v(xarray.xring11.in11) v(xarray.xring11.in12)
+ v(xarray.xring12.in0) v(xarray.xring12.in1) v(xarray.xring12.in2) v(xarray.xring12.in3) v(xarray.xring12.in4) v(xarray.xring12.in5) v(xarray.xring12.in6) v(xarray.xring12.in7) v(xarray.xring12.in8) v(xarray.xring12.in9) v(xarray.xring12.in10) v(xarray.xring12.in11) v(xarray.xring12.in12)
+ v(xarray.xring13.in0) v(xarray.xring13.in1) v(xarray.xring13.in2) v(xarray.xring13.in3) v(xarray.xring13.in4) v(xarray.xring13.in5) v(xarray.xring13.in6) v(xarray.xring13.in7) v(xarray.xring13.in8) v(xarray.xring13.in9) v(xarray.xring13.in10) v(xarray.xring13.in11) v(xarray.xring13.in12)
+ v(xarray.xring14.in0) v(xarray.xring14.in1) v(xarray.xring14.in2) v(xarray.xring14.in3) v(xarray.xring14.in4) v(xarray.xring14.in5) v(xarray.xring14.in6) v(xarray.xring14.in7) v(xarray.xring14.in8) v(xarray.xring14.in9) v(xarray.xring14.in10) v(xarray.xring14.in11) v(xarray.xring14.in12)
+ v(xarray.xring15.in0) v(xarray.xring15.in1) v(xarray.xring15.in2) v(xarray.xring15.in3) v(xarray.xring15.in4) v(xarray.xring15.in5) v(xarray.xring15.in6) v(xarray.xring15.in7) v(xarray.xring15.in8) v(xarray.xring15.in9) v(xarray.xring15.in10) v(xarray.xring15.in11) v(xarray.xring15.in12)
  let level = -1000
  let peak = -1000
  meas tran level find $probe at=$&probe_time
  meas tran peak max $probe from=$&disable to=$&probe_time
  if level < -100 | peak < -100
    let missing = missing + 1
  end
  let deficit = v(vdd)[0] - level
  if deficit > worst
    let worst = deficit
  end
  if peak > highest
    let highest = peak
  end
  if level > highest_late
    let highest_late = level
  end
end

* check that the pair ran before the disable
let disable_ns = disable * 1e9
let ran_a = -1
let ran_b = -1
meas tran ran_a when v(clk_a)=$&half rise=3 to=$&disable
meas tran ran_b when v(clk_b)=$&half rise=3 to=$&disable

* print figures, none if a probe failed
if missing > 0
  echo "error: $&missing stage inputs were not measured"
else
  let over_peak_v = highest - v(vdd)[0]
  let over_v = highest_late - v(vdd)[0]
  echo "deficit_v = $&worst"
  echo "over_peak_v = $&over_peak_v"
  echo "over_v = $&over_v"
  echo "disable_ns = $&disable_ns"
end
let ran_a_ns = ran_a * 1e9
let ran_b_ns = ran_b * 1e9
echo "event disable $&disable_ns"
echo "event ran_a $&ran_a_ns"
echo "event ran_b $&ran_b_ns"
rusage all
.endc
.end
