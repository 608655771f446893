* Wake-up of one pair through the extracted core

* supply
vsupply vdd 0 {vdd}

* kit buffers drive the core inputs
xdrive_en en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdrive_p0 pair0_drive 0 0 vdd vdd pair0 sky130_fd_sc_hd__buf_2
xdrive_p1 pair1_drive 0 0 vdd vdd pair1 sky130_fd_sc_hd__buf_2
xdrive_p2 pair2_drive 0 0 vdd vdd pair2 sky130_fd_sc_hd__buf_2

* one enable of pair 7, whose selects run furthest from the controller to the multiplexer
venable en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vpair0 pair0_drive 0 {vdd}
vpair1 pair1_drive 0 {vdd}
vpair2 pair2_drive 0 {vdd}

xcore en pair0 pair1 pair2 clk_a clk_b vdd 0 aro_core

* counter clock pins and their wires
xcounter_a clk_a vdd vdd 0 0 vdd vdd count_a sky130_fd_sc_hd__dfrtp_1
xcounter_b clk_b vdd vdd 0 0 vdd vdd count_b sky130_fd_sc_hd__dfrtp_1
cwire_a clk_a 0 50f
cwire_b clk_b 0 50f

.save v(vdd) v(en) v(clk_a) v(clk_b)

.control
set num_threads=1

* Stop 95 ns after EN, which leaves the slowest corner's ring (about 62 MHz at ss_cold,
* first edge near 36 ns) three periods after its first edge.
tran 50p 97n

* set every figure missing, since a failed meas keeps its old value
let wake = -1
let first_a = -1
let first_b = -1
let period_a = -1
let period_b = -1

* time the first full-swing counter edges after EN at the core input
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.9
meas tran wake when v(en)=$&half rise=1
meas tran first_a when v(clk_a)=$&high rise=1
meas tran first_b when v(clk_b)=$&high rise=1

* time two periods of each ring from its second edge
meas tran period_a trig v(clk_a) val=$&half rise=2 targ v(clk_a) val=$&half rise=4
meas tran period_b trig v(clk_b) val=$&half rise=2 targ v(clk_b) val=$&half rise=4

* print figures, or impossible values when an edge is missing
if wake <= 0 | first_a <= wake | first_b <= wake | period_a <= 0 | period_b <= 0
  echo "error: an EN or counter clock edge is missing"
  echo "first_edge_ns = 1e9"
  echo "ring_mhz = 1e9"
else
  let first_edge_ns = (max(first_a, first_b) - wake) * 1e9
  let ring_a_mhz = 2 / period_a / 1e6
  let ring_b_mhz = 2 / period_b / 1e6
  let ring_mhz = max(ring_a_mhz, ring_b_mhz)
  echo "first_edge_ns = $&first_edge_ns"
  echo "ring_mhz = $&ring_mhz"
  echo "ring_a_mhz = $&ring_a_mhz"
  echo "ring_b_mhz = $&ring_b_mhz"
end
rusage all
.endc
.end
