# athwart-ring: aging-resistant ring-oscillator PUF macro for SKY130

athwart-ring is a hard macro that gives an 8-bit physical unclonable function response from sixteen aging-resistant ring oscillators (AROs) on SKY130. Sixteen macros tiled side by side give the 128-bit root of a device key. Each ring stage has a transmission gate between its inverters. While the macro idles these gates are open, an nfet_01v8_lvt pull-up holds every inverter input near VDD less a threshold, and a per-ring footer is off, so no PMOS gate of a ring sits at a DC zero and NBTI cannot erode the response over the years. The technique and its metrics come from "ARO-PUF: An Aging-Resistant Ring Oscillator PUF Design" (Rahman, Forte, Fahrny, Tehranipoor, Design, Automation and Test in Europe, 2014), Section III.A.

```
 clk rst_n start single pair margin window    response invalid weak_mask busy done count_a count_b
   |                                                   ^
 +-v---------------------------------------------------+-------+
 | aro_seq (SystemVerilog): pair loop, handshake, counters A, B |
 +--+-----------------------------------------^----------^-----+
    | EN, PAIR[2:0]                           | CLK_A    | CLK_B
 +--v-----------+                        +----+---+  +---+----+
 | aro_ctrl     |                        | buffer |  | buffer |
 +--+--------+--+                        +----^---+  +---^----+
    |        | SEL[7:0], SEL_B[7:0], PARK     | OUT_A    | OUT_B
    |        +-------------------------> +----+----------+----+
    | CHAIN_EN, CLOSE_EN                 | aro_mux (two 8:1)  |
    | and complements, per pair          +---------^----------+
 +--v-----------------------------------+          | TAP[15:0], one NOR gate per ring
 | aro_array: 16 AROs in 8 pairs        +----------+
 +--------------------------------------+
```

## Results

