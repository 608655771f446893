* Routing of every pair with one ring slowed
.include $ROOT/benches/core.inc

* device bypass, as in the system bench, whose deck gives the runs behind it
.options bypass=1

* one enable of 70 ns for each pair in turn, the pair changed while EN is low
venable en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 235n {vdd} 235.1n 0 245n 0 245.1n {vdd} 315n {vdd} 315.1n 0 325n 0 325.1n {vdd} 395n {vdd} 395.1n 0 405n 0 405.1n {vdd} 475n {vdd} 475.1n 0 485n 0 485.1n {vdd} 555n {vdd} 555.1n 0 565n 0 565.1n {vdd} 635n {vdd} 635.1n 0)
vpair0 pair0_drive 0 pwl(0 0 80n 0 80.1n {vdd} 160n {vdd} 160.1n 0 240n 0 240.1n {vdd} 320n {vdd} 320.1n 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd})
vpair1 pair1_drive 0 pwl(0 0 160n 0 160.1n {vdd} 320n {vdd} 320.1n 0 480n 0 480.1n {vdd})
vpair2 pair2_drive 0 pwl(0 0 320n 0 320.1n {vdd})

* slow one ring of each pair, side A in even pairs and side B in odd pairs
* 1 pF on one stage output roughly halves the ring frequency at tt, so a ring
* routed to the wrong counter clock is several edges away from its partner
cslow0 xarray.xring0.out6 0 1p
cslow1 xarray.xring3.out6 0 1p
cslow2 xarray.xring4.out6 0 1p
cslow3 xarray.xring7.out6 0 1p
cslow4 xarray.xring8.out6 0 1p
cslow5 xarray.xring11.out6 0 1p
cslow6 xarray.xring12.out6 0 1p
cslow7 xarray.xring15.out6 0 1p

* save the enable, the clocks and the taps
.save v(vdd) v(en) v(clk_a) v(clk_b) v(tap0) v(tap1) v(tap2) v(tap3)
.save v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
.save v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The 200 ps print step leaves the step to the truncation error. The edge
* counts match a 50 ps step, at about a third of the time steps.
tran 200p 640n

* write the waveforms for the edge counts
wrdata swap.dat v(en) v(clk_a) v(clk_b)
+ v(tap0) v(tap1) v(tap2) v(tap3)
+ v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11)
+ v(tap12) v(tap13) v(tap14) v(tap15)

let vsupply = v(vdd)[0]
echo "event vdd $&vsupply"
rusage all
.endc
.end
