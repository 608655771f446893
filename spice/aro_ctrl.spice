* Ring pair wake-up controller

.subckt aro_ctrl EN PAIR0 PAIR1 PAIR2
+ CHAIN_EN0 CHAIN_EN1 CHAIN_EN2 CHAIN_EN3 CHAIN_EN4 CHAIN_EN5 CHAIN_EN6 CHAIN_EN7
+ CHAIN_EN_B0 CHAIN_EN_B1 CHAIN_EN_B2 CHAIN_EN_B3 CHAIN_EN_B4 CHAIN_EN_B5 CHAIN_EN_B6 CHAIN_EN_B7
+ CLOSE_EN0 CLOSE_EN1 CLOSE_EN2 CLOSE_EN3 CLOSE_EN4 CLOSE_EN5 CLOSE_EN6 CLOSE_EN7
+ CLOSE_EN_B0 CLOSE_EN_B1 CLOSE_EN_B2 CLOSE_EN_B3 CLOSE_EN_B4 CLOSE_EN_B5 CLOSE_EN_B6 CLOSE_EN_B7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7
+ PARK VDD VSS

* EN input, 0.42/0.84 keeps the pin load near 2 fF
xpenb en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnenb en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* internal EN, 2/4 for the 8 decoder gates, the wake delay and a 150 um bus (about 80 fF)
xpeni en_i en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xneni en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pair literals
* The complement inverter is small to keep the pin load light. The true
* inverter, 1/2, drives 4 decoder inputs.
xplb0 pair_b0 PAIR0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnlb0 pair_b0 PAIR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xplt0 pair_t0 pair_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnlt0 pair_t0 pair_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplb1 pair_b1 PAIR1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnlb1 pair_b1 PAIR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xplt1 pair_t1 pair_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnlt1 pair_t1 pair_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplb2 pair_b2 PAIR2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnlb2 pair_b2 PAIR2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xplt2 pair_t2 pair_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnlt2 pair_t2 pair_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wake delay
* Every gate takes en_i, so the delay resets within a gate delay when EN
* falls. Only the rising wave is slow: 1.3 um NMOS pull-downs in the gates and
* 5.4 um PMOS pull-ups in the inverters, at 0.42 um width, set T_settle. The
* reset devices are short. The lengths are set on the extracted netlist, whose
* wire makes T_settle about 30% longer than here (23.5 against 17.4 ns at ss_cold).
xpdly1_0 dly_b1 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndly1_0 dly_b1 en_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdlyi1 dly_a1 dly_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndlyi1 dly_a1 dly_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdly2_0 dly_b2 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdly2_1 dly_b2 dly_a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndly2_1 dly_b2 dly_a1 dly_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndly2_0 dly_s2 en_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdlyi2 dly_a2 dly_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndlyi2 dly_a2 dly_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdly3_0 dly_b3 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdly3_1 dly_b3 dly_a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndly3_1 dly_b3 dly_a2 dly_s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndly3_0 dly_s3 en_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdlyi3 dly_a3 dly_b3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndlyi3 dly_a3 dly_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* square up the slow ramp, short devices at small width
xpsq0 dly_c dly_a3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnsq0 dly_c dly_a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpsq1 dly_d dly_c VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsq1 dly_d dly_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* close phase, active low, 2/2 for a sharp fall into 8 close gates
xpdn_0 close_b dly_d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpdn_1 close_b en_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xndn_0 close_b dly_d dn_s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xndn_1 dn_s0 en_i VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* park driver, 0.84/1.68 for two pull-downs and wire
xppk0 park_b close_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnpk0 park_b close_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppk1 PARK park_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnpk1 PARK park_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* pair 0
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec0_0 chain_b0 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec0_1 chain_b0 pair_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec0_2 chain_b0 pair_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec0_3 chain_b0 pair_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec0_0 chain_b0 en_i dec0_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec0_1 dec0_s0 pair_b2 dec0_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec0_2 dec0_s1 pair_b1 dec0_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec0_3 dec0_s2 pair_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce0 CHAIN_EN0 chain_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce0 CHAIN_EN0 chain_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb0_0 CHAIN_EN_B0 CHAIN_EN0 ceb0_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb0_1 ceb0_m CHAIN_EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb0 CHAIN_EN_B0 CHAIN_EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
* falls. Its 4 um series PMOS drive 2 gate nfets, wire and two inverters.
xpcl0_0 cl0_m chain_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl0_1 CLOSE_EN0 close_b cl0_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl0_0 CLOSE_EN0 chain_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl0_1 CLOSE_EN0 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb0 CLOSE_EN_B0 CLOSE_EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb0 CLOSE_EN_B0 CLOSE_EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb0 SEL_B0 CLOSE_EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb0 SEL_B0 CLOSE_EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel0 SEL0 SEL_B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel0 SEL0 SEL_B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 1
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec1_0 chain_b1 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec1_1 chain_b1 pair_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec1_2 chain_b1 pair_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec1_3 chain_b1 pair_t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec1_0 chain_b1 en_i dec1_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec1_1 dec1_s0 pair_b2 dec1_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec1_2 dec1_s1 pair_b1 dec1_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec1_3 dec1_s2 pair_t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce1 CHAIN_EN1 chain_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce1 CHAIN_EN1 chain_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb1_0 CHAIN_EN_B1 CHAIN_EN1 ceb1_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb1_1 ceb1_m CHAIN_EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb1 CHAIN_EN_B1 CHAIN_EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl1_0 cl1_m chain_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl1_1 CLOSE_EN1 close_b cl1_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl1_0 CLOSE_EN1 chain_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl1_1 CLOSE_EN1 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb1 CLOSE_EN_B1 CLOSE_EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb1 CLOSE_EN_B1 CLOSE_EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb1 SEL_B1 CLOSE_EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb1 SEL_B1 CLOSE_EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel1 SEL1 SEL_B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel1 SEL1 SEL_B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 2
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec2_0 chain_b2 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec2_1 chain_b2 pair_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec2_2 chain_b2 pair_t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec2_3 chain_b2 pair_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec2_0 chain_b2 en_i dec2_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec2_1 dec2_s0 pair_b2 dec2_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec2_2 dec2_s1 pair_t1 dec2_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec2_3 dec2_s2 pair_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce2 CHAIN_EN2 chain_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce2 CHAIN_EN2 chain_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb2_0 CHAIN_EN_B2 CHAIN_EN2 ceb2_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb2_1 ceb2_m CHAIN_EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb2 CHAIN_EN_B2 CHAIN_EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl2_0 cl2_m chain_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl2_1 CLOSE_EN2 close_b cl2_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl2_0 CLOSE_EN2 chain_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl2_1 CLOSE_EN2 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb2 CLOSE_EN_B2 CLOSE_EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb2 CLOSE_EN_B2 CLOSE_EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb2 SEL_B2 CLOSE_EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb2 SEL_B2 CLOSE_EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel2 SEL2 SEL_B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel2 SEL2 SEL_B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 3
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec3_0 chain_b3 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec3_1 chain_b3 pair_b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec3_2 chain_b3 pair_t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec3_3 chain_b3 pair_t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec3_0 chain_b3 en_i dec3_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec3_1 dec3_s0 pair_b2 dec3_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec3_2 dec3_s1 pair_t1 dec3_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec3_3 dec3_s2 pair_t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce3 CHAIN_EN3 chain_b3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce3 CHAIN_EN3 chain_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb3_0 CHAIN_EN_B3 CHAIN_EN3 ceb3_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb3_1 ceb3_m CHAIN_EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb3 CHAIN_EN_B3 CHAIN_EN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl3_0 cl3_m chain_b3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl3_1 CLOSE_EN3 close_b cl3_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl3_0 CLOSE_EN3 chain_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl3_1 CLOSE_EN3 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb3 CLOSE_EN_B3 CLOSE_EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb3 CLOSE_EN_B3 CLOSE_EN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb3 SEL_B3 CLOSE_EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb3 SEL_B3 CLOSE_EN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel3 SEL3 SEL_B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel3 SEL3 SEL_B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 4
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec4_0 chain_b4 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec4_1 chain_b4 pair_t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec4_2 chain_b4 pair_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec4_3 chain_b4 pair_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec4_0 chain_b4 en_i dec4_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec4_1 dec4_s0 pair_t2 dec4_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec4_2 dec4_s1 pair_b1 dec4_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec4_3 dec4_s2 pair_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce4 CHAIN_EN4 chain_b4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce4 CHAIN_EN4 chain_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb4_0 CHAIN_EN_B4 CHAIN_EN4 ceb4_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb4_1 ceb4_m CHAIN_EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb4 CHAIN_EN_B4 CHAIN_EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl4_0 cl4_m chain_b4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl4_1 CLOSE_EN4 close_b cl4_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl4_0 CLOSE_EN4 chain_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl4_1 CLOSE_EN4 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb4 CLOSE_EN_B4 CLOSE_EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb4 CLOSE_EN_B4 CLOSE_EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb4 SEL_B4 CLOSE_EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb4 SEL_B4 CLOSE_EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel4 SEL4 SEL_B4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel4 SEL4 SEL_B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 5
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec5_0 chain_b5 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec5_1 chain_b5 pair_t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec5_2 chain_b5 pair_b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec5_3 chain_b5 pair_t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec5_0 chain_b5 en_i dec5_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec5_1 dec5_s0 pair_t2 dec5_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec5_2 dec5_s1 pair_b1 dec5_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec5_3 dec5_s2 pair_t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce5 CHAIN_EN5 chain_b5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce5 CHAIN_EN5 chain_b5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb5_0 CHAIN_EN_B5 CHAIN_EN5 ceb5_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb5_1 ceb5_m CHAIN_EN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb5 CHAIN_EN_B5 CHAIN_EN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl5_0 cl5_m chain_b5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl5_1 CLOSE_EN5 close_b cl5_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl5_0 CLOSE_EN5 chain_b5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl5_1 CLOSE_EN5 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb5 CLOSE_EN_B5 CLOSE_EN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb5 CLOSE_EN_B5 CLOSE_EN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb5 SEL_B5 CLOSE_EN5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb5 SEL_B5 CLOSE_EN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel5 SEL5 SEL_B5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel5 SEL5 SEL_B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 6
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec6_0 chain_b6 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec6_1 chain_b6 pair_t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec6_2 chain_b6 pair_t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec6_3 chain_b6 pair_b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec6_0 chain_b6 en_i dec6_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec6_1 dec6_s0 pair_t2 dec6_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec6_2 dec6_s1 pair_t1 dec6_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec6_3 dec6_s2 pair_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce6 CHAIN_EN6 chain_b6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce6 CHAIN_EN6 chain_b6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb6_0 CHAIN_EN_B6 CHAIN_EN6 ceb6_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb6_1 ceb6_m CHAIN_EN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb6 CHAIN_EN_B6 CHAIN_EN6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl6_0 cl6_m chain_b6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl6_1 CLOSE_EN6 close_b cl6_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl6_0 CLOSE_EN6 chain_b6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl6_1 CLOSE_EN6 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb6 CLOSE_EN_B6 CLOSE_EN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb6 CLOSE_EN_B6 CLOSE_EN6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb6 SEL_B6 CLOSE_EN6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb6 SEL_B6 CLOSE_EN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel6 SEL6 SEL_B6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel6 SEL6 SEL_B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

