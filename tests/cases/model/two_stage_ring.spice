* a cut-down extracted array, one ring of two stages and a stray device of ring 2
.subckt aro_array CHAIN_EN0 CHAIN_EN_B0 CLOSE_EN0 CLOSE_EN_B0 TAP0 TAP1 VDD VSS
X0 xring0_out0 xring0_in0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.6 ps=4 w=3.78 l=0.15
X1 xring0_out0 xring0_in0 xring0_vfoot VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=1.26 l=0.15
X2 xring0_out1 xring0_in1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.6 ps=4 w=3.78 l=0.15
X3 xring0_out1 xring0_in1 xring0_vfoot VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 xring0_in1 CHAIN_EN0 xring0_out0 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=1.26 l=0.15
X5 xring0_in1 CHAIN_EN_B0 xring0_out0 VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=2.52 l=0.15
X6 xring0_in0 CLOSE_EN0 xring0_out1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=1.26 l=0.15
X7 xring0_in0 CLOSE_EN_B0 xring0_out1 VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=2.52 l=0.15
X8 VDD CLOSE_EN_B0 xring0_in0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.3 ps=3 w=1.26 l=0.15
X10 xring0_vfoot CHAIN_EN0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=3.5 l=0.15
X11 TAP0 xring0_out0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X12 xring0_out0 VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X13 xring2_out0 xring2_in0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.6 ps=4 w=3.78 l=0.15
X14 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.6 ps=4 w=3.78 l=0.15
C9 xring0_out0 xring2_out0 1e-16
C10 xring0_out1 VDD 2e-16
.ends aro_array
