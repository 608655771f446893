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

Figures from the CI run of `signoff run signoff/aro_puf.toml` in a clean clone of commit d1ea123 (verdict SIGNOFF OPEN). Two earlier clean-clone runs of commits 26b0652 and 8d0bb96 gave the same figures to the last digit. Every analog figure is from the schematic, with transistors, junction areas and estimated wire loads, because the array is not drawn yet. The per-corner values are in the datasheet.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Power-down deficit, 200 ns after disable | at most 0.85 V | 0.585 V | ss_cold | schematic (the extracted array is not drawn yet) | met on the schematic |
| Wake-up time to the later first counter edge | at most 50 ns | 32.5 ns | ss_hot | schematic | met |
| Travelling edges after each enable, also after a 10 ns EN low | exactly 1 | 1 | every corner | schematic | met |
| Pair mismatch sigma, 30 fixed-seed samples | at least 0.5% | 1.86% | tt | schematic | met |
| Active current, two rings, multiplexer, buffers | at most 400 uA | 202 uA | tt | schematic | met |
| Idle current, 10 us after disable | at most 20 uA | 1.82 uA | ff_hot | schematic | met |
| Faster ring frequency | at most 250 MHz | 218 MHz | ff_cold | schematic | met |
| Counter result against ring edges in its window (system bench) | at most 1 count | 0 | every corner | schematic, with the sequencer in d_cosim | met |
| Response bit, counts and tie flag (three mismatch samples) | pass | pass | tt | schematic, with the sequencer in d_cosim | met |
| Systematic pair offset of all eight pairs, 2 fF more on OUT_A | at most 0.02% | 0.003% | tt | schematic | met (own row) |
| Counter clock edges against the selected ring's own tap | at most 1 edge | 0 | every corner | schematic | met (own row) |
| Stability, uniqueness, stretch rows, model agreement | see specification | none | | model | not built, pending |
| Logic bench, reset test, flow routing and slack | see specification | none | | logic | not built, pending |

The whole CI run took 16 minutes 4 seconds of wall time and 95 CPU minutes on 8 cores, of which the sign-off took 16 minutes. The costliest runs are the system bench (228 to 497 CPU seconds at each corner) and the response bench (595 to 650 CPU seconds for each sample), both above the plan's budget of 4 and 5 CPU minutes. A run on 2 cores was not made.

## Commands

You need ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with NumPy, pytest and gdstk, and `signoff`, the project's sign-off command, which runs Magic, Netgen and KLayout for the drawn array. `signoff` holds every figure to the specification and ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), and CI prints that list.

| Command | What it runs |
|---|---|
| `make` | Builds the sequencer for d_cosim and runs every bench at the typical corner, with the results table in build/signoff/aro_puf.sim.*/spec/table.md |
| `make test` | The CI job: the project's own tests, then `signoff run signoff/aro_array.toml` and `signoff run signoff/aro_puf.toml`, each whole, at every corner and mismatch sample |
| `make signoff` | The whole sign-off alone |
| `make tables` | Regenerates the device sizing tables |
| `make plots` | Redraws the datasheet's wake-up plot from the last sign-off run (needs matplotlib) |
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
| benches/ | Plain ngspice decks, one for each row, and their post-processing in Python |
| sizing/ | The gm/ID and delay table deck and its generator |
| layout/ | The gdstk script that draws the ring array, and its plot script |
| signoff/ | The sign-off configurations of the macro and of the drawn array, the copied locked limits and the pending list |
| doc/ | Datasheet, design notes, design review, sizing tables and the array layout |
| tests/ | pytest tests of the measurements, the MOSFET budget and the logic |
