* Power-down of the extracted ring array
.include $ROOT/spice/aro_mux.spice

* supply
vsupply vdd 0 {vdd}

* pair 3 wakes in two phases and sleeps at once, from sources with 200 ps edges
vchain chain_n 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 95n 0 95.2n {vdd})
vclose close_n 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 95n 0 95.2n {vdd})
vidle idle_n 0 {vdd}

* kit inverters drive every enable, each with its wire beyond the array
.param wire_enable = 5f
xchain0 idle_n 0 0 vdd vdd chain_en0 sky130_fd_sc_hd__inv_4
xchain1 idle_n 0 0 vdd vdd chain_en1 sky130_fd_sc_hd__inv_4
xchain2 idle_n 0 0 vdd vdd chain_en2 sky130_fd_sc_hd__inv_4
xchain3 chain_n 0 0 vdd vdd chain_en3 sky130_fd_sc_hd__inv_4
xchain4 idle_n 0 0 vdd vdd chain_en4 sky130_fd_sc_hd__inv_4
xchain5 idle_n 0 0 vdd vdd chain_en5 sky130_fd_sc_hd__inv_4
xchain6 idle_n 0 0 vdd vdd chain_en6 sky130_fd_sc_hd__inv_4
xchain7 idle_n 0 0 vdd vdd chain_en7 sky130_fd_sc_hd__inv_4
xclose0 idle_n 0 0 vdd vdd close_en0 sky130_fd_sc_hd__inv_4
xclose1 idle_n 0 0 vdd vdd close_en1 sky130_fd_sc_hd__inv_4
xclose2 idle_n 0 0 vdd vdd close_en2 sky130_fd_sc_hd__inv_4
xclose3 close_n 0 0 vdd vdd close_en3 sky130_fd_sc_hd__inv_4
xclose4 idle_n 0 0 vdd vdd close_en4 sky130_fd_sc_hd__inv_4
xclose5 idle_n 0 0 vdd vdd close_en5 sky130_fd_sc_hd__inv_4
xclose6 idle_n 0 0 vdd vdd close_en6 sky130_fd_sc_hd__inv_4
xclose7 idle_n 0 0 vdd vdd close_en7 sky130_fd_sc_hd__inv_4
xchain_b0 chain_en0 0 0 vdd vdd chain_en_b0 sky130_fd_sc_hd__inv_4
xchain_b1 chain_en1 0 0 vdd vdd chain_en_b1 sky130_fd_sc_hd__inv_4
xchain_b2 chain_en2 0 0 vdd vdd chain_en_b2 sky130_fd_sc_hd__inv_4
xchain_b3 chain_en3 0 0 vdd vdd chain_en_b3 sky130_fd_sc_hd__inv_4
xchain_b4 chain_en4 0 0 vdd vdd chain_en_b4 sky130_fd_sc_hd__inv_4
xchain_b5 chain_en5 0 0 vdd vdd chain_en_b5 sky130_fd_sc_hd__inv_4
xchain_b6 chain_en6 0 0 vdd vdd chain_en_b6 sky130_fd_sc_hd__inv_4
xchain_b7 chain_en7 0 0 vdd vdd chain_en_b7 sky130_fd_sc_hd__inv_4
xclose_b0 close_en0 0 0 vdd vdd close_en_b0 sky130_fd_sc_hd__inv_4
xclose_b1 close_en1 0 0 vdd vdd close_en_b1 sky130_fd_sc_hd__inv_4
xclose_b2 close_en2 0 0 vdd vdd close_en_b2 sky130_fd_sc_hd__inv_4
xclose_b3 close_en3 0 0 vdd vdd close_en_b3 sky130_fd_sc_hd__inv_4
xclose_b4 close_en4 0 0 vdd vdd close_en_b4 sky130_fd_sc_hd__inv_4
xclose_b5 close_en5 0 0 vdd vdd close_en_b5 sky130_fd_sc_hd__inv_4
xclose_b6 close_en6 0 0 vdd vdd close_en_b6 sky130_fd_sc_hd__inv_4
xclose_b7 close_en7 0 0 vdd vdd close_en_b7 sky130_fd_sc_hd__inv_4
cchain0 chain_en0 0 {wire_enable}
cchain1 chain_en1 0 {wire_enable}
cchain2 chain_en2 0 {wire_enable}
cchain3 chain_en3 0 {wire_enable}
cchain4 chain_en4 0 {wire_enable}
cchain5 chain_en5 0 {wire_enable}
cchain6 chain_en6 0 {wire_enable}
cchain7 chain_en7 0 {wire_enable}
cchain_b0 chain_en_b0 0 {wire_enable}
cchain_b1 chain_en_b1 0 {wire_enable}
cchain_b2 chain_en_b2 0 {wire_enable}
cchain_b3 chain_en_b3 0 {wire_enable}
cchain_b4 chain_en_b4 0 {wire_enable}
cchain_b5 chain_en_b5 0 {wire_enable}
cchain_b6 chain_en_b6 0 {wire_enable}
cchain_b7 chain_en_b7 0 {wire_enable}
cclose0 close_en0 0 {wire_enable}
cclose1 close_en1 0 {wire_enable}
cclose2 close_en2 0 {wire_enable}
cclose3 close_en3 0 {wire_enable}
cclose4 close_en4 0 {wire_enable}
cclose5 close_en5 0 {wire_enable}
cclose6 close_en6 0 {wire_enable}
cclose7 close_en7 0 {wire_enable}
cclose_b0 close_en_b0 0 {wire_enable}
cclose_b1 close_en_b1 0 {wire_enable}
cclose_b2 close_en_b2 0 {wire_enable}
cclose_b3 close_en_b3 0 {wire_enable}
cclose_b4 close_en_b4 0 {wire_enable}
cclose_b5 close_en_b5 0 {wire_enable}
cclose_b6 close_en_b6 0 {wire_enable}
cclose_b7 close_en_b7 0 {wire_enable}

