* Active supply current
.include $ROOT/benches/core.inc

* one enable of pair 2, long enough for nine periods of the ring at tt with resistance
venable en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
vpair0 pair0_drive 0 0
vpair1 pair1_drive 0 {vdd}
vpair2 pair2_drive 0 0

.control
set num_threads=1
save v(en) v(vdd) v(clk_a) v(clk_b) i(vsupply) i(vsupply_ctrl)
tran 50p 125n

* average over five periods of ring A once both rings run
let half = v(vdd)[0] / 2
let start = -1
let stop = -1
let check_b = -1
meas tran start when v(clk_a)=$&half rise=4
meas tran stop when v(clk_a)=$&half rise=9
meas tran check_b when v(clk_b)=$&half rise=9
meas tran supply avg i(vsupply) from=$&start to=$&stop
meas tran controller avg i(vsupply_ctrl) from=$&start to=$&stop
let idd_ua = -supply * 1e6
let ctrl_ua = -controller * 1e6
echo "idd_ua = $&idd_ua"
echo "ctrl_ua = $&ctrl_ua"

* report the run checks to the post-processing
let end_ns = time[length(time) - 1] * 1e9
let start_ns = start * 1e9
let stop_ns = stop * 1e9
let ran_b_ns = check_b * 1e9
echo "event end $&end_ns"
echo "event start_a $&start_ns"
echo "event stop_a $&stop_ns"
echo "event ran_b $&ran_b_ns"
rusage all
.endc
.end
