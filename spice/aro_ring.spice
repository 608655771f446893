* Aging-resistant ring oscillator

.subckt aro_ring CHAIN_EN CHAIN_EN_B CLOSE_EN CLOSE_EN_B TAP VDD VSS

* footer, shared by all 13 inverter sources
* 7 um holds its bounce under 50 mV at tt; its threshold draw is no source of pair mismatch
xfoot vfoot CHAIN_EN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58

* stage 0, input held by its own pull-up until the close phase
* The nfet is 1.26 um here and 0.42 um elsewhere. The held input is only VDD less an lvt
* threshold, and a minimum nfet against the wide pfet left stage 0 slowest to settle at ss_cold.
* pfet 3.78 um: a narrower pfet's threshold draw drifts the pair difference at cold and low supply
xp0 out0 in0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn0 out0 in0 vfoot VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* transmission gate 1.26/2.52 um: a minimum pass nfet drifted the pair difference at 1.98 V and 125 C
xtn0 out0 CHAIN_EN in1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp0 out0 CHAIN_EN_B in1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
* lvt pull-up 2.52 um here and 0.42 um, the narrowest lvt bin, elsewhere
* After a short EN low, in0 and the return wire must be pulled up again before the chain can
* settle. Over eight stop phases before a 10 ns EN low at ss_cold, mismatch sample 3 settled
* in up to 12.4 ns with 1.26 um and 10.8 ns with 2.52 um; a 2.1 um stage 0 nfet gave 9.7 ns but
* raised the footer bounce at tt to 61 mV, over the 50 mV budget (design notes, failure 19).
xu0 VDD CLOSE_EN_B in0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
* 4 x 4 um MIM sets about 128 MHz at tt and keeps ff_cold under 250 MHz
xc0 out0 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 1
* minimum stage nfets: their threshold draw sets the pair mismatch
xp1 out1 in1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn1 out1 in1 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn1 out1 CHAIN_EN in2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp1 out1 CHAIN_EN_B in2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu1 VDD CHAIN_EN_B in1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc1 out1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 2
xp2 out2 in2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn2 out2 in2 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn2 out2 CHAIN_EN in3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp2 out2 CHAIN_EN_B in3 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu2 VDD CHAIN_EN_B in2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc2 out2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 3
xp3 out3 in3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn3 out3 in3 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn3 out3 CHAIN_EN in4 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp3 out3 CHAIN_EN_B in4 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu3 VDD CHAIN_EN_B in3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc3 out3 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 4
xp4 out4 in4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn4 out4 in4 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn4 out4 CHAIN_EN in5 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp4 out4 CHAIN_EN_B in5 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu4 VDD CHAIN_EN_B in4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc4 out4 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 5
xp5 out5 in5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn5 out5 in5 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn5 out5 CHAIN_EN in6 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp5 out5 CHAIN_EN_B in6 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu5 VDD CHAIN_EN_B in5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc5 out5 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 6
xp6 out6 in6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn6 out6 in6 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn6 out6 CHAIN_EN in7 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp6 out6 CHAIN_EN_B in7 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu6 VDD CHAIN_EN_B in6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc6 out6 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 7
xp7 out7 in7 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn7 out7 in7 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn7 out7 CHAIN_EN in8 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp7 out7 CHAIN_EN_B in8 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu7 VDD CHAIN_EN_B in7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc7 out7 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 8
xp8 out8 in8 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn8 out8 in8 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn8 out8 CHAIN_EN in9 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp8 out8 CHAIN_EN_B in9 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu8 VDD CHAIN_EN_B in8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc8 out8 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 9
xp9 out9 in9 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn9 out9 in9 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn9 out9 CHAIN_EN in10 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp9 out9 CHAIN_EN_B in10 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu9 VDD CHAIN_EN_B in9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc9 out9 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 10
xp10 out10 in10 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn10 out10 in10 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn10 out10 CHAIN_EN in11 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp10 out10 CHAIN_EN_B in11 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu10 VDD CHAIN_EN_B in10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc10 out10 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 11
xp11 out11 in11 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn11 out11 in11 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn11 out11 CHAIN_EN in12 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp11 out11 CHAIN_EN_B in12 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu11 VDD CHAIN_EN_B in11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc11 out11 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stage 12, closes the ring
xp12 out12 in12 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xn12 out12 in12 vfoot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn12 out12 CLOSE_EN in0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtp12 out12 CLOSE_EN_B in0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xu12 VDD CHAIN_EN_B in12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc12 out12 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* tap gate, NOR of stage 0 output and CLOSE_EN_B
* it isolates the ring from the multiplexer and holds TAP low until the close phase
* both PMOS gates sit high while idle, so the tap gate is out of NBTI stress too
xtgp1 tmid CLOSE_EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtgp2 TAP out0 tmid VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xtgn1 TAP out0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtgn2 TAP CLOSE_EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends aro_ring
