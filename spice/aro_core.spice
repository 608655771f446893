* Analog core of the ARO-PUF macro

.include aro_array.spice
.include aro_mux.spice
.include aro_buffer.spice
.include aro_ctrl.spice

.subckt aro_core EN PAIR0 PAIR1 PAIR2 CLK_A CLK_B VDD VSS

* controller at the array's head
xctrl EN PAIR0 PAIR1 PAIR2
+ CHAIN_EN0 CHAIN_EN1 CHAIN_EN2 CHAIN_EN3 CHAIN_EN4 CHAIN_EN5 CHAIN_EN6 CHAIN_EN7
+ CHAIN_EN_B0 CHAIN_EN_B1 CHAIN_EN_B2 CHAIN_EN_B3 CHAIN_EN_B4 CHAIN_EN_B5 CHAIN_EN_B6 CHAIN_EN_B7
+ CLOSE_EN0 CLOSE_EN1 CLOSE_EN2 CLOSE_EN3 CLOSE_EN4 CLOSE_EN5 CLOSE_EN6 CLOSE_EN7
+ CLOSE_EN_B0 CLOSE_EN_B1 CLOSE_EN_B2 CLOSE_EN_B3 CLOSE_EN_B4 CLOSE_EN_B5 CLOSE_EN_B6 CLOSE_EN_B7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7
+ PARK VDD VSS aro_ctrl

* ring array
xarray
+ CHAIN_EN0 CHAIN_EN1 CHAIN_EN2 CHAIN_EN3 CHAIN_EN4 CHAIN_EN5 CHAIN_EN6 CHAIN_EN7
+ CHAIN_EN_B0 CHAIN_EN_B1 CHAIN_EN_B2 CHAIN_EN_B3 CHAIN_EN_B4 CHAIN_EN_B5 CHAIN_EN_B6 CHAIN_EN_B7
+ CLOSE_EN0 CLOSE_EN1 CLOSE_EN2 CLOSE_EN3 CLOSE_EN4 CLOSE_EN5 CLOSE_EN6 CLOSE_EN7
+ CLOSE_EN_B0 CLOSE_EN_B1 CLOSE_EN_B2 CLOSE_EN_B3 CLOSE_EN_B4 CLOSE_EN_B5 CLOSE_EN_B6 CLOSE_EN_B7
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ VDD VSS aro_array

* multiplexer at the array's foot
xmux TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7
+ PARK OUT_A OUT_B VDD VSS aro_mux

* clock buffers
xbuffer_a OUT_A CLK_A VDD VSS aro_buffer
xbuffer_b OUT_B CLK_B VDD VSS aro_buffer

.ends aro_core
