* Core with its input drivers and counter clock loads
.include $ROOT/spice/aro_periphery.spice

* supplies
vsupply vdd 0 {vdd}
vsupply_ctrl vdd_ctrl 0 {vdd}

* kit buffers drive the controller inputs
xdrive_en en_drive 0 0 vdd_ctrl vdd_ctrl en sky130_fd_sc_hd__buf_2
xdrive_p0 pair0_drive 0 0 vdd_ctrl vdd_ctrl pair0 sky130_fd_sc_hd__buf_2
xdrive_p1 pair1_drive 0 0 vdd_ctrl vdd_ctrl pair1 sky130_fd_sc_hd__buf_2
xdrive_p2 pair2_drive 0 0 vdd_ctrl vdd_ctrl pair2 sky130_fd_sc_hd__buf_2

* core, the array at this level so that probes reach its drawn nets
xarray
+ chain_en_0 chain_en_1 chain_en_2 chain_en_3 chain_en_4 chain_en_5 chain_en_6 chain_en_7
+ chain_en_b_0 chain_en_b_1 chain_en_b_2 chain_en_b_3 chain_en_b_4 chain_en_b_5 chain_en_b_6 chain_en_b_7
+ close_en_0 close_en_1 close_en_2 close_en_3 close_en_4 close_en_5 close_en_6 close_en_7
+ close_en_b_0 close_en_b_1 close_en_b_2 close_en_b_3 close_en_b_4 close_en_b_5 close_en_b_6 close_en_b_7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd 0 aro_array
xcore en pair0 pair1 pair2 clk_a clk_b
+ chain_en_0 chain_en_1 chain_en_2 chain_en_3 chain_en_4 chain_en_5 chain_en_6 chain_en_7
+ chain_en_b_0 chain_en_b_1 chain_en_b_2 chain_en_b_3 chain_en_b_4 chain_en_b_5 chain_en_b_6 chain_en_b_7
+ close_en_0 close_en_1 close_en_2 close_en_3 close_en_4 close_en_5 close_en_6 close_en_7
+ close_en_b_0 close_en_b_1 close_en_b_2 close_en_b_3 close_en_b_4 close_en_b_5 close_en_b_6 close_en_b_7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd vdd_ctrl 0 aro_periphery

* counter clock pins and their wires
xcounter_a clk_a vdd vdd 0 0 vdd vdd count_a sky130_fd_sc_hd__dfrtp_1
xcounter_b clk_b vdd vdd 0 0 vdd vdd count_b sky130_fd_sc_hd__dfrtp_1
cwire_a clk_a 0 50f
cwire_b clk_b 0 50f