Figures from the CI run of `.ci/run` in a clean clone of commit 8b61a67, with an empty HOME, on the machine's 8 free cores (exit 0, 25 minutes 1 second, 139.3 CPU minutes). aro_array, aro_periphery, aro_core and aro_puf each gave SIGNOFF PASS. Every block of the analog core is drawn: the ring array, the multiplexer, the buffers and the controller each pass DRC (the kit's KLayout deck and Magic) with no error and match their schematics in LVS, and the four are assembled into one drawn block, the core, which passes DRC, LVS and signoff's LEF check on its own. Every bench of the macro simulates the four extracted netlists (capacitance only), with the wires between the blocks as estimated loads, each no lower than the assembled core's extraction gives for its net (periphery document). In the Source column, "extracted core" means these four blocks extracted, and "core extracted whole" the assembled core. The mismatch row simulates two schematic rings, as the specification states. The model's rows come from the model bench, which fits the response model to the extracted array at each corner. The per-corner values are in the datasheet.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Power-down deficit, 200 ns after disable, whole core | at most 0.85 V | 0.663 V | ss_cold | extracted core | met |
| Power-down deficit, array alone (aro_array configuration) | at most 0.85 V | 0.620 V | ss_cold | extracted array, kit inverters as drivers | met |
| Highest stage input above VDD, 200 ns after disable | at most 0.1 V | 0.071 V | tt | extracted core | met (own row) |
| Wake-up time to the later first counter edge | at most 50 ns | 35.7 ns | ss_cold | extracted core | met |
| Travelling edges after each enable, also after a 10 ns EN low | exactly 1 | 1 | every corner, and 3 mismatch samples at ss_cold (own row) | extracted core | met |
| Pair mismatch sigma, 30 fixed-seed samples | at least 0.5% | 2.06% | tt | schematic rings | met |
| Active current, two rings, multiplexer, buffers | at most 400 uA | 378 uA | tt | extracted core | met |
| Idle current, 10 us after disable | at most 20 uA | 2.35 uA | ff_hot | extracted core | met |
| Faster ring frequency | at most 250 MHz | 190.8 MHz | ff_cold | extracted core | met |
| Counter result against ring edges in its window (system bench) | at most 1 count | 0 | every corner | extracted core, sequencer in d_cosim | met |
| Response bit, counts and tie flag (three mismatch samples) | pass | pass | tt | extracted core, sequencer in d_cosim | met |
| Stability, mean flipped bits against enrollment at 1.8 V and 25 C, 1,000 chips | at most 6% | 1.00% | ss_hot | model | met |
| Stability, stretch | at most 3% | 1.00% | ss_hot | model | met (stretch) |
| Stability after the ten-year NBTI shift (mission profile: ten years at 1.98 V and 125 C, 23% active), stretch | at most 6% | 1.46% | ss_hot | model | met (stretch) |
| Uniqueness, mean inter-chip Hamming distance | 45 to 55% | 49.993 to 50.006% | every corner | model | met |
| Model against transistors, each sample ring's frequency from its own draws at the corner's own supply and temperature, 20 samples | at most 2% | 0.72% | ss_cold | model against extracted array | met |
| Logic bench failures, 64 cases | 0 | 0 | once | logic in Icarus | met |
| Unknown output bits after reset, CLK_A and CLK_B idle | 0 | 0 | once | logic in Icarus | met |
| Detailed-route violations of the sequencer | 0 | 0 | once | OpenROAD flow, sky130hd | met |
| Setup and hold slack at the slow corner (ss_n40C_1v60, 5% derate) | at least 0 | 0.688 and 0.693 ns | once | OpenROAD flow, sky130hd | met |
| Setup and hold slack at the fast corner (ff_n40C_1v95, 5% derate) | at least 0 | 3.060 and 0.208 ns | once | OpenROAD flow, sky130hd | met |
| Counter clock edges against the selected ring's own tap | at most 1 edge | 0 | every corner | extracted core | met (own row) |
| Swap of a pair's rings, with one ring of each pair slowed | at most 1 edge | 0 | tt | extracted core | met (own row) |
| T_settle over chain settling, both enables | at least 2 | 2.38 | ss_cold | extracted core | met (own row) |
| Systematic pair offset of all eight pairs, 2 fF more on OUT_A | at most 0.02% | 0.0056% | tt | extracted core | met (own row) |
| RMS error of the model's pair-difference drift against 20 transistor samples | at most 0.05% | 0.0481% | ss_hot | model against extracted array | met (own row) |
| Model's flip share at each extreme against the samples' Gaussian share, in units of 30% of it | at most 1 | 0.31 | tt | model against extracted array | met (own row) |
| Kept-bit flip share at margin 9, worst over the grid, fresh or aged, stretch | at most 0.1% | 0.093% | ss_cold | model | met (stretch, own row) |
| Bits masked at margin 9, stretch | at most 10% | 7.4% | ff_cold | model | met (stretch, own row) |
| Multiplexer: tap 2p against tap 2p+1 capacitance, pair p selected | at most 0.03 fF | 0.0066 fF | ff_cold | extracted multiplexer (aro_periphery) | met (own row) |
| Multiplexer: tap 2p to OUT_A against tap 2p+1 to OUT_B delay | at most 1 ps | 0.42 ps | ss_cold | extracted multiplexer (aro_periphery) | met (own row) |
| Buffer: 10-90% edge into a counter clock pin and 50 fF | at most 300 ps | 237 ps | ss_hot | extracted buffer (aro_periphery) | met (own row) |
| Controller: slowest wake edge of a pair's enables into the array's load | at most 0.5 ns | 0.488 ns | ss_hot | extracted controller (aro_periphery) | met (own row) |
| Controller: T_settle | 20 to 25 ns | 23.68 ns | ss_cold | extracted controller (aro_periphery) | met (own row) |
| Core: later first counter edge after EN, pair 7 | at most 50 ns | 34.95 ns | ss_cold | core extracted whole (aro_core) | met (own row) |
| Core: faster ring frequency of pair 7 | at most 250 MHz | 190.8 MHz | ff_cold | core extracted whole (aro_core) | met (own row) |

