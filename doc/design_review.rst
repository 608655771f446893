Design review findings
======================

The plan of the macro was reviewed before design work by reviewers who had only the specification, the locked limits and the plan, and who worked concrete cases by hand. Each finding below was fixed in the plan. The last column names the test or run that covers it in this tree, or says plainly that it is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A one-clock counter clear pulse was lost in a slow ring-clocked synchroniser, so one pair's count added into the next, and ring-domain flops stayed unknown after reset with the rings stopped.
     - high
     - The counters are cleared asynchronously by a clock-domain level while EN is low, and every ring-domain flop has an asynchronous reset from rst_n.
     - The logic bench (benches/logic/aro_seq_tb.sv, row logic_bench): rings at 45 MHz starting 50 ns after EN with random phase, clk at 20 and 50 MHz, and a second evaluation of a pair that must not add to the first count. The Icarus reset test with CLK_A and CLK_B idle (row logic_reset).
   * - 2
     - EN fell two clocks after the window while the window close still had to cross into the ring domains, so a ring could stop with its counter enabled.
     - high
     - A four-phase handshake keeps EN high until both returned enables read low, with a 64-clock timeout that marks the bit invalid.
     - The system bench counts the ring edges inside each counter's own window at every corner (function row). The logic bench puts a runt on CLK_A after EN falls, which must leave the count unchanged, and asserts at every fall of EN that both ring-domain enables are low.
   * - 3
     - At a 12 MHz clock both counters saturated and every pair tied, so the response was a constant 0x00 with no flag.
     - high
     - The clock is specified from 20 to 50 MHz, the counters wrap with a sticky carry-out, and invalid[7:0] marks ties, carry-out, timeouts and dead rings.
     - The logic bench at an 83.3 ns clock with rings at 250 and 249 MHz, which must give invalid bits, and with either ring stuck, which must give its flag.
   * - 4
     - A short EN low, or a PAIR change with EN high, closed a ring straight from idle with every stage alike, so several edges started.
     - medium
     - The wake delay is built from EN-gated stages that reset within one gate delay, the pair is latched at start, and EN stays low for at least two clocks between pairs.
     - The wakeup bench enables the pair twice with EN low for 10 ns between, at every corner including ss_cold, and wakeup.edges is the worst of both enables.
   * - 5
     - A ring node loaded through the multiplexer gave a systematic pair offset that the zero-mean mismatch model could not see.
     - high
     - Each ring drives its tap through its own NOR gate enabled by the close phase, every ring carries the same tap load, and the model bench will add a systematic term per pair.
     - The offset bench runs every pair through the core at tt without mismatch, with 2 fF added on OUT_A, and holds the largest pair difference below 0.02% (row pair_offset). With the array extracted the row was first missed at 0.028%; a VSS shield between each slice's ring return and the next slice's enables brought it to 0.013% (design notes, failure 9).
   * - 6
     - The stage range broke the MOSFET cap, so one system run took 6.6 to 8.5 CPU minutes.
     - high
     - Thirteen stages slowed by load, core at most 1,450 MOSFETs, controller at most 250, system bench in single mode with WINDOW_LOG2 = 4.
     - tests/test_core_size.py counts the MOSFETs of the array, the controller and the core (array and periphery). Every bench prints its time steps and CPU seconds.
   * - 7
     - The model bench and the fault reruns were outside the CPU budget of CI.
     - high
     - Model bench of at most 6 CPU minutes per corner in one ngspice process, and a CPU table with every fault rerun.
     - The model bench runs one pair of the extracted array over the grid in one ngspice process, and the eight pairs, the noise stage and the idle core in three short ones, at 4 to 6 CPU minutes a corner. The whole CI run with the model, flow and four faults is timed and recorded per bench in the README.
   * - 8
     - The typical function row used the short window, where two thirds of the samples tie, so a swapped compare passed.
     - medium
     - A separate response bench at tt with WINDOW_LOG2 = 5 checks both counts, the bit against their comparison, and the invalid flag exactly on a tie.
     - The response bench (function_tt). The logic bench with unequal frequencies in both orders, and the planted fault tests/faults/seq_compare_inverted.patch, which inverts the compare and must fail logic_bench. For the margin mode, the logic bench's cases at both signs of the difference, on either side of the threshold, at margins 0 and 15 and with a margin change while busy, the response bench's weak bit checked against the rule on its counts, and the planted fault tests/faults/margin_shift_off_by_one.patch, which must fail logic_bench.
   * - 9
     - Stability depends on the ratio of PMOS-side to NMOS-side threshold sensitivity, which a fit of nominal frequency does not pin down.
     - medium
     - Threshold sensitivity per device type at every grid point, and predicted pair differences compared with fixed-seed transistor samples.
     - The model bench shifts each device role of a ring at every grid point and compares its predicted pair differences with two fixed-seed transistor samples at enrollment and the four extremes (row model_drift).
   * - 10
     - The counter's saturating hold multiplexer gave negative setup slack at a 4.0 ns ring clock with 5% derate.
     - medium
     - A wrapping 16-bit counter with the enable folded into the carry and a sticky carry-out.
     - The flow rows (flow_setup_slow at the ss_n40C_1v60 library, with 5% derate and a 4.0 ns ring clock) and the logic-bench case past 2^16 edges, which must set the carry-out and the invalid flag.
   * - 11
     - The slowest ring is at ss_cold, not ss_hot, so budgets set at ss_hot slipped about 10%.
     - medium
     - Slow budgets are held at the slower ss corner and the ring must reach 50 MHz at both.
     - The wakeup bench prints ring_mhz and first_edge_ns at both ss corners.

