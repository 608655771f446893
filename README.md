# athwart-ring: aging-resistant ring-oscillator PUF macro for SKY130

athwart-ring is a hard macro that gives an 8-bit physical unclonable function response from sixteen aging-resistant ring oscillators (AROs) on SKY130. Sixteen macros tiled side by side give the 128-bit root of a device key. Each ring stage has a transmission gate between its inverters. While the macro idles these gates are open, an nfet_01v8_lvt pull-up holds every inverter input near VDD less a threshold, and a per-ring footer is off, so no PMOS gate of a ring sits at a DC zero and NBTI cannot erode the response over the years. The technique and its metrics come from "ARO-PUF: An Aging-Resistant Ring Oscillator PUF Design" (Rahman, Forte, Fahrny, Tehranipoor, Design, Automation and Test in Europe, 2014), Section III.A.

```
 clk rst_n start single pair[2:0]    response[7:0] invalid[7:0] busy done count_a count_b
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

Figures from the CI run of `.ci/run` in a clean clone of commit 413446a, with an empty HOME (on all 8 cores). Both configurations gave SIGNOFF PASS. The ring array is drawn by layout/aro_array.py, passes DRC (the kit's KLayout deck and Magic) with no error and matches its schematic in LVS, and every core bench simulates its extracted netlist (capacitance only). The controller, multiplexer and buffers are schematics with junction areas and estimated wire loads, and the mismatch row simulates two schematic rings, as the specification states. The model's rows come from the model bench, which fits the response model to the extracted array at each corner. The per-corner values are in the datasheet.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Power-down deficit, 200 ns after disable, whole core | at most 0.85 V | 0.620 V | ss_cold | extracted array | met |
| Power-down deficit, array alone (aro_array configuration) | at most 0.85 V | 0.618 V | ss_cold | extracted array | met |
| Wake-up time to the later first counter edge | at most 50 ns | 33.3 ns | ss_hot | extracted array | met |
| Travelling edges after each enable, also after a 10 ns EN low | exactly 1 | 1 | every corner, and 3 mismatch samples at ss_cold (own row) | extracted array | met |
| Pair mismatch sigma, 30 fixed-seed samples | at least 0.5% | 2.06% | tt | schematic rings | met |
| Active current, two rings, multiplexer, buffers | at most 400 uA | 362 uA | tt | extracted array | met |
| Idle current, 10 us after disable | at most 20 uA | 1.85 uA | ff_hot | extracted array | met |
| Faster ring frequency | at most 250 MHz | 195.1 MHz | ff_cold | extracted array | met |
| Counter result against ring edges in its window (system bench) | at most 1 count | 0 | every corner | extracted array, sequencer in d_cosim | met |
| Response bit, counts and tie flag (three mismatch samples) | pass | pass | tt | extracted array, sequencer in d_cosim | met |
| Stability, mean flipped bits against enrollment at 1.8 V and 25 C, 1,000 chips | at most 6% | 1.81% | ff_hot | model | met |
| Stability, stretch | at most 3% | 1.81% | ff_hot | model | met (stretch) |
| Stability after the ten-year NBTI shift, stretch | at most 6% | 1.88% | ff_hot | model | met (stretch) |
| Uniqueness, mean inter-chip Hamming distance | 45 to 55% | 50.00 to 50.01% | every corner | model | met |
| Model against transistors, ring frequency at the corner's own supply and temperature | at most 2% | 0.23% | ss_cold | model against extracted array | met |
| Logic bench failures | 0 | 0 | once | logic in Icarus | met |
| Unknown output bits after reset, CLK_A and CLK_B idle | 0 | 0 | once | logic in Icarus | met |
| Detailed-route violations of the sequencer | 0 | 0 | once | OpenROAD flow, sky130hd | met |
| Setup and hold slack at the slow corner (ss_n40C_1v60, 5% derate) | at least 0 | 0.387 and 0.652 ns | once | OpenROAD flow, sky130hd | met |
| Setup and hold slack at the fast corner (ff_n40C_1v95, 5% derate) | at least 0 | 2.959 and 0.193 ns | once | OpenROAD flow, sky130hd | met |
| Counter clock edges against the selected ring's own tap | at most 1 edge | 0 | every corner | extracted array | met (own row) |
| Swap of a pair's rings, with one ring of each pair slowed | at most 1 edge | 1 | tt | extracted array | met (own row) |
| T_settle over chain settling, both enables | at least 2 | 2.23 | ss_cold | extracted array | met (own row) |
| Systematic pair offset of all eight pairs, 2 fF more on OUT_A | at most 0.02% | 0.013% | tt | extracted array | met (own row) |
| RMS error of the model's pair-difference drift against transistor samples | at most 0.05% | 0.043% | ff_hot | model against extracted array | met (own row) |

All four planted faults of this tree are caught: a pull-up drawn without its lvt implant fails LVS of the array, a multiplexer that swaps the two rings of pair 3 fails the pair swap row, a controller that drives pair 3's CHAIN_EN_B from its decoder output fails the power-down row (it also leaves the model's idle bias of pair 3 at its disabled levels), and a sequencer with its compare inverted fails the logic bench.

The jitter, from .noise and so an estimate, is 1.5 to 10.5 ps (ff_cold to ss_hot) of period jitter, which over a window of 4,096 clocks at 50 MHz is under 0.1 count. The model's own prediction at the four supply and temperature extremes at tt is beside the recorded `make flips` result in the datasheet. `make flips`, run outside CI on commit 072aff5, measured a residual drift of at most 0.083% of frequency on 60 transistor samples, and the model, on its drift comparison with two samples, is within 0.043% RMS of the transistors.

The whole CI run of commit 413446a took 38 minutes 3 seconds of wall time and 230 CPU minutes on 8 cores (the user and system time of every process that it started). The CI run of commit 954612c, whose benches differ only in the model's stage 0 role, took 27 minutes 24 seconds and 136 CPU minutes. The work was the same: the first response sample did the same 21,272 steps in 1,104 CPU seconds against 683, so the machine ran every ngspice run about 60% slower in the later run. Two runs of commit 4da3205, side by side on 6 and 2 cores, took 178 and 156 CPU minutes; the 2-core run took 79 minutes 11 seconds of wall time and exited 0 with both configurations at SIGNOFF PASS. The plan's 150 CPU minutes for the whole CI is met only on the faster machine state, and the row ci_cpu stands in signoff/pending with the attempts of the design notes (failure 8). The table gives each bench's CPU time in the run of commit 954612c, from the CPU seconds that each ngspice run prints (for the model bench, the elapsed time of its four single-thread ngspice runs; for the flow, the user and system time of its processes).

| Configuration | Bench | Runs | CPU minutes | CPU seconds a run |
|---|---|---|---|---|
| aro_array | array_powerdown | 5 corners | 2.8 | 23 to 65 |
| aro_array | planted fault pullup_without_lvt (LVS only) | LVS | 0.0 | seconds |
| aro_puf | active | tt | 1.2 | 69 to 69 |
| aro_puf | flow | once | 2.8 | 170 to 170 |
| aro_puf | idle | ff_hot | 0.6 | 33 to 33 |
| aro_puf | logic | once | 0.1 | under 10 s |
| aro_puf | mismatch | 30 samples at tt | 7.4 | 14 to 16 |
| aro_puf | model | 5 corners | 18.0 | 174 to 259 |
| aro_puf | offset | tt | 8.9 | 536 to 536 |
| aro_puf | powerdown | 5 corners | 3.3 | 24 to 80 |
| aro_puf | response | 3 samples at tt | 35.4 | 683 to 722 |
| aro_puf | swap | tt | 2.7 | 162 to 162 |
| aro_puf | system | 5 corners | 31.7 | 235 to 560 |
| aro_puf | wakeup | 5 corners and 3 samples at ss_cold | 14.9 | 100 to 137 |
| aro_puf | planted fault chain_b_from_decoder | powerdown, 5 corners | 3.9 | 23 to 70 |
| aro_puf | planted fault mux_pair_swap | swap, tt | 2.6 | 155 to 155 |
| aro_puf | planted fault seq_compare_inverted | logic, once | 0.1 | under 10 s |

`make`, tried in a clean clone of commit 76786c5 with its processes held to 6 cores, ran every bench at the typical corner in one `signoff sim` call and the idle bench at ff_hot, and printed one results table after 16 minutes 18 seconds.

## Commands

You need ngspice 45 with d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts with Yosys and KLayout (found through `FLOW_HOME`), the SKY130 kit (found through `PDK_ROOT`), Python 3 with pip, and `signoff`, the project's sign-off command, which runs Magic, Netgen and KLayout for the drawn blocks. `signoff` holds every figure to the specification and ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), and CI prints that list. The Python packages that the project imports are pinned in requirements.txt, and `make` and `make test` install them with pip when any is missing.

| Command | What it runs |
|---|---|
| `make` | Installs the Python packages, builds the sequencer and the four layouts, runs every bench at the typical corner in one parallel `signoff sim` call and the idle bench at ff_hot, and prints one results table |
| `make test` | The CI job: the project's own tests, then `signoff run` on signoff/aro_array.toml, signoff/aro_periphery.toml and signoff/aro_puf.toml, each whole, at every corner and mismatch sample |
| `make signoff` | The whole sign-off alone |
| `make tables` | Regenerates the device sizing tables |
| `make plots` | Redraws the datasheet's wake-up and model plots from the last sign-off run |
| `make datasheet` | Writes doc/datasheet.md from the last sign-off run (`SPEC` and `RUN_NAME` name another run) |
| `make layout` | Draws the ring array, the multiplexer, the buffer and the controller into build/layout/ |
| `make layout-plot` | Redraws doc/aro_array.png and doc/aro_periphery.png from the GDS files (needs klayout's Python module, found through `PYTHON_EXE`) |
| `make flips` | Measures response flips on transistors at tt process, 60 fixed-seed samples at enrollment and the four supply and temperature extremes (outside CI) |
| `make crossings` | Runs the wakeup, powerdown and mismatch benches at corners that cross the devices' and the passives' corners (outside CI) |
| `make resistance` | Runs the supply drop, offset, wakeup and powerdown benches with the array's wire resistance extracted (signoff/resistance/aro_puf_rc.toml, outside CI, about an hour on 8 cores) |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: aro_ring, aro_array, aro_mux, aro_buffer, aro_ctrl and aro_periphery, which holds the controller, multiplexer and buffers that the testbenches place beside the array |
| logic/ | aro_seq, aro_counter and the d_cosim top |
| model/ | The response model (aro_puf.py) and its bench, which fits it to the extracted array at each corner |
| flow/ | The OpenROAD flow settings, constraints and script for the sequencer |
| benches/ | Plain ngspice decks, one for each row, their post-processing in Python, the supply drop bench, the logic testbenches and the flow bench |
| sizing/ | The gm/ID and delay table deck and its generator |
| layout/ | The gdstk scripts that draw the ring array, the multiplexer, the buffer and the controller, and their plot scripts |
| signoff/ | The sign-off configurations of the macro, the drawn array and the drawn periphery, the copied locked limits and the pending list; signoff/resistance/ holds the configuration with the array's wire resistance, which CI does not run |
| doc/ | Datasheet, design notes, design review, sizing tables, the array and periphery documents and their layout pictures |
| tests/ | pytest tests of the measurements, the layouts, the model, the MOSFET budget and the logic, the planted faults (tests/faults) and the test inputs (tests/cases) |
