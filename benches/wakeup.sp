* Wake-up of a ring pair
.include $ROOT/benches/core.inc

* two enables with a 10 ns gap, pair 6 selected
* The first enable lasts 130 ns, so that four periods of the slowest ring (62 MHz at
* ss_cold with wire resistance) fit after its first edge with 20% to spare.
venable en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd})
vpair0 pair0_drive 0 0
vpair1 pair1_drive 0 {vdd}
vpair2 pair2_drive 0 {vdd}

* save the clocks, the pair's enables, the footer of ring 12 and the stage outputs of rings 12 and 13
.save v(chain_en_6) v(close_en_6) v(xarray.xring12.vfoot)
.save v(en) v(vdd) v(clk_a) v(clk_b) v(xarray.xring12.out0) v(xarray.xring12.out1)
.save v(xarray.xring12.out2) v(xarray.xring12.out3) v(xarray.xring12.out4) v(xarray.xring12.out5) v(xarray.xring12.out6) v(xarray.xring12.out7)
.save v(xarray.xring12.out8) v(xarray.xring12.out9) v(xarray.xring12.out10) v(xarray.xring12.out11) v(xarray.xring12.out12) v(xarray.xring13.out0)
.save v(xarray.xring13.out1) v(xarray.xring13.out2) v(xarray.xring13.out3) v(xarray.xring13.out4) v(xarray.xring13.out5) v(xarray.xring13.out6)
.save v(xarray.xring13.out7) v(xarray.xring13.out8) v(xarray.xring13.out9) v(xarray.xring13.out10) v(xarray.xring13.out11) v(xarray.xring13.out12)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 50p 215n

* time the enables at the core input
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.9
meas tran wake1_ns when v(en)=$&half rise=1
meas tran sleep_ns when v(en)=$&half fall=1
meas tran wake2_ns when v(en)=$&half rise=2

* first full-swing counter edges after each enable
meas tran first1_a_ns when v(clk_a)=$&high rise=1 from=$&wake1_ns
meas tran first1_b_ns when v(clk_b)=$&high rise=1 from=$&wake1_ns
meas tran first2_a_ns when v(clk_a)=$&high rise=1 from=$&wake2_ns
meas tran first2_b_ns when v(clk_b)=$&high rise=1 from=$&wake2_ns

* write the waveforms for the edge count, the chain settling and the footer
wrdata wakeup.dat v(clk_a) v(clk_b)
+ v(chain_en_6) v(close_en_6) v(xarray.xring12.vfoot)
+ v(xarray.xring12.out0) v(xarray.xring12.out1) v(xarray.xring12.out2)
+ v(xarray.xring12.out3) v(xarray.xring12.out4) v(xarray.xring12.out5)
+ v(xarray.xring12.out6) v(xarray.xring12.out7) v(xarray.xring12.out8)
+ v(xarray.xring12.out9) v(xarray.xring12.out10) v(xarray.xring12.out11)
+ v(xarray.xring12.out12)
+ v(xarray.xring13.out0) v(xarray.xring13.out1) v(xarray.xring13.out2)
+ v(xarray.xring13.out3) v(xarray.xring13.out4) v(xarray.xring13.out5)
+ v(xarray.xring13.out6) v(xarray.xring13.out7) v(xarray.xring13.out8)
+ v(xarray.xring13.out9) v(xarray.xring13.out10) v(xarray.xring13.out11)
+ v(xarray.xring13.out12)

* print the event times in ns for the post script
let vsupply = v(vdd)[0]
let wake1_ns = wake1_ns * 1e9
let sleep_ns = sleep_ns * 1e9
let wake2_ns = wake2_ns * 1e9
let first1_a_ns = first1_a_ns * 1e9
let first1_b_ns = first1_b_ns * 1e9
let first2_a_ns = first2_a_ns * 1e9
let first2_b_ns = first2_b_ns * 1e9
echo "event vdd $&vsupply"
echo "event wake1 $&wake1_ns"
echo "event sleep $&sleep_ns"
echo "event wake2 $&wake2_ns"
echo "event first1_a $&first1_a_ns"
echo "event first1_b $&first1_b_ns"
echo "event first2_a $&first2_a_ns"
echo "event first2_b $&first2_b_ns"
rusage all
.endc
.end