Second reading of the plan
--------------------------

Two more cases were found by reading the plan and the specification without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Every system and response run could use pair 0, so a swapped select line or a multiplexer input taken from the wrong ring passed every row.
     - high
     - The five system runs and the three response runs each select a different pair, and the system bench compares the edges on each counter clock with those of its own ring's tap.
     - The routing row (system.route_error, at most one edge, at every corner) and the response bench, whose response_ok also needs a route error of one edge at most. Pairs 0 to 7 are each reached once over the five corners and three samples. A swap of the two rings of one pair is caught by the pair_swap row (finding 17).
   * - 13
     - The stability row rests on the drift of the pair difference, which the frequency agreement row does not bound. A missed drift of 0.15% of frequency can double the real flip rate.
     - medium
     - The model bench must fail when the RMS error of predicted pair-difference drift, from enrollment to any extreme, exceeds 0.05% of frequency, and it adds the measured error into the population's drift.
     - The project row model_drift (model.drift_error_pct at most 0.05%, at every corner), and the model adds that error into the population's drift. Since the drawing of commit f892699 gave the bench two new samples, the row is missed at the fast corners (0.054% at ff_cold at best) and stands in signoff/pending with three attempts (design notes, failure 20).

Review of the first transistor cut
----------------------------------

The first whole-circuit cut was read as netlists, benches and waveforms, and checked with runs of the project's own benches on other seeds and at other crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The footer was narrowed from 3 to 1.5 um on a pair sigma of 0.23% that the same seeds do not give. The narrow footer cost bounce and chain settling and did not set the mismatch.
     - high
     - The footer is 3 um again. The 0.23% figure is retracted, and the ring's comments and the design notes give the measured cause (the minimum stage nfets).
     - The mismatch row at 3 um. A run of the same 30 seeds with the footer's threshold draw removed (design notes, failure 1). The wakeup bench prints footer_peak_mv and footer_mean_mv at every corner, tt and ff_hot among them.
   * - 15
     - T_settle against chain settling was set at typical MIM capacitance, with 3% of margin at ss_cold, so a slow mismatch sample could close the ring before the chain settled.
     - medium
     - The chain settling of the selected pair is measured in the core at each corner's own resistors and capacitors and printed beside T_settle. Stage 0's nfet, which the runs showed to be the slow stage, is 1.26 um.
     - The wakeup_margin row (T_settle at least twice the settling over both enables, at every corner), the wakeup_edges_mismatch row (three samples at ss_cold, one travelling edge in each), and `make crossings` with ff devices and high capacitors (design notes, failure 3 and crossings). The wakeup_margin row judges the nominal runs only. With the drawn core the third mismatch sample at ss_cold gave 1.95; the isolating runs of failure 19 of the design notes found stage 0 settling late after a short EN low, and with stage 0's pull-up widened to 2.52 um the three samples give 2.38 to 2.80 with capacitance only, but 1.988 in one sample with the array's wire resistance, so the shortfall stands in signoff/pending as wakeup_margin_mismatch with its three attempts.
   * - 16
     - With process fixed, the pair difference drifted by 0.22% of frequency at 1.62 V and -40 C, about 3.7% of bits before ageing.
     - high
     - The stage pfets and both transmission-gate devices were sized against their threshold draws, with the MIM raised to keep the frequency. Three variants were compared, and the causes were isolated by removing one device type's draw at a time.
     - `make flips` on 60 fixed seeds at enrollment and the four extremes, with its result in the design notes (failure 2). The model's drift comparison (row model_drift), which also prints its flip share at the four extremes beside the recorded `make flips` result.
   * - 17
     - A swap of the two rings of one pair at the multiplexer passed every row, because mismatch-free runs give both taps the same edges.
     - medium
     - The swap bench takes every pair through the core at tt with one ring of each pair slowed by 1 pF on one stage, alternating sides, and fails if the two rings of a pair differ by fewer than 3 edges.
     - The pair_swap row (swap.route_error, at most one edge). The planted fault tests/faults/mux_pair_swap.patch swaps pair 3 and must fail it.
   * - 18
     - The system and response transients ran 26 to 33% past the end of their evaluation.
     - medium
     - Both transients stop when `done` rises. The benches that count edges use ngspice's device bypass, and the benches that wait on idle rings take longer steps once the rings stop (design notes, failure 8).
     - The CPU table of the README, from a whole clean-clone run of commit 954612c: 136 CPU minutes and 27 minutes of wall time with the model, flow and four faults. Runs of commits 4da3205 and 413446a took 156 to 230 CPU minutes for the same iterations on slower machine states, one held to 2 cores (79 minutes of wall time), so the row ci_cpu stands in signoff/pending.
   * - 19
     - The array's VDD arrived through one 0.3 um met1 strap fed from its left end and a 0.26 um met2 track in each slice, so ring 2p+1 sat one strap segment further from the pin than ring 2p in every pair, invisible to a capacitance-only extraction, and no supply pin sat on an upper metal.
     - high
     - Every slice carries a met4 VDD strip, dropped onto its met2 VDD track once a stage, and three met5 VDD straps feed every ring's strip through its own vias. A met5 VSS strap crosses the foot. The VDD and VSS pins are on met5 at the array's left edge. Within each stage the pfet source row and the output row are strapped on met1.
     - The supply_drop bench (largest static and switching drop at a stage of pair 7) and the offset bench, both on the resistance-extracted array in studies/aro_puf_rc.toml (`make resistance`), before and after the grid (design notes, failure 14). The test_supply_straps layout test: every ring slice and no dummy takes VDD through its own vias. The static drop meets the plan's 5 mV; the switching drop (31.0 mV at best) does not, and stands in signoff/pending as supply_switching_drop with its three attempts. With wire resistance the pair offset row was missed (0.0242% at pair 0 with the grid, 0.0320% before it); with each pair's enable straps drawn over both of its slices it holds, 0.0132% with wire resistance on the present layout (design notes, failure 18).
   * - 20
     - The ageing law of the model was not the cited one, and each corner was aged at its own supply and temperature.
     - high
     - The NBTI shift follows the static law of the cited reaction-diffusion model with its exponents (the cube root of the overdrive and of the field factor, exp(-Ea/6kT), the sixth root of time), in model/nbti.py. Every corner's population is aged by one mission profile, ten years at 1.98 V and 125 C with 23% activation and the idle levels of the model's own power-down run at that point, then evaluated at every grid point. The same rings idling as a conventional ring oscillator are aged by the same profile for comparison (design notes, failure 21).
     - tests/test_nbti.py (hand values of the law at 25 and 125 C and at two overdrives, the calibration point, the sixth-root time law, zero overdrive, both idle states, a wrong idle supply). The aged_stability_stretch row at every corner after the same profile.
   * - 21
     - The model agreement row could not fail for one ring, because each ring's systematic term came from the run that it was compared with.
     - medium
     - The systematic term of each ring comes from its own pair without mismatch, and the agreement row compares each sample ring's frequency, predicted from the draws that the bench applied, with twenty transistor samples spread over the eight pairs at the corner's own point, ring by ring.
     - The model_agreement row (model.freq_error_pct, now that figure). tests/test_model.py: a 3% error in one ring's systematic term and the stage nfet and pfet slopes swapped each fail the figure, and a missing or non-numeric measurement raises.
   * - 22
     - After a disable, 11 or 12 of the 208 stage inputs sat above VDD, by up to 0.21 V at ff_cold, with no row to bound them.
     - medium
     - CHAIN_EN_B now rises through a 0.42/2 um pfet and CLOSE_EN_B through a 0.42/0.3 um pfet, while their falling, wake-up edges keep their nfets. Runs that changed one pfet at a time located the overshoot in these two rising edges. A slower CLOSE_EN_B was tried and failed the wake-up margin (design notes, failure 13).
     - The powerdown_overshoot row (powerdown.over_v, the highest stage input above VDD 200 ns after EN falls, at most 0.1 V at every corner). The powerdown and array_powerdown benches also print over_peak_v, the highest input over those 200 ns; the array bench drives its enables from kit inverters and so shows the array alone.
   * - 23
     - A failed measurement could pass: the offset bench read every pair's edges with no bound, and the run checks of the active, idle and powerdown benches were measured and never read.
     - medium
     - Each pair's edges in the offset bench are searched inside its own enable and preset to -1, and the post-processing fails unless they lie inside it. The run checks are passed to benches/post.py, which fails unless both rings made their checked edge before the disable or the end of the run. The powerdown enable is now 90 ns and the array_powerdown and active runs are longer, for the slowest ring with resistance extracted.
     - tests/test_post.py (a dead pair, a pair whose edges lie outside its enable, a missing or late run check, and the offset bench's five-period spans in ps: a difference that rounded edges hide, a span that disagrees with its edges, swapped or missing spans) and tests/test_array_powerdown.py (the run check events and a ring that starts after the disable).
   * - 24
     - The model put its worst flips at the extreme where the transistors have their fewest.
     - high
     - The drift comparison uses twenty samples at each corner. Runs on the same samples found that the roles shifted at the corner's own point only, held over the grid in seconds per volt, gave a false drift; they now keep their share of the period, which brought the drift error to 0.045 to 0.048%. The residual drift at each extreme is then taken from the samples as a measured parameter, in units of the pair sigma (design notes, failure 21). The model's worst flips now sit at the extreme where the twenty transistor samples have their most: 1.62 V and -40 C at tt and at both ss corners, 1.98 V and -40 C at both ff corners.
     - The model_drift row on the twenty samples. The project row model_flip_share (model.flip_share_gap): at every corner and extreme the model's flip share, from 8,000 chips, within 30% of the Gaussian share of the samples, or within 0.1% of bits where both are under 0.3%. tests/test_model.py covers the gap's known answers in both orders, the residual factor between the extremes and the population's drift figures.
   * - 25
     - The capacitance-only extraction hid about a tenth of the ring's delay, and at ss_cold with resistance extracted the wakeup bench's first enable left too few clock edges to measure the frequency, so its rows went unmeasured.
     - medium
     - The wakeup bench's first enable lasts 130 ns, and its post-processing needs at least four periods of each clock in that enable. The timing rows were run on the resistance-extracted array, and the datasheet gives the ring frequency with both extractions. Each stage's pfet source row and output row are strapped on met1. Runs with one group of nets' wire resistance shorted at a time put the largest measured share in the footer nodes (5.1% of the ring frequency at tt), through each slice's 0.26 um met2 footer track; widening that track is not done yet, and the wire resistance still slows the ring by about a tenth.
     - tests/test_post.py (a first enable with three periods must fail). The wakeup and powerdown benches on studies/aro_puf_rc.toml at tt, ss_cold and ff_cold, recorded in the design notes (failure 14), and again on the present layout (failures 18 and 19).

Review of the views plan and of the drawn core
----------------------------------------------

The plan for the assembled core, the window mode, the routed macro, the views and the 128-bit root was read with the sign-off manual and the stock flow, and the macro with every block drawn was checked by a clean-clone run and by runs on seeds and crossings that the project had not used. Findings 26, 29, 31 and 35 to 39 and the macro's and root's parts of 27, 28 and 34 belong to the routed macro, the model's repair, the views and the root, which are not built yet, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - Nothing simulated the macro's top wiring: a top that joins the sequencer's CLK_B to the core's CLK_A, or reverses the PAIR bus, would pass every check, because the system and response benches join the core to the sequencer in their own deck.
     - high
     - The system and response benches take the core's connections from the macro top, with the core replaced in d_cosim by a stub, and a short wiring bench slows one ring of the selected pair.
     - Not covered yet. The macro top, its wiring bench and the planted clock swap come with the routed macro.
   * - 27
     - The macro's grid could not reach the core's supply: the array's VDD and VSS pins were met5 squares at its left edge, over a met4 strip of the other net, and its met5 straps span the whole array.
     - high
     - The core brings VDD and VSS out as met4 bars 3.2 um wide over its whole height at both side edges, in columns with no MIM below and no met5 of the core above, and the array's met5 straps land on met4 outside those columns (core document, Supply). The core's LEF obstructs met5 over the array only.
     - tests/test_layout_aro_core.py (supply bars on met4 at both side edges with no met5 and no MIM over them) and the lef check of signoff/aro_core.toml. The count of via4 cuts on each core supply pin after the macro's PDN step comes with the routed macro.
   * - 28
     - The new configurations broke the CPU budget: the core's row with the wake-up deck of the macro would take 10 to 17 CPU minutes at five corners, against a budget of 8.
     - medium
     - The core's row has a deck of its own (benches/core_wake.sp): one enable of pair 7, stopped 95 ns after EN, saving four nodes.
     - The clean-clone CI run in the README, with the core configuration's DRC, LVS, extraction and bench CPU apart. The macro's standby deck comes with the routed macro.
   * - 29
     - A fast Liberty view written in one session with both corners loaded would carry the slow clock-to-output delays.
     - medium
     - Each view is written in its own session with one corner, from an SDC without a driving cell on clk.
     - Not covered yet. The views come after the routed macro.
   * - 30
     - Window codes read as absolute windows from 2^10 would have stretched the whole-circuit benches past signoff's limit, left every bit invalid at the benches' short window, and overflowed the counters at 2^13.
     - medium
     - `window[1:0]` shortens the longest window (WINDOW_LOG2) by 0, 1 or 2 octaves, code 3 acting as code 2, and the count floor takes the same shift. The d_cosim benches drive code 0.
     - The logic bench (row logic_bench): for every code the clocks between the window request edges and the floor's boundary in both signs, code 3 and code 0 at a 20 MHz clock with 250 and 249 MHz rings and no carry, and a window change while busy that waits for the next start. The reset test with the window driven. The planted fault window_floor_unshifted fails the bench.
   * - 31
     - The model's flip row could only test its fit, because the residual factor came from the twenty samples that the row then compared with; on 80 other seeds the model's worst point was about 37% under the transistors.
     - high
     - The row holds the model against samples that set none of its parameters, and no stated flip share sits below the transistor runs of its corner.
     - Not covered yet. The model_flip_share row still compares with the samples that set the factor.
   * - 32
     - At ss with low resistors and capacitors, 1.98 V and -40 C, the highest stage input stood 0.105 V above VDD 200 ns after a disable, over the project's 0.1 V; the crossings took that corner at 1.62 V only.
     - medium
     - CHAIN_EN_B now rises through two 0.42/2 um pfets in series, drawn in every controller slice with the outline and pins unchanged, and the crossings take each process and passive corner at both supply ends (design notes, failure 25). At the bench's stop phase the highest input is 0.087 V at that crossing; over eight stop phases stage 0 still reaches 0.1016 V, through its 2.52 um pull-up, and that stands in the pending list (overshoot_stop_phase).
     - The powerdown_overshoot row of studies/crossings.toml at ss_lowrc_cold_high (`make crossings`, recorded in the design notes) and the powerdown_overshoot row of signoff/aro_puf.toml at every corner in CI. The stop-phase sweep is a recorded run outside CI.
   * - 33
     - The idle bench's 40 ns enable ended before the ring's third rising clock edge at ff with high resistors and capacitors, 1.62 V and 125 C, so its run check failed and the idle row there was not measured.
     - medium
     - The idle bench's enable lasts 90 ns, as the powerdown bench's does, which leaves 22.6 ns from the third rising edge to the disable at ss_cold with wire resistance, the slowest ring.
     - The idle_current row of studies/crossings.toml at both hot ff crossings (1.272 and 2.347 uA), recorded in the design notes, and the idle bench's run check in benches/post.py (tests/test_post.py).
   * - 34
     - No grid above the macro could join it: the flow's abstract obstructs met4 and met5 over the whole face, and Magic wrote VDD and VSS as signal pins, because the kit's start-up names only VPWR and VGND as supplies.
     - high
     - The core's LEF is written by Magic with VDD and VSS marked as power and ground and with each inner shape as its own obstruction, so met5 is obstructed over the array only and the met4 supply bars stay free (core document, LEF). The macro's abstract, written without bloat, and the root's PDN script come with the routed macro and the root.
     - layout/write_lef.py fails unless VDD and VSS come out as USE POWER and USE GROUND and each signal pin with its direction; tests/test_write_lef.py (both directions in both orders, a pin that is not drawn must fail). The lef check of signoff/aro_core.toml. The via4 count on each supply pin and the root's LVS match come with the macro and the root.
   * - 35
     - A planted clock swap aimed at the response bench would add 32 to 46 CPU minutes to CI.
     - high
     - A short wiring bench of its own at tt, through the macro top, takes the fault.
     - Not covered yet. The wiring bench comes with the routed macro.
   * - 36
     - A configuration under signoff/ runs in CI whole, so one that is too long for CI cannot sit there.
     - medium
     - Configurations that CI does not run sit in studies/, each run by a make target whose runs are recorded: the array with its wire resistance (studies/aro_puf_rc.toml, `make resistance`) and the crossings (studies/crossings.toml, `make crossings`). The root's configuration goes there too unless a timed run fits it into CI.
     - The README's list of what CI runs and what the studies are. The root's timed run comes with the root.
   * - 37
     - Nothing would hold the behavioural view to the model that signs off.
     - medium
     - The view's table is an export of the model that the model bench reads back, held by a project row.
     - Not covered yet. The views come after the routed macro.
   * - 38
     - A root enrollment test that requires two reads to be equal would fail for a view that flips as the model says.
     - medium
     - The view draws a per-read counter phase, and the test requires only the bits kept at margin 9 to be equal.
     - Not covered yet. The views and the root come after the routed macro.
   * - 39
     - The two rings of a pair interact: on the extracted core, 0.2 fF on one stage of ring 6 slowed it by 0.014% and sped ring 7 by 0.011%, which a model of independent rings cannot carry.
     - medium
     - The interaction is measured by isolating runs and carried in the model or shown negligible at every extreme.
     - Not covered yet. No run here has isolated its path.
