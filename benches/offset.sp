* Systematic offset of every pair
.include $ROOT/benches/core.inc

* one enable of 95 ns for each pair in turn, the pair changed while EN is low
venable en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 100n {vdd} 100.1n 0 115n 0 115.1n {vdd} 210n {vdd} 210.1n 0 225n 0 225.1n {vdd} 320n {vdd} 320.1n 0 335n 0 335.1n {vdd} 430n {vdd} 430.1n 0 445n 0 445.1n {vdd} 540n {vdd} 540.1n 0 555n 0 555.1n {vdd} 650n {vdd} 650.1n 0 665n 0 665.1n {vdd} 760n {vdd} 760.1n 0 775n 0 775.1n {vdd} 870n {vdd} 870.1n 0)
vpair0 pair0_drive 0 pwl(0 0 110n 0 110.1n {vdd} 220n {vdd} 220.1n 0 330n 0 330.1n {vdd} 440n {vdd} 440.1n 0 550n 0 550.1n {vdd} 660n {vdd} 660.1n 0 770n 0 770.1n {vdd})
vpair1 pair1_drive 0 pwl(0 0 110n 0 110.1n 0 220n 0 220.1n {vdd} 330n {vdd} 330.1n {vdd} 440n {vdd} 440.1n 0 550n 0 550.1n 0 660n 0 660.1n {vdd} 770n {vdd} 770.1n {vdd})
vpair2 pair2_drive 0 pwl(0 0 110n 0 110.1n 0 220n 0 220.1n 0 330n 0 330.1n 0 440n 0 440.1n {vdd} 550n {vdd} 550.1n {vdd} 660n {vdd} 660.1n {vdd} 770n {vdd} 770.1n {vdd})

* 2 fF more on multiplexer output A
cextra_a xcore.out_a 0 2f

.control
set num_threads=1
save v(en) v(vdd) v(clk_a) v(clk_b)
tran 50p 885n

* time five periods of each ring, from the third edge after each enable
* Every edge is looked for inside its own pair's enable and preset to -1, so
* that a dead pair can neither borrow the next pair's edges nor keep the last ones.
let half = v(vdd)[0] / 2
let pair = 0
while pair < 8
  let opens = pair * 110e-9 + 5e-9
  let closes = opens + 95e-9
  let start_a = -1
  let stop_a = -1
  let start_b = -1
  let stop_b = -1
  meas tran start_a when v(clk_a)=$&half rise=3 from=$&opens to=$&closes
  meas tran stop_a when v(clk_a)=$&half rise=8 from=$&opens to=$&closes
  meas tran start_b when v(clk_b)=$&half rise=3 from=$&opens to=$&closes
  meas tran stop_b when v(clk_b)=$&half rise=8 from=$&opens to=$&closes
  let opens_ns = opens * 1e9
  let closes_ns = closes * 1e9
  let start_a_ns = start_a * 1e9
  let stop_a_ns = stop_a * 1e9
  let start_b_ns = start_b * 1e9
  let stop_b_ns = stop_b * 1e9
  echo "event opens_$&pair $&opens_ns"
  echo "event closes_$&pair $&closes_ns"
  echo "event start_a_$&pair $&start_a_ns"
  echo "event stop_a_$&pair $&stop_a_ns"
  echo "event start_b_$&pair $&start_b_ns"
  echo "event stop_b_$&pair $&stop_b_ns"
  * echo prints six digits, 1 ps on an edge after 100 ns, so the five-period spans
  * go out in ps as well, where six digits resolve 0.1 ps (0.0002 % of the span)
  let span_a_ps = (stop_a - start_a) * 1e12
  let span_b_ps = (stop_b - start_b) * 1e12
  echo "event span_a_$&pair $&span_a_ps"
  echo "event span_b_$&pair $&span_b_ps"
  let pair = pair + 1
end
rusage all
.endc
.end