* pair 7
* decoder gate, stack of 4 at 1.5 um for a quick fall into the chain driver
xpdec7_0 chain_b7 en_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec7_1 chain_b7 pair_t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec7_2 chain_b7 pair_t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpdec7_3 chain_b7 pair_t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndec7_0 chain_b7 en_i dec7_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec7_1 dec7_s0 pair_t2 dec7_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec7_2 dec7_s1 pair_t1 dec7_s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xndec7_3 dec7_s2 pair_t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* chain enables, 2/4 into 24 gate nfets, 2 footers and wire (about 40 fF)
xpce7 CHAIN_EN7 chain_b7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnce7 CHAIN_EN7 chain_b7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.5 um nfet for the wake edge into 24 gate pfets, 24 pull-ups and wire
* Two 0.42/2 um pfets in series raise CHAIN_EN_B slowly at disable, because the gate pfets
* that open leave held inputs above VDD (0.18 V at tt with a fast rise, and 0.111 V with one
* 0.42/2 um pfet at ss with low R and C, 1.98 V and -40 C, worst of eight stop phases).
xpceb7_0 CHAIN_EN_B7 CHAIN_EN7 ceb7_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpceb7_1 ceb7_m CHAIN_EN7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnceb7 CHAIN_EN_B7 CHAIN_EN7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* close enables
* The NOR2 takes the decoder output, so CLOSE_EN falls with CHAIN_EN when EN
xpcl7_0 cl7_m chain_b7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcl7_1 CLOSE_EN7 close_b cl7_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncl7_0 CLOSE_EN7 chain_b7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncl7_1 CLOSE_EN7 close_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1 um nfet for the wake edge into 2 gate pfets, 2 pull-ups, 2 tap gates and wire
* The 0.42/0.3 um pfet slows the disable edge only as far as the stage 0 pull-up allows,
* since that pull-up must lift in0 again within a 10 ns EN low.
xpclb7 CLOSE_EN_B7 CLOSE_EN7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclb7 CLOSE_EN_B7 CLOSE_EN7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* selects, 0.64/1.26 into 2 multiplexer gates and wire
xpselb7 SEL_B7 CLOSE_EN7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnselb7 SEL_B7 CLOSE_EN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xpsel7 SEL7 SEL_B7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xnsel7 SEL7 SEL_B7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86

.ends aro_ctrl
