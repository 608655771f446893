* Periphery of the analog core

* The array is placed beside this block by the testbenches' core, not inside it, so that
* decks reach the drawn array's inner nets by their schematic names (v(xarray.xring3.in5)).
.subckt aro_periphery EN PAIR0 PAIR1 PAIR2 CLK_A CLK_B
+ chain_en_0 chain_en_1 chain_en_2 chain_en_3 chain_en_4 chain_en_5 chain_en_6 chain_en_7
+ chain_en_b_0 chain_en_b_1 chain_en_b_2 chain_en_b_3 chain_en_b_4 chain_en_b_5 chain_en_b_6 chain_en_b_7
+ close_en_0 close_en_1 close_en_2 close_en_3 close_en_4 close_en_5 close_en_6 close_en_7
+ close_en_b_0 close_en_b_1 close_en_b_2 close_en_b_3 close_en_b_4 close_en_b_5 close_en_b_6 close_en_b_7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ VDD VDD_CTRL VSS

* controller
* VDD_CTRL is the macro supply too; it is a separate pin so that benches can take the
* current of the array, multiplexer and buffers apart from the controller's
xctrl EN PAIR0 PAIR1 PAIR2
+ chain_en_0 chain_en_1 chain_en_2 chain_en_3 chain_en_4 chain_en_5 chain_en_6 chain_en_7
+ chain_en_b_0 chain_en_b_1 chain_en_b_2 chain_en_b_3 chain_en_b_4 chain_en_b_5 chain_en_b_6 chain_en_b_7
+ close_en_0 close_en_1 close_en_2 close_en_3 close_en_4 close_en_5 close_en_6 close_en_7
+ close_en_b_0 close_en_b_1 close_en_b_2 close_en_b_3 close_en_b_4 close_en_b_5 close_en_b_6 close_en_b_7
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7
+ sel_b_0 sel_b_1 sel_b_2 sel_b_3 sel_b_4 sel_b_5 sel_b_6 sel_b_7
+ park VDD_CTRL VSS aro_ctrl

* multiplexer and buffers
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7
+ sel_b_0 sel_b_1 sel_b_2 sel_b_3 sel_b_4 sel_b_5 sel_b_6 sel_b_7
+ park out_a out_b VDD VSS aro_mux
xbuffer_a out_a CLK_A VDD VSS aro_buffer
xbuffer_b out_b CLK_B VDD VSS aro_buffer

* estimated wire loads
* The drawn array carries the enables' and taps' wiring inside it. Every load below is at least
* the wire that the assembled core's extraction adds to its net (make core-wires): the selects,
* PARK, EN and PAIR run past the array's side, pair 7's selects furthest.
cw_chain_en_0 chain_en_0 VSS 5f
cw_chain_en_b_0 chain_en_b_0 VSS 5f
cw_close_en_0 close_en_0 VSS 5f
cw_close_en_b_0 close_en_b_0 VSS 5f
cw_chain_en_1 chain_en_1 VSS 5f
cw_chain_en_b_1 chain_en_b_1 VSS 5f
cw_close_en_1 close_en_1 VSS 5f
cw_close_en_b_1 close_en_b_1 VSS 5f
cw_chain_en_2 chain_en_2 VSS 5f
cw_chain_en_b_2 chain_en_b_2 VSS 5f
cw_close_en_2 close_en_2 VSS 5f
cw_close_en_b_2 close_en_b_2 VSS 5f
cw_chain_en_3 chain_en_3 VSS 5f
cw_chain_en_b_3 chain_en_b_3 VSS 5f
cw_close_en_3 close_en_3 VSS 5f
cw_close_en_b_3 close_en_b_3 VSS 5f
cw_chain_en_4 chain_en_4 VSS 5f
cw_chain_en_b_4 chain_en_b_4 VSS 5f
cw_close_en_4 close_en_4 VSS 5f
cw_close_en_b_4 close_en_b_4 VSS 5f
cw_chain_en_5 chain_en_5 VSS 5f
cw_chain_en_b_5 chain_en_b_5 VSS 5f
cw_close_en_5 close_en_5 VSS 5f
cw_close_en_b_5 close_en_b_5 VSS 5f
cw_chain_en_6 chain_en_6 VSS 5f
cw_chain_en_b_6 chain_en_b_6 VSS 5f
cw_close_en_6 close_en_6 VSS 5f
cw_close_en_b_6 close_en_b_6 VSS 5f
cw_chain_en_7 chain_en_7 VSS 5f
cw_chain_en_b_7 chain_en_b_7 VSS 5f
cw_close_en_7 close_en_7 VSS 5f
cw_close_en_b_7 close_en_b_7 VSS 5f
cw_sel_0 sel_0 VSS 33f
cw_sel_b_0 sel_b_0 VSS 32f
cw_sel_1 sel_1 VSS 42f
cw_sel_b_1 sel_b_1 VSS 40f
cw_sel_2 sel_2 VSS 51f
cw_sel_b_2 sel_b_2 VSS 48f
cw_sel_3 sel_3 VSS 59f
cw_sel_b_3 sel_b_3 VSS 57f
cw_sel_4 sel_4 VSS 68f
cw_sel_b_4 sel_b_4 VSS 66f
cw_sel_5 sel_5 VSS 77f
cw_sel_b_5 sel_b_5 VSS 75f
cw_sel_6 sel_6 VSS 86f
cw_sel_b_6 sel_b_6 VSS 84f
cw_sel_7 sel_7 VSS 73f
cw_sel_b_7 sel_b_7 VSS 93f
cw_tap0 tap0 VSS 14f
cw_tap1 tap1 VSS 14f
cw_tap2 tap2 VSS 14f
cw_tap3 tap3 VSS 14f
cw_tap4 tap4 VSS 14f
cw_tap5 tap5 VSS 14f
cw_tap6 tap6 VSS 14f
cw_tap7 tap7 VSS 14f
cw_tap8 tap8 VSS 14f
cw_tap9 tap9 VSS 14f
cw_tap10 tap10 VSS 14f
cw_tap11 tap11 VSS 14f
cw_tap12 tap12 VSS 14f
cw_tap13 tap13 VSS 14f
cw_tap14 tap14 VSS 14f
cw_tap15 tap15 VSS 14f
cw_park park VSS 58f
cw_en EN VSS 24f
cw_pair0 PAIR0 VSS 32f
cw_pair1 PAIR1 VSS 32f
cw_pair2 PAIR2 VSS 32f
cw_out_a out_a VSS 10f
cw_out_b out_b VSS 10f

.ends aro_periphery
