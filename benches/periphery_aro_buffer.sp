* Ring clock buffer into a counter flop

* supply
vsupply vdd 0 {vdd}

* 200 MHz clock into the kit inverter that stands for the tap driving the multiplexer
vclock drive 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
xsource drive 0 0 vdd vdd mux_out sky130_fd_sc_hd__inv_1

* one minimum transmission gate, switched on, and the multiplexer output wire
xpass_n mux_out vdd in 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpass_p mux_out 0 in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cwire_in in 0 20f

* buffer under test
xbuffer in out vdd 0 aro_buffer

* counter bit on the buffer output, with its clock wire
xflop out toggle vdd 0 0 vdd vdd count sky130_fd_sc_hd__dfrtp_1
xtoggle count 0 0 vdd vdd toggle sky130_fd_sc_hd__inv_1
cwire_out out 0 50f

.save v(vdd) v(in) v(out)

.control
set num_threads=1

tran 10p 26n

* take the fourth edges, once the flop has settled into toggling
let vsupply = v(vdd)[0]
let low = 0.1 * vsupply
let high = 0.9 * vsupply
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise trig v(in) val=$&low rise=4 targ v(in) val=$&high rise=4
meas tran in_fall trig v(in) val=$&high fall=4 targ v(in) val=$&low fall=4
meas tran out_rise trig v(out) val=$&low rise=4 targ v(out) val=$&high rise=4
meas tran out_fall trig v(out) val=$&high fall=4 targ v(out) val=$&low fall=4

* sample the settled output just before the clock edges that move it
let out_high = -1
let out_low = -1
meas tran out_high find v(out) at=22n
meas tran out_low find v(out) at=24.5n

* print figures, or impossible values if a measurement failed
let missing = 0
if in_rise <= 0 | in_fall <= 0 | out_rise <= 0 | out_fall <= 0
  let missing = missing + 1
end
if out_high < 0 | out_low < 0
  let missing = missing + 1
end
if missing > 0
  echo "error: a buffer measurement failed"
  echo "buffer_edge_ps = 1e9"
  echo "buffer_high_pct = 1e9"
  echo "buffer_low_pct = 1e9"
else
  let buffer_rise_ps = out_rise * 1e12
  let buffer_fall_ps = out_fall * 1e12
  let buffer_edge_ps = max(buffer_rise_ps, buffer_fall_ps)
  let buffer_high_pct = abs(vsupply - out_high) / vsupply * 100
  let buffer_low_pct = abs(out_low) / vsupply * 100
  let in_edge_ps = max(in_rise * 1e12, in_fall * 1e12)
  echo "buffer_edge_ps = $&buffer_edge_ps"
  echo "buffer_rise_ps = $&buffer_rise_ps"
  echo "buffer_fall_ps = $&buffer_fall_ps"
  echo "buffer_high_pct = $&buffer_high_pct"
  echo "buffer_low_pct = $&buffer_low_pct"
  echo "in_edge_ps = $&in_edge_ps"
end
rusage all
.endc
.end
