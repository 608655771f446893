* Controller alone, enable edges and T_settle of pair 5
.include $ROOT/spice/aro_ring.spice
.include $ROOT/spice/aro_mux.spice

* supply
vsupply vdd 0 {vdd}

* EN high at 5 ns for 40 ns, pair 5 selected, all from 100 ps ramps through kit buffers
venable en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
vpair0 pair0_drive 0 pwl(0 0 1n 0 1.1n {vdd})
vpair1 pair1_drive 0 0
vpair2 pair2_drive 0 pwl(0 0 1n 0 1.1n {vdd})
xdrive_en en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdrive_pair0 pair0_drive 0 0 vdd vdd pair0 sky130_fd_sc_hd__buf_2
xdrive_pair1 pair1_drive 0 0 vdd vdd pair1 sky130_fd_sc_hd__buf_2
xdrive_pair2 pair2_drive 0 0 vdd vdd pair2 sky130_fd_sc_hd__buf_2

* controller under test
xctrl en pair0 pair1 pair2
+ chain_en0 chain_en1 chain_en2 chain_en3 chain_en4 chain_en5 chain_en6 chain_en7
+ chain_en_b0 chain_en_b1 chain_en_b2 chain_en_b3 chain_en_b4 chain_en_b5 chain_en_b6 chain_en_b7
+ close_en0 close_en1 close_en2 close_en3 close_en4 close_en5 close_en6 close_en7
+ close_en_b0 close_en_b1 close_en_b2 close_en_b3 close_en_b4 close_en_b5 close_en_b6 close_en_b7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ park vdd 0
+ aro_ctrl

* the selected pair's two rings, taps into the multiplexer
xring10 chain_en5 chain_en_b5 close_en5 close_en_b5 tap10 vdd 0 aro_ring
xring11 chain_en5 chain_en_b5 close_en5 close_en_b5 tap11 vdd 0 aro_ring
ctap10 tap10 0 0.84f
ctap11 tap11 0 0.84f

* Wire capacitance of pair 3's enables in the extracted array, every coupling
* counted to ground. Each pair's nets carry the same within 0.1 fF.
cwire_chain chain_en5 0 41.4f
cwire_chain_b chain_en_b5 0 64.8f
cwire_close close_en5 0 36.2f
cwire_close_b close_en_b5 0 40.0f

* idle pairs, gate load of two idle rings from a small-signal probe at tt
cload_chain_en0 chain_en0 0 37.3f
cload_chain_en_b0 chain_en_b0 0 46.7f
cload_close_en0 close_en0 0 2.2f
cload_close_en_b0 close_en_b0 0 8.0f
cload_chain_en1 chain_en1 0 37.3f
cload_chain_en_b1 chain_en_b1 0 46.7f
cload_close_en1 close_en1 0 2.2f
cload_close_en_b1 close_en_b1 0 8.0f
cload_chain_en2 chain_en2 0 37.3f
cload_chain_en_b2 chain_en_b2 0 46.7f
cload_close_en2 close_en2 0 2.2f
cload_close_en_b2 close_en_b2 0 8.0f
cload_chain_en3 chain_en3 0 37.3f
cload_chain_en_b3 chain_en_b3 0 46.7f
cload_close_en3 close_en3 0 2.2f
cload_close_en_b3 close_en_b3 0 8.0f
cload_chain_en4 chain_en4 0 37.3f
cload_chain_en_b4 chain_en_b4 0 46.7f
cload_close_en4 close_en4 0 2.2f
cload_close_en_b4 close_en_b4 0 8.0f
cload_chain_en6 chain_en6 0 37.3f
cload_chain_en_b6 chain_en_b6 0 46.7f
cload_close_en6 close_en6 0 2.2f
cload_close_en_b6 close_en_b6 0 8.0f
cload_chain_en7 chain_en7 0 37.3f
cload_chain_en_b7 chain_en_b7 0 46.7f
cload_close_en7 close_en7 0 2.2f
cload_close_en_b7 close_en_b7 0 8.0f

* selects and park into the multiplexer, idle taps tied low, outputs into kit inverters
xmux 0 0 0 0 0 0 0 0 0 0 tap10 tap11 0 0 0 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ park out_a out_b vdd 0 aro_mux
xout_a out_a 0 0 vdd vdd out_a_b sky130_fd_sc_hd__inv_1
xout_b out_b 0 0 vdd vdd out_b_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(chain_en5) v(chain_en_b5) v(close_en5) v(close_en_b5)

.control
set num_threads=1
* Run 155 ns past the disable, because CHAIN_EN_B rises through two 0.42/2 um pfets in series
* on purpose and reaches 90% about 132 ns after EN falls at ss_hot.
tran 10p 200n 0 20p

* set every figure missing, since a failed meas keeps its old value
let chain_rise = -1
let chain_fall = -1
let chain_b_fall = -1
let chain_b_rise = -1
let close_rise = -1
let close_fall = -1
let close_b_fall = -1
let close_b_rise = -1
let chain_half = -1
let close_half = -1

* time each enable edge from 10 to 90%
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let half = v(vdd)[0] * 0.5
meas tran chain_rise trig v(chain_en5) val=$&low rise=1 targ v(chain_en5) val=$&high rise=1
meas tran chain_fall trig v(chain_en5) val=$&high fall=1 targ v(chain_en5) val=$&low fall=1
meas tran chain_b_fall trig v(chain_en_b5) val=$&high fall=1 targ v(chain_en_b5) val=$&low fall=1
meas tran chain_b_rise trig v(chain_en_b5) val=$&low rise=1 targ v(chain_en_b5) val=$&high rise=1
meas tran close_rise trig v(close_en5) val=$&low rise=1 targ v(close_en5) val=$&high rise=1
meas tran close_fall trig v(close_en5) val=$&high fall=1 targ v(close_en5) val=$&low fall=1
meas tran close_b_fall trig v(close_en_b5) val=$&high fall=1 targ v(close_en_b5) val=$&low fall=1
meas tran close_b_rise trig v(close_en_b5) val=$&low rise=1 targ v(close_en_b5) val=$&high rise=1

* time the close from CHAIN_EN
meas tran chain_half when v(chain_en5)=$&half rise=1
meas tran close_half when v(close_en5)=$&half rise=1

* print the worst wake edge, the worst disable edge and T_settle, or impossible values when any is missing
* The disable edges of CHAIN_EN_B and CLOSE_EN_B rise slowly on purpose, so that the
* channel charge of the opening gates returns to the driven side; only the wake edges are bounded.
let missing = 0
let wake = 0
foreach edge chain_rise chain_b_fall close_rise close_b_fall
  if $edge <= 0
    let missing = missing + 1
  end
  if $edge > wake
    let wake = $edge
  end
end
let disable = 0
foreach edge chain_fall chain_b_rise close_fall close_b_rise
  if $edge <= 0
    let missing = missing + 1
  end
  if $edge > disable
    let disable = $edge
  end
end
if chain_half <= 0 or close_half <= 0
  let missing = missing + 1
end
if missing > 0
  echo "error: $&missing measurements missing"
  let edge_ns = 1e9
  let disable_ns = 1e9
  let settle_ns = -1e9
else
  let edge_ns = wake * 1e9
  let disable_ns = disable * 1e9
  let settle_ns = (close_half - chain_half) * 1e9
end
echo "ctrl_edge_ns = $&edge_ns"
echo "ctrl_disable_edge_ns = $&disable_ns"
echo "ctrl_t_settle_ns = $&settle_ns"
rusage all
.endc
.end
