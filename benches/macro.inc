* Whole macro with its sequencer in d_cosim
.include $ROOT/benches/core.inc

* system clock of 50 MHz, reset and a single evaluation
vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
vreset reset_source 0 pwl(0 0 45n 0 45.2n {vdd})
vstart start_source 0 pwl(0 0 61n 0 61.2n {vdd} 81n {vdd} 81.2n 0)
vsingle single_source 0 {vdd}
vpair0 pair0_source 0 0
vpair1 pair1_source 0 0
vpair2 pair2_source 0 0

* margin 0 unless the deck sets it
vmargin0 margin0_source 0 0
vmargin1 margin1_source 0 0
vmargin2 margin2_source 0 0
vmargin3 margin3_source 0 0

* longest window unless the deck sets it
vwindow0 window0_source 0 0
vwindow1 window1_source 0 0

* bridges into the sequencer, the ring clocks taken at the counter clock pins
aadc [clock_source reset_source start_source single_source pair2_source pair1_source pair0_source
+ margin3_source margin2_source margin1_source margin0_source window1_source window0_source
+ clk_a clk_b]
+ [clk rst_n start single pair2 pair1 pair0 margin3 margin2 margin1 margin0 window1 window0
+ ring_a ring_b] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, every vector most significant bit first
aseq [clk rst_n start single pair2 pair1 pair0 margin3 margin2 margin1 margin0 window1 window0
+ ring_a ring_b]
+ [en_d p2 p1 p0 busy done
+ r7 r6 r5 r4 r3 r2 r1 r0
+ i7 i6 i5 i4 i3 i2 i1 i0
+ w7 w6 w5 w4 w3 w2 w1 w0
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8
+ ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ win_a win_b] sequencer

* sequencer outputs back to voltages
adac [en_d p2 p1 p0 done win_a win_b
+ r7 r6 r5 r4 r3 r2 r1 r0
+ i7 i6 i5 i4 i3 i2 i1 i0
+ w7 w6 w5 w4 w3 w2 w1 w0
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8
+ ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]
+ [en_drive pair2_drive pair1_drive pair0_drive done_v win_a_v win_b_v
+ rv7 rv6 rv5 rv4 rv3 rv2 rv1 rv0
+ iv7 iv6 iv5 iv4 iv3 iv2 iv1 iv0
+ wv7 wv6 wv5 wv4 wv3 wv2 wv1 wv0
+ cav15 cav14 cav13 cav12 cav11 cav10 cav9 cav8
+ cav7 cav6 cav5 cav4 cav3 cav2 cav1 cav0
+ cbv15 cbv14 cbv13 cbv12 cbv11 cbv10 cbv9 cbv8
+ cbv7 cbv6 cbv5 cbv4 cbv3 cbv2 cbv1 cbv0] dac
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