* array under test
xarray chain_en0 chain_en1 chain_en2 chain_en3 chain_en4 chain_en5 chain_en6 chain_en7
+ chain_en_b0 chain_en_b1 chain_en_b2 chain_en_b3 chain_en_b4 chain_en_b5 chain_en_b6 chain_en_b7
+ close_en0 close_en1 close_en2 close_en3 close_en4 close_en5 close_en6 close_en7
+ close_en_b0 close_en_b1 close_en_b2 close_en_b3 close_en_b4 close_en_b5 close_en_b6 close_en_b7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd 0 aro_array

* taps run to the multiplexer with pair 3 selected, and its outputs carry their wires
.param wire_tap = 15f
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ park out_a out_b vdd 0 aro_mux
xsel0 vdd 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel1 vdd 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
xsel2 vdd 0 0 vdd vdd sel2 sky130_fd_sc_hd__inv_1
xsel3 0 0 0 vdd vdd sel3 sky130_fd_sc_hd__inv_1
xsel4 vdd 0 0 vdd vdd sel4 sky130_fd_sc_hd__inv_1
xsel5 vdd 0 0 vdd vdd sel5 sky130_fd_sc_hd__inv_1
xsel6 vdd 0 0 vdd vdd sel6 sky130_fd_sc_hd__inv_1
xsel7 vdd 0 0 vdd vdd sel7 sky130_fd_sc_hd__inv_1
xsel_b0 sel0 0 0 vdd vdd sel_b0 sky130_fd_sc_hd__inv_1
xsel_b1 sel1 0 0 vdd vdd sel_b1 sky130_fd_sc_hd__inv_1
xsel_b2 sel2 0 0 vdd vdd sel_b2 sky130_fd_sc_hd__inv_1
xsel_b3 sel3 0 0 vdd vdd sel_b3 sky130_fd_sc_hd__inv_1
xsel_b4 sel4 0 0 vdd vdd sel_b4 sky130_fd_sc_hd__inv_1
xsel_b5 sel5 0 0 vdd vdd sel_b5 sky130_fd_sc_hd__inv_1
xsel_b6 sel6 0 0 vdd vdd sel_b6 sky130_fd_sc_hd__inv_1
xsel_b7 sel7 0 0 vdd vdd sel_b7 sky130_fd_sc_hd__inv_1
xpark close_en3 0 0 vdd vdd park sky130_fd_sc_hd__inv_1
ctap0 tap0 0 {wire_tap}
ctap1 tap1 0 {wire_tap}
ctap2 tap2 0 {wire_tap}
ctap3 tap3 0 {wire_tap}
ctap4 tap4 0 {wire_tap}
ctap5 tap5 0 {wire_tap}
ctap6 tap6 0 {wire_tap}
ctap7 tap7 0 {wire_tap}
ctap8 tap8 0 {wire_tap}
ctap9 tap9 0 {wire_tap}
ctap10 tap10 0 {wire_tap}
ctap11 tap11 0 {wire_tap}
ctap12 tap12 0 {wire_tap}
ctap13 tap13 0 {wire_tap}
ctap14 tap14 0 {wire_tap}
ctap15 tap15 0 {wire_tap}
cout_a out_a 0 10f
cout_b out_b 0 10f

.control
set num_threads=1
save v(vdd) v(chain_en3) v(tap6) v(tap7)
+ v(xarray.xring0.in0) v(xarray.xring0.in1) v(xarray.xring0.in2) v(xarray.xring0.in3) v(xarray.xring0.in4) v(xarray.xring0.in5) v(xarray.xring0.in6) v(xarray.xring0.in7) v(xarray.xring0.in8) v(xarray.xring0.in9) v(xarray.xring0.in10) v(xarray.xring0.in11) v(xarray.xring0.in12)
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
* Steps of up to 1 ns once the rings have stopped: at tt the deficit moved from
* 0.46788 to 0.46782 V and the analysis from 149 to 31 seconds.
tran 50p 310n 0 1n

let half = v(vdd)[0] / 2

* take every stage input 200 ns after CHAIN_EN3 falls, and the highest over those 200 ns
* The probes are listed by name, because signoff maps literal probe names onto
* the extracted netlist and not names built from loop variables.
meas tran disable when v(chain_en3)=$&half fall=1
let probe_time = disable + 200e-9

* check that both rings of pair 3 ran, since their taps move only while closed
let ran_a = -1
let ran_b = -1
meas tran ran_a when v(tap6)=$&half rise=3 to=$&disable
meas tran ran_b when v(tap7)=$&half rise=3 to=$&disable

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

* print figures, none if a probe failed
if missing > 0
  echo "error: $&missing stage inputs were not measured"
else
  let over_peak_v = highest - v(vdd)[0]
  let over_v = highest_late - v(vdd)[0]
  let disable_ns = disable * 1e9
  echo "deficit_v = $&worst"
  echo "over_peak_v = $&over_peak_v"
  echo "over_v = $&over_v"
  echo "disable_ns = $&disable_ns"
end
let disable_ns = disable * 1e9
let ran_a_ns = ran_a * 1e9
let ran_b_ns = ran_b * 1e9
echo "event disable $&disable_ns"
echo "event ran_a $&ran_a_ns"
echo "event ran_b $&ran_b_ns"
rusage all
.endc
.end
