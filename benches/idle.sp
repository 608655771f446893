* Idle supply current
.include $ROOT/benches/core.inc

* one enable of pair 4, as long as the powerdown bench's, then 10 us idle
* The slowest ring, ss_cold with the array's wire resistance, made its third rising edge
* 67.6 ns after EN, so the 90 ns enable leaves it 22.6 ns before the disable.
venable en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 95n {vdd} 95.1n 0)
vpair0 pair0_drive 0 0
vpair1 pair1_drive 0 0
vpair2 pair2_drive 0 {vdd}

.control
set num_threads=1
save v(en) v(vdd) v(clk_a) v(clk_b) i(vsupply) i(vsupply_ctrl)
* Steps of up to 20 ns in the idle state: at ff_hot the supply current stayed
* at 1.8526 uA and the run fell from 241 to 39 CPU seconds.
tran 1n 10.25u 0 20n

* check that the pair ran before the disable, then average 100 ns from 10 us after it
let half = v(vdd)[0] / 2
meas tran disable when v(en)=$&half fall=1
let ran_a = -1
let ran_b = -1
meas tran ran_a when v(clk_a)=$&half rise=3 to=$&disable
meas tran ran_b when v(clk_b)=$&half rise=3 to=$&disable
let from_time = disable + 10u
let to_time = disable + 10.1u
meas tran supply avg i(vsupply) from=$&from_time to=$&to_time
meas tran controller avg i(vsupply_ctrl) from=$&from_time to=$&to_time
let idd_ua = -supply * 1e6
let ctrl_ua = -controller * 1e6
echo "idd_ua = $&idd_ua"
echo "ctrl_ua = $&ctrl_ua"

* report the run checks to the post-processing
let disable_ns = disable * 1e9
let ran_a_ns = ran_a * 1e9
let ran_b_ns = ran_b * 1e9
echo "event disable $&disable_ns"
echo "event ran_a $&ran_a_ns"
echo "event ran_b $&ran_b_ns"
rusage all
.endc
.end
