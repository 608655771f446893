* Whole macro at one pair, longer window
.include $ROOT/benches/macro.inc

* device bypass, as in the system bench, whose deck gives the runs behind it
.options bypass=1
.model sequencer d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/aro_seq_w5"]

* save the clocks, windows, taps and results
.save v(vdd) v(clk_a) v(clk_b) v(en) v(win_a_v) v(win_b_v)
.save v(done_v) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)
.save v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
.save v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(rv0)
.save v(rv1) v(rv2) v(rv3) v(rv4) v(rv5) v(rv6)
.save v(rv7) v(iv0) v(iv1) v(iv2) v(iv3) v(iv4)
.save v(iv5) v(iv6) v(iv7) v(cav0) v(cav1) v(cav2)
.save v(cav3) v(cav4) v(cav5) v(cav6) v(cav7) v(cav8)
.save v(cav9) v(cav10) v(cav11) v(cav12) v(cav13) v(cav14)
.save v(cav15) v(cbv0) v(cbv1) v(cbv2) v(cbv3) v(cbv4)
.save v(cbv5) v(cbv6) v(cbv7) v(cbv8) v(cbv9) v(cbv10)
.save v(cbv11) v(cbv12) v(cbv13) v(cbv14) v(cbv15)
.save v(wv0) v(wv1) v(wv2) v(wv3) v(wv4) v(wv5) v(wv6) v(wv7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* choose the pair by mismatch sample: pairs 0, 4 and 7
let sample = $seed - 3 * floor($seed / 3)
let pair = 0
if sample = 1
  let pair = 4
end
if sample = 2
  let pair = 7
end
let bit2 = floor(pair / 4)
let bit1 = floor(pair / 2) - 2 * bit2
let bit0 = pair - 2 * floor(pair / 2)
let level0 = bit0 * @vsupply[dc]
let level1 = bit1 * @vsupply[dc]
let level2 = bit2 * @vsupply[dc]
alter vpair0 dc = $&level0
alter vpair1 dc = $&level1
alter vpair2 dc = $&level2

* Margin 5 sets the threshold at 2 counts for counts of 64 to 127, so that a
* spread of one count reads weak and two or more kept. At tt the three samples
* differ by 3, 1 and 3 counts, which margin 4 would all mark weak and margin 6 none.
let margin = 5
let weight = 1
foreach bit 0 1 2 3
  let level = (floor(margin / weight) - 2 * floor(margin / (2 * weight))) * @vsupply[dc]
  alter vmargin$bit dc = $&level
  let weight = 2 * weight
end

* stop once DONE has risen, since the counts and flags are final by then
* 1.25u only bounds a run in which the sequencer never finishes
let done_level = 0.9 * @vsupply[dc]
stop when v(done_v) > $&done_level
tran 100p 1.25u

* write the waveforms for the edge counts
wrdata system.dat v(clk_a) v(clk_b) v(win_a_v) v(win_b_v)
+ v(tap0) v(tap1) v(tap2) v(tap3)
+ v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11)
+ v(tap12) v(tap13) v(tap14) v(tap15)

* read the results at the end of the run
let last = length(time) - 1
let half = v(vdd)[0] / 2
let count_a = 0
let count_b = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let count_a = count_a + weight * (v(cav$bit)[last] gt half)
  let count_b = count_b + weight * (v(cbv$bit)[last] gt half)
  let weight = weight * 2
end
let finished = v(done_v)[last] gt half
let end_ns = time[last] * 1e9
let vsupply = v(vdd)[0]
echo "event vdd $&vsupply"
echo "event pair $&pair"
echo "event done $&finished"
echo "event end $&end_ns"
echo "event count_a $&count_a"
echo "event count_b $&count_b"
echo "event margin $&margin"
foreach bit 0 1 2 3 4 5 6 7
  let response_bit = v(rv$bit)[last] gt half
  let invalid_bit = v(iv$bit)[last] gt half
  let weak_bit = v(wv$bit)[last] gt half
  echo "event response$bit $&response_bit"
  echo "event invalid$bit $&invalid_bit"
  echo "event weak$bit $&weak_bit"
end
rusage all
.endc
.end
