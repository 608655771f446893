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

Figures from the CI run of `.ci/run` in a clean clone of commit 633096b, with an empty HOME (verdicts: aro_array SIGNOFF PASS, aro_puf SIGNOFF OPEN). The ring array is drawn by layout/aro_array.py, passes DRC (the kit's KLayout deck and Magic) with no error and matches its schematic in LVS, and every core bench simulates its extracted netlist (capacitance only). The controller, multiplexer and buffers are schematics with junction areas and estimated wire loads, and the mismatch row simulates two schematic rings, as the specification states. The per-corner values are in the datasheet.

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
| Counter clock edges against the selected ring's own tap | at most 1 edge | 0 | every corner | extracted array | met (own row) |
| Swap of a pair's rings, with one ring of each pair slowed | at most 1 edge | 1 | tt | extracted array | met (own row) |
| T_settle over chain settling, both enables | at least 2 | 2.23 | ss_cold | extracted array | met (own row) |
| Systematic pair offset of all eight pairs, 2 fF more on OUT_A | at most 0.02% | 0.013% | tt | extracted array | met (own row) |
| Stability, uniqueness, stretch rows, model agreement | see specification | none | | model | not built, pending |
| Logic bench, reset test, flow routing and slack | see specification | none | | logic | not built, pending |

Both planted faults of this tree are caught: a pull-up drawn without its lvt implant fails LVS of the array, and a multiplexer that swaps the two rings of pair 3 fails the pair swap row.

`make flips`, run outside CI on commit 072aff5 (before the stage 0 pull-up was widened), measures the pair difference of 60 fixed-seed samples at tt process at enrollment and at the four supply and temperature extremes. The residual drift is at most 0.083% of frequency (at 1.62 V and -40 C), against a pair sigma of 1.86%, which gives a Gaussian flip share of at most 1.23% before ageing. The crossings of the devices' and the passives' corners (`make crossings`) met every row. Both runs are recorded in the design notes.

The whole CI run took 25 minutes 35 seconds of wall time and 138 CPU minutes on 8 cores (the user and system time of every process that it started). That is above the plan's 120 CPU minutes, and the row ci_cpu stands in signoff/pending: the system and response benches, whose windows, corners and samples the plan sets, take 83 of those minutes, because every time step of the oscillating rings solves the whole macro with its extracted array. The design notes (failure 8) record the three attempts that brought the run down from 206 CPU minutes (commit 5e544b9): device bypass in the benches that count edges, longer steps in the benches that wait on idle rings, and solver settings that did not help. The same commit's CI, run again in a clean clone with every process held to 2 cores (taskset), exited 0 with the same verdicts and figures after 71 minutes 29 seconds of wall time and 137 CPU minutes, inside CI's limit of 120 minutes. The CI run of commit 5c7da4d, whose layout differs only in where the shield is tied to the VSS plane, also exited 0 with the same verdicts, and every figure within 0.0013 V, 0.002 MHz and 0.002 uA of the table. It took 30 minutes 30 seconds and 175 CPU minutes, because the machine ran the same decks about 30% slower that day: a mismatch sample with the same 25,767 iterations spent 16.0 against 12.1 seconds evaluating devices. The table gives the CPU time of each bench, from the CPU seconds that each ngspice run prints.

| Configuration | Bench | Runs | CPU minutes | CPU seconds a run |
|---|---|---|---|---|
| aro_array | array_powerdown | 5 corners | 3.8 | 34 to 77 |
| aro_puf | powerdown | 5 corners | 4.2 | 33 to 98 |
| aro_puf | wakeup | 5 corners and 3 samples at ss_cold | 18.5 | 127 to 159 |
| aro_puf | mismatch | 30 samples at tt | 8.3 | 15 to 19 |
| aro_puf | active | tt | 1.4 | 83 |
| aro_puf | idle | ff_hot | 0.6 | 36 |
| aro_puf | offset | tt | 11.0 | 663 |
| aro_puf | swap | tt | 3.4 | 206 |
| aro_puf | swap, planted fault mux_pair_swap | tt | 4.1 | 246 |
| aro_puf | system | 5 corners | 38.1 | 270 to 704 |
| aro_puf | response | 3 samples at tt | 44.5 | 848 to 914 |

## Commands

You need ngspice 45 with d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts with Yosys and KLayout (found through `FLOW_HOME`), the SKY130 kit (found through `PDK_ROOT`), Python 3 with NumPy, pytest and gdstk, and `signoff`, the project's sign-off command, which runs Magic, Netgen and KLayout for the drawn array. `signoff` holds every figure to the specification and ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), and CI prints that list.

| Command | What it runs |
|---|---|
| `make` | Builds the sequencer and the layout, runs every bench at the typical corner in one parallel `signoff sim` call and the idle bench at ff_hot, and prints one results table (about 15 minutes on 8 cores) |
| `make test` | The CI job: the project's own tests, then `signoff run signoff/aro_array.toml` and `signoff run signoff/aro_puf.toml`, each whole, at every corner and mismatch sample |
| `make signoff` | The whole sign-off alone |
| `make tables` | Regenerates the device sizing tables |
| `make plots` | Redraws the datasheet's wake-up and model plots from the last sign-off run (needs matplotlib) |
| `make datasheet` | Writes doc/datasheet.md from the last sign-off run (`SPEC` and `RUN_NAME` name another run) |
| `make layout` | Draws the ring array into build/layout/aro_array.gds |
| `make layout-plot` | Redraws doc/aro_array.png from the GDS (needs klayout's Python module, found through `PYTHON_EXE`) |
| `make flips` | Measures response flips on transistors at tt process, 60 fixed-seed samples at enrollment and the four supply and temperature extremes (outside CI) |
| `make crossings` | Runs the wakeup, powerdown and mismatch benches at corners that cross the devices' and the passives' corners (outside CI) |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: aro_ring, aro_array, aro_mux, aro_buffer, aro_ctrl and aro_periphery, which holds the controller, multiplexer and buffers that the testbenches place beside the array |
| logic/ | aro_seq, aro_counter and the d_cosim top |
| model/ | The response model (aro_puf.py) and its bench, which fits it to the extracted array at each corner |
| flow/ | The OpenROAD flow settings, constraints and script for the sequencer |
| benches/ | Plain ngspice decks, one for each row, their post-processing in Python, the logic testbenches and the flow bench |
| sizing/ | The gm/ID and delay table deck and its generator |
| layout/ | The gdstk script that draws the ring array, and its plot script |
| signoff/ | The sign-off configurations of the macro and of the drawn array, the copied locked limits and the pending list |
| doc/ | Datasheet, design notes, design review, sizing tables and the array layout |
| tests/ | pytest tests of the measurements, the model, the MOSFET budget and the logic, the planted faults (tests/faults) and the test inputs (tests/cases) |