The core's own row and the macro's wake-up row tell what the estimated wires between blocks leave out. At ss_cold the core extracted whole wakes pair 7, whose selects run furthest, in 34.95 ns, and the macro's benches, with the four blocks extracted apart and the estimated wires, wake pair 6 in 35.66 ns, so the estimates err on the slow side. At ff_cold both give 190.8 MHz.

## The assembled core

![The assembled core without its met3 plane](doc/aro_core.png)

The array, the multiplexer, the buffers and the controller are placed by reference from their own GDS files into one block of 242.52 by 123.63 um (layout/aro_core.py, `make layout`). The controller sits at the array's head, the multiplexer at its foot and the buffers at the multiplexer's outputs, and the selects and PARK run past the array's left side. EN, PAIR0 to PAIR2, CLK_A and CLK_B are met2 pins on the bottom edge, which faces the sequencer. VDD and VSS come out as met4 bars over the whole height at both side edges, with no MIM below and no met5 of the core above, so a macro grid lands on them with via4 from its met5 stripes; met5 must not cross the array, whose own met5 straps span it. Magic writes the LEF from the layout, with VDD and VSS as power and ground pins and the met5 over the array as obstruction. The core document gives the floorplan, the pins and the wires between the blocks, and signoff/aro_core.toml signs it off with one row of its own at every corner.

## Window mode

The sequencer's `window[1:0]`, latched at `start`, shortens the window by 0, 1 or 2 octaves below 2^WINDOW_LOG2 clocks (code 3 acts as code 2), and the count floor of `invalid` takes the same shift. The model bench counts the same chips over each window. From the model bench of the CI run of commit 8b61a67, with the active current of its tt run:

| Code | Window | Response at 50 / 20 MHz | Energy a bit at 50 MHz | Worst flips, fresh / aged | Kept-bit flips at margin 9 | Margin that keeps kept-bit flips within 0.1%, bits masked |
|---|---|---|---|---|---|---|
| 0 | 4096 clocks | 657 / 1643 us | 55.9 nJ | 1.00 / 1.46% | 0.093% | 9, 7.4% |
| 1 | 2048 clocks | 329 / 824 us | 28.0 nJ | 1.03 / 1.49% | 0.197% | 8, 14.8% |
| 2 and 3 | 1024 clocks | 166 / 414 us | 14.1 nJ | 1.06 / 1.56% | 0.353% | 8, 13.8% |

Each flip figure is the worst over the five corners and the grid of supply and temperature. A response bit at code 2 costs a quarter of the energy of code 0. The shorter count hardly moves the unmasked flips (1.00 to 1.06% fresh), but at margin 9 the kept bits of codes 1 and 2 flip two to four times the goal of 0.1%, and margin 8, which holds that goal, masks 14 to 15% of the bits, over the goal of 10% (datasheet, Window mode). Code 0 at margin 9 is the choice for the key root; a shorter code suits a response that is read often and can spare the masked bits.

## Faults and open items

All seven planted faults of this tree are caught in that run: a pull-up drawn without its lvt implant fails LVS of the array; two tap tracks crossed between the array and the multiplexer of the assembled core (rings 5 and 6) fail LVS of the core; a multiplexer whose schematic and drawing both swap the two rings of pair 3 fails the pair swap row; a controller whose schematic and drawing both drive pair 3's CHAIN_EN_B from its decoder output fails the power-down row (1.669 V at ss_cold and 1.104 V at ff_cold); a sequencer with its compare inverted fails the logic bench (47 failures); a margin compare that shifts the larger count by one more than the margin fails it (5 failures); and a count floor left at the longest window's value whatever the window code fails it (6 failures). The first clean-clone run of this work, on commit 521c412, missed the controller fault, because the powerdown bench took a faulty stage input below VSS for a missing probe (design notes, failure 26).

Outside CI, with the array's wire resistance extracted as well (`make resistance`, studies/aro_puf_rc.toml, design notes, failures 14, 18 and 19, on the tree of commit f892699), the wake-up, power-down and pair offset rows held (pair offset 0.0132% at pair 6), and the ring ran 9 to 12% slower than in the table; that study was not repeated on this controller. One of the three mismatch samples at ss_cold then gave T_settle over chain settling of 1.988, below the plan's 2 (wakeup_margin_mismatch in signoff/pending, with three attempts). The crossings of process, passives, supply and temperature (`make crossings`, studies/crossings.toml, each process and passive corner at both supply ends) hold every row at the bench's stop phase (design notes, failure 25 and Crossings of the ranges); over eight stop phases stage 0 still stands 0.1016 V above VDD at two crossings (overshoot_stop_phase). The supply's switching drop (30.7 mV against a goal of 5 mV) and the CPU total (ci_cpu) stand open too.

The jitter, from .noise and so an estimate, is 1.6 to 10.7 ps (ff_cold to ss_hot) of period jitter, which over a window of 4,096 clocks at 50 MHz is under 0.1 count. In the CI run of commit 8b61a67, the model bench compares its predicted drift with 20 transistor samples of the extracted array at every corner (0.045 to 0.048% RMS, against the row's 0.05%), and takes the residual drift at each extreme from them as a measured parameter; the datasheet gives the model beside the samples at every extreme, and beside the recorded `make flips` result at tt. The sequencer's margin mode marks weak bits in `weak_mask`; at the recommended margin of 9 the model masks 5.6 to 7.4% of the bits and its kept bits flip at most 0.093%, and the datasheet gives the 128-bit key error from which a fuzzy extractor is sized.

The CI of commit e631906 and that of commit 552bc97, whose array alone was drawn, ran side by side in clean clones on the same machine on the same day, each held to 3 of the 8 cores, while two single-core ngspice runs outside CI used two others. Commit 552bc97 took 58 minutes 24 seconds of wall time and 161.6 CPU minutes (the user and system time of every process that it started); commit e631906 took 67 minutes 1 second and 181.3 CPU minutes, 12.2% more, over the 10% that the drawn periphery may add. The longer enables of the wakeup, powerdown and active benches, which give the slowest ring with wire resistance its edges (design notes, failure 15), add 22%, 29% and 13% of time steps to those benches; the periphery's own configuration adds 3.2 CPU minutes; and the time of a step of the whole-core benches rose by 4 to 15%. The mismatch bench, whose deck and steps are the same in both and which holds no periphery, took 24% longer a step in the later run, so part of the difference is the machine's. Earlier runs of this machine varied from 136 to 230 CPU minutes for the same iterations. No attempt has recovered the excess yet, and the row ci_cpu stands in signoff/pending with the attempts of the design notes (failure 8). The CI run of commit 59e14f0, whose slice is 13% wider and whose model bench shifts the stage nfets further, took 212.3 CPU minutes (user and system time) in 37 minutes 1 second on 8 cores while up to eight single-core ngspice runs outside CI shared the machine; it was not run beside commit 552bc97, so it is not a like-for-like figure and the table keeps the side-by-side pair. The CI run of commit 35a84ff, whose model bench simulates twenty transistor samples at each corner (248 to 346 CPU seconds a corner, against the plan's 6 minutes), took 151.8 CPU minutes in 24 minutes 1 second on 8 free cores, 145.5 of them in ngspice. It was not run beside commit 552bc97 either; the response, system and offset benches, whose circuits did not change, took 26 to 31% less CPU than in the run of commit e631906, so the machine was faster that day and this figure is not like-for-like. The table gives each bench's CPU time, from the CPU seconds that each ngspice run prints (tools/ci_cpu.py); the flow's figure is the user and system time of its processes.

The CI run of commit 8b61a67, which adds the assembled core's configuration, the window cases and their planted fault, took 139.3 CPU minutes (user and system time) in 25 minutes 1 second on 8 free cores, 133.3 of them in ngspice. It was not run beside an older commit, so it is not a like-for-like figure either; its response, system and model benches, whose circuits changed little, took 8 to 13% less CPU than in the run of commit 35a84ff. Each configuration was run once more alone in the same clone after CI, with the same verdicts: aro_array took 3.5 CPU minutes, aro_periphery 2.9 and aro_core 6.7, inside the core's budget of 8, so aro_puf took about 126 of the total. Run apart there with `--only`, the core's DRC (KLayout deck and Magic) took 12.2 CPU seconds, its LVS 7.2, its extraction 6.6 and its LEF check 2.3; the array's DRC, LVS and extraction 11.5, 6.1 and 5.8, and the periphery's 6.0, 3.6 and 3.3.

| Configuration | Bench | Runs | CPU minutes, 552bc97 | CPU minutes, e631906 | CPU seconds a run, e631906 | CPU minutes, 35a84ff | CPU minutes, 8b61a67 |
|---|---|---|---|---|---|---|---|
| aro_array | array_powerdown | 5 corners | 3.1 | 3.6 | 30 to 78 | 2.9 | 2.5 |
| aro_array | planted fault pullup_without_lvt (LVS only) | LVS | no ngspice run | no ngspice run | | no ngspice run | no ngspice run |
| aro_periphery | periphery_aro_mux | 5 corners | | 1.1 | 11 to 15 | 1.1 | 1.0 |
| aro_periphery | periphery_aro_buffer | 5 corners | | 0.1 | 1 | 0.1 | 0.1 |
| aro_periphery | periphery_aro_ctrl | 5 corners | | 2.0 | 23 to 25 | 2.0 | 1.9 |
| aro_puf | active | tt | 1.1 | 1.7 | 105 | 1.4 | 1.0 |
| aro_puf | flow | once | 3.4 | 3.3 | 196 | not measured | not measured |
| aro_puf | idle | ff_hot | 0.6 | 0.7 | 41 | 0.6 | 0.8 |
| aro_puf | logic | once | not counted (Icarus) | not counted (Icarus) | | not counted (Icarus) | not counted (Icarus) |
| aro_puf | mismatch | 30 samples at tt | 7.1 | 8.8 | 15 to 20 | 8.0 | 6.9 |
| aro_puf | model | 5 corners | 20.1 | 21.9 | up to 206 | 24.9 | 22.8 |
| aro_puf | offset | tt | 10.6 | 12.1 | 729 | 8.9 | 8.1 |
| aro_puf | powerdown | 5 corners | 3.5 | 4.9 | 33 to 128 | 5.4 | 4.3 |
| aro_puf | response | 3 samples at tt | 42.5 | 43.1 | 824 to 923 | 32.0 | 28.4 |
| aro_puf | swap | tt | 3.2 | 3.7 | 220 | 2.7 | 2.2 |
| aro_puf | system | 5 corners | 41.1 | 41.5 | 314 to 771 | 28.6 | 24.9 |
| aro_puf | wakeup | 5 corners and 3 samples at ss_cold | 16.0 | 22.0 | 117 to 205 | 19.7 | 16.9 |
| aro_puf | planted fault chain_b_from_decoder | powerdown, 5 corners | 5.2 | 7.1 | 43 to 156 | 4.7 | 4.5 |
| aro_puf | planted fault mux_pair_swap | swap, tt | 3.9 | 2.9 | 177 | 2.3 | 1.8 |
| aro_puf | planted fault seq_compare_inverted | logic, once | not counted (Icarus) | not counted (Icarus) | | not counted (Icarus) | not counted (Icarus) |
| aro_puf | planted fault margin_shift_off_by_one | logic, once | | | | not counted (Icarus) | not counted (Icarus) |
| aro_puf | planted fault window_floor_unshifted | logic, once | | | | | not counted (Icarus) |
| aro_core | core_wake | 5 corners | | | | | 5.1 (54 to 71 s a run) |
| aro_core | DRC, LVS, extraction and LEF check | once each | | | | | 0.5 (12.2, 7.2, 6.6 and 2.3 s) |
| aro_core | planted fault core_taps_crossed (LVS only) | LVS | | | | | no ngspice run |

`make`, tried in a clean clone of commit 76786c5 with its processes held to 6 cores, ran every bench at the typical corner in one `signoff sim` call and the idle bench at ff_hot, and printed one results table after 16 minutes 18 seconds.

## Commands

You need ngspice 45 with d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts with Yosys and KLayout (found through `FLOW_HOME`), the SKY130 kit (found through `PDK_ROOT`), Python 3 with pip, and `signoff`, the project's sign-off command, which runs Magic, Netgen and KLayout for the drawn blocks. `signoff` holds every figure to the specification and ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), and CI prints that list. The Python packages that the project imports are pinned in requirements.txt, and `make` and `make test` install them with pip when any is missing.

| Command | What it runs |
|---|---|
| `make` | Installs the Python packages, builds the sequencer, the four block layouts and the assembled core, runs every bench at the typical corner in one parallel `signoff sim` call and the idle bench at ff_hot, and prints one results table |
| `make test` | The CI job: the project's own tests, then `signoff run` on signoff/aro_array.toml, signoff/aro_periphery.toml, signoff/aro_core.toml and signoff/aro_puf.toml, each whole, at every corner and mismatch sample |
| `make signoff` | The whole sign-off alone |
| `make tables` | Regenerates the device sizing tables |
| `make plots` | Redraws the datasheet's wake-up and model plots from the last sign-off run |
| `make datasheet` | Writes doc/datasheet.md from the last sign-off run (`SPEC` and `RUN_NAME` name another run) |
| `make layout` | Draws the ring array, the multiplexer, the buffer and the controller, assembles them into the analog core, and writes the core's LEF with Magic, all into build/layout/ |
| `make layout-plot` | Redraws doc/aro_array.png, doc/aro_periphery.png and doc/aro_core.png from the GDS files (needs klayout's Python module, found through `PYTHON_EXE`) |
| `make flips` | Measures response flips on transistors at tt process, 60 fixed-seed samples at enrollment and the four supply and temperature extremes (outside CI) |
| `make crossings` | Runs the wakeup, powerdown, idle and mismatch benches at corners that cross the devices' and the passives' corners at both supply ends (studies/crossings.toml, outside CI) |
| `make core-wires` | Extracts the core and its four blocks and prints the wire capacitance between the blocks, net by net (tools/wire_table.py) |
| `make resistance` | Runs the supply drop, offset, wakeup and powerdown benches with the array's wire resistance extracted (studies/aro_puf_rc.toml, outside CI; the offset bench alone takes about two hours of one core) |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: aro_ring, aro_array, aro_mux, aro_buffer, aro_ctrl, aro_core (the four blocks joined as drawn, with no estimated wire) and aro_periphery, which holds the controller, multiplexer and buffers that the macro's testbenches place beside the array, with the wires between blocks as estimated loads |
| logic/ | aro_seq, aro_counter and the d_cosim top |
| model/ | The response model (aro_puf.py), its NBTI law (nbti.py) and its bench, which fits it to the extracted array at each corner |
| flow/ | The OpenROAD flow settings, constraints and script for the sequencer |
| benches/ | Plain ngspice decks, one for each row, their post-processing in Python, the supply drop bench, the logic testbenches and the flow bench |
| sizing/ | The gm/ID and delay table deck and its generator |
| tools/ | The results table, the datasheet and its plots, the core's wire table, `make flips`, the CPU count of a sign-off run by bench (ci_cpu.py) and the netlist copy with chosen nets' wire resistance shorted (short_resistors.py) |
| layout/ | The gdstk scripts that draw the ring array, the multiplexer, the buffer and the controller, the script that assembles them into the core, the LEF script that runs Magic, and the plot scripts |
| signoff/ | The sign-off configurations that CI runs whole: the macro (aro_puf), the drawn array, the drawn periphery and the assembled core; the copied locked limits and the pending list |
| studies/ | Configurations that CI does not run, each run by a make target whose runs are recorded: the crossings of the corners (`make crossings`) and the array with its wire resistance (`make resistance`) |
| doc/ | Datasheet, design notes, design review, sizing tables, the array, periphery, core and sequencer documents and their layout pictures |
| tests/ | pytest tests of the measurements, the layouts, the model, the MOSFET budget and the logic, the planted faults (tests/faults) and the test inputs (tests/cases) |
