# Sequencer logic

The sequencer `aro_seq` measures the eight disjoint ring pairs of the macro in turn and returns one response bit, one invalid flag and one weak mark for each pair. Pair p compares ring 2p (counter A) against ring 2p+1 (counter B). It runs on the system clock `clk`, except for the two counters in `aro_counter`, which are clocked by the buffered ring outputs `CLK_A` and `CLK_B`. The sources are `logic/aro_seq.sv` and `logic/aro_counter.sv`. The top `logic/aro_seq_cosim.sv` wraps the sequencer for d_cosim in ngspice.

## Ports

| Port | Direction | Width | Domain | Function |
|---|---|---|---|---|
| `clk` | in | 1 | | System clock, 20 to 50 MHz at WINDOW_LOG2 = 12 |
| `rst_n` | in | 1 | async | Active-low reset of every flop in both domains |
| `start` | in | 1 | clk | Starts an evaluation when sampled high in idle, ignored while `busy` |
| `single` | in | 1 | clk | Evaluates only `pair` instead of all eight pairs, latched at `start` |
| `pair` | in | 3 | clk | Pair for a `single` evaluation, latched at `start` |
| `margin` | in | 4 | clk | Margin k of the weak mark, latched at `start`, 0 marks no bit weak |
| `window` | in | 2 | clk | Window code, latched at `start`, 0 for the longest window (see Window mode) |
| `CLK_A` | in | 1 | ring A | Buffered output of the even ring of the selected pair |
| `CLK_B` | in | 1 | ring B | Buffered output of the odd ring of the selected pair |
| `EN` | out | 1 | clk | Enable to the analog controller |
| `PAIR` | out | 3 | clk | Selected pair, changed only while `EN` is low |
| `busy` | out | 1 | clk | High from the clock after an accepted `start` until the evaluation ends |
| `done` | out | 1 | clk | Goes high with the fall of `busy` and stays high until the next accepted `start` |
| `response` | out | 8 | clk | Bit p is 1 when count A exceeded count B for pair p |
| `invalid` | out | 8 | clk | Bit p marks response bit p as unusable |
| `weak_mask` | out | 8 | clk | Bit p marks response bit p as weak at margin k |
| `count_a` | out | 16 | clk | Count A of the last evaluated pair |
| `count_b` | out | 16 | clk | Count B of the last evaluated pair |

The results hold until the next accepted `start`. That `start` clears `response` and `weak_mask` to 0 and sets every `invalid` bit, and each evaluated pair then writes its own three bits. After a `single` evaluation the seven pairs that were not measured therefore read invalid and not weak. After reset `response` and `weak_mask` are 0, `invalid` is 0xFF and both counts are 0.

Because `start` is sampled as a level in idle, a `start` still high when `done` rises begins a new evaluation at once. Drive it as a pulse of one or a few clocks.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| `WINDOW_LOG2` | 12 | The longest window request, held for 2^WINDOW_LOG2 clocks at window code 0 |
| `FLOOR` | 2^(WINDOW_LOG2-2) | Counts below this value mark the pair invalid at window code 0 |
| `TIMEOUT` | 64 | Clocks allowed for each half of the handshake |

The slowest expected count comes from a 50 MHz ring against a 50 MHz clock, which is the window length in clocks, and the floor is a quarter of it (1,024 at WINDOW_LOG2 = 12 and code 0, 4 at WINDOW_LOG2 = 4 and code 0).

## Window mode

The `window` code shortens the window by 0, 1 or 2 octaves below 2^WINDOW_LOG2 clocks, and code 3 acts as code 2. The floor of the invalid flag takes the same shift, 2^(WINDOW_LOG2 - 2 - shift). The code is latched at `start` with `margin`, so a change while `busy` takes effect at the next `start` and every pair of one evaluation uses the same window.

| Code | Shift | Window at WINDOW_LOG2 = 12 | Floor | Eight-pair response at 50 MHz | Eight-pair response at 20 MHz |
|---|---|---|---|---|---|
| 0 | 0 | 4,096 clocks | 1,024 | 657 us | 1.64 ms |
| 1 | 1 | 2,048 clocks | 512 | 329 us | 824 us |
| 2 | 2 | 1,024 clocks | 256 | 166 us | 414 us |
| 3 | 2 | 1,024 clocks | 256 | 166 us | 414 us |

An eight-pair response takes 8 x (window + 11) clocks from the edge that samples `start` to the edge that raises `done`, that is 32,856, 16,472 and 8,280 clocks, and the times in the table follow from these counts. A ring near 45 MHz against a 50 MHz clock can add one clock of DRAIN to each pair, which is under 0.1% of the time.

No code can overflow the 16-bit counters within the supported clock range. At a 20 MHz clock a 250 MHz ring counts 51,200 edges at code 0 and 12,800 at codes 2 and 3. A short window cuts the time and energy of a response in proportion, but it also leaves fewer counts between the two rings of a pair. The whole-circuit d_cosim benches drive code 0 with their short WINDOW_LOG2 of 4 or 5.

## Counters

Each counter is a 16-bit wrapping counter with a sticky carry-out. The count enable is folded into the toggle term of every bit, so there is no hold multiplexer. Toggle term i is the AND reduction of the enable and bits 0 to i-1, written out for each bit, so that synthesis builds a tree rather than a ripple. The carry-out is set when an enabled edge arrives while the count is 0xFFFF, and only the clear or `rst_n` resets it. A Yosys run (`synth -top aro_counter -noabc`, then `ltp -noff`) gave 48 AND2, 16 XOR2, 1 OR2 and 19 flops with a longest path of 6 cells. The same run on a plain `count + enable` counter gave a longest path of 8 cells. Timing closure at the 4.0 ns ring clock is left to the flow.

Each counter module also holds its ring-domain synchroniser, two flops clocked by the ring clock that bring the window request in. The output of the second flop is the count enable (`win_a`, `win_b` in the d_cosim top). A counter increments on every ring edge at which its enable was already high before the edge.

## Evaluation sequence

Every pair goes through the states below. The clock counts are those of the RTL.

| State | Clocks | EN | Clear | Request | Action |
|---|---|---|---|---|---|
| SETUP | 2 | low | high | low | `PAIR` is set on entry, both counters are held cleared |
| ARM | 1 | low | low | low | The clear is released one clock before EN rises |
| WAKE_WAIT | 3 | high | low | low | Wake wait of 60 ns at 50 MHz |
| WINDOW_OPEN | the window of the code, or more | high | low | high | Each returned enable is seen high |
| DRAIN | until both returned enables read low, at most 64 | high | low | low | EN falls only after both enables are low |
| CAPTURE | 1 | low | low | low | The static counts and carries are copied into `count_a`, `count_b` |
| COMPARE | 1 | low | low | low | `response[p]`, `invalid[p]` and `weak_mask[p]` are written |

The clear is a level from the clock domain, combined with `rst_n` into the asynchronous reset of every ring-domain flop. It is asserted in idle and from COMPARE through SETUP, when the ring clocks are stopped, so no pulse has to cross into a ring domain.

The window request is raised after the wake wait and crosses into each ring domain through that domain's two-flop synchroniser. Each count enable returns to the clock domain through another two-flop synchroniser. The rise half of the handshake is complete when both returned enables have been seen high. At WINDOW_LOG2 = 4 every window is shorter than the timeout, so the request stays high past the window until the rise is complete or 64 clocks have passed. After the request falls, EN stays high until both returned enables read low, so that no ring stops while its counter is enabled. If either half of the handshake takes 64 clocks, the pair is marked invalid and EN is dropped anyway.

With both handshakes complete, EN is high for the window plus 6 clocks and low for 5 clocks between pairs. A full evaluation at WINDOW_LOG2 = 12 and code 0 takes 8 x 4,107 clocks, or 0.66 ms at 50 MHz.

A pair is marked invalid on any of these conditions:

| Condition | Cause |
|---|---|
| count A equals count B | Tie, the bit carries no information |
| carry-out of either counter | More than 65,535 edges, the count has wrapped |
| either count below the floor of the window code | Dead or stalled ring |
| handshake timeout | A ring clock stopped or never started |

## Margin mode

With `margin` = k greater than 0, response bit p is weak when its two counts differ by less than the larger count shifted right by k, that is when |count A - count B| < max(count A, count B) >> k. A difference equal to the threshold keeps the bit. With k = 0 no bit is weak. The threshold is a share of the count, 2^-k of it, so it follows the ring frequency over supply and temperature (0.2% at k = 9). You store `weak_mask` at enrollment as public helper data and ignore the masked bits when you regenerate the key. The mask says which bits are weak, not their values. The margin is latched at `start`, so a change while `busy` takes effect at the next `start`. The port is named `weak_mask` rather than `weak`, because `weak` is a SystemVerilog keyword.

At WINDOW_LOG2 = 12 and a 50 MHz clock a 45 MHz ring counts about 3,700 edges, so k = 9 gives a threshold of 7 counts and k = 4 one of 230.

## Clock-domain crossings

The flow's constraints (flow/constraint.sdc) declare `clk`, CLK_A and CLK_B as asynchronous clock groups, because the ring clocks are asynchronous to `clk`. The synchronisers below carry every crossing.

| From | To | Treatment |
|---|---|---|
| `request` (clk) | first flop of each ring synchroniser | Two-flop synchroniser |
| count enable (ring) | `return_a`, `return_b` (clk) | Two-flop synchroniser |
| counter and carry (ring) | `count_a`, `count_b`, carry hold flops (clk) | Static when captured, can be a false path |
| `clear` (clk) | reset of every ring-domain flop | Asserted and released while the ring clocks are stopped |

Note that the ring-domain reset is the AND of `rst_n` and the inverted clear, so it is a gated asynchronous reset. The clear comes straight from a flop, so the gate can only glitch when `rst_n` and the clear change together, and both then drive the reset low.

## Building

You build the two d_cosim binaries from the repository root with these commands:

```
mkdir -p build/logic
iverilog -g2012 -s aro_seq_cosim -Paro_seq_cosim.WINDOW_LOG2=4 -o build/logic/aro_seq_w4 logic/aro_counter.sv logic/aro_seq.sv logic/aro_seq_cosim.sv
iverilog -g2012 -s aro_seq_cosim -Paro_seq_cosim.WINDOW_LOG2=5 -o build/logic/aro_seq_w5 logic/aro_counter.sv logic/aro_seq.sv logic/aro_seq_cosim.sv
```

The output name must have no `.vvp` extension. Use Icarus 13 (`/usr/local/bin/iverilog`), the version with which the d_cosim runs here were made. d_cosim runs the design in `/usr/local/lib/ngspice/libvvp.so`, and output of another Icarus version was not tried with it. Note that an Icarus 12 is also installed as `/usr/bin/iverilog`, so the pytest fails when the `iverilog` on the path is not version 13.

Lint runs clean with these commands:

```
verilator --lint-only -Wall --top-module aro_seq logic/aro_counter.sv logic/aro_seq.sv
verilator --lint-only -Wall --top-module aro_seq_cosim -GWINDOW_LOG2=4 logic/aro_counter.sv logic/aro_seq.sv logic/aro_seq_cosim.sv
```

## d_cosim

The d_cosim top has the ports of `aro_seq` followed by two outputs, `win_a` and `win_b`, which carry the ring-domain count enables by hierarchical reference. A bench counts the ring edges that fall inside a window from them.

The Icarus shim lists the inputs in declaration order in the first port list and the outputs in the second, and maps each vector most significant bit first. These instance lines worked in ngspice 45:

```
aseq [clk rst_n start single pair2 pair1 pair0 margin3 margin2 margin1 margin0 window1 window0
+ clka clkb]
+ [en p2 p1 p0 busy done
+ r7 r6 r5 r4 r3 r2 r1 r0
+ i7 i6 i5 i4 i3 i2 i1 i0
+ w7 w6 w5 w4 w3 w2 w1 w0
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8
+ ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ win_a win_b] seq
.model seq d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/aro_seq_w4"]
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
```

The d_cosim output delay and the bridge delays default to 1 ns and must be set as above. The shim writes 0 to every input at the start of the simulation, and it reports an output only when it changes. In benches/macro.inc the sources `window1_source` and `window0_source` are tied to 0, so a deck runs code 0 unless it alters them, as it does the margin sources.

## Smoke tests

`tests/test_logic_smoke.py` runs three checks, and fails when `iverilog`, `vvp` or `ngspice` is missing, is the wrong version, exits non-zero or times out.

| Test | What it runs | Pass condition |
|---|---|---|
| `test_icarus_smoke` | `tests/cases/aro_seq_smoke_tb.sv` in Icarus with behavioural rings | All 19 checks pass |
| `test_cosim_builds` | Both build commands | Both binaries are written |
| `test_cosim_smoke` | `tests/cases/cosim_smoke.sp` in ngspice with `aro_seq_w4` | Figures below |

The Icarus testbench resets with the ring clocks idle and checks every output and every ring-domain flop for unknown bits. It then runs a `single` evaluation with ring A faster and one with ring B faster, with a `start` while busy that must be ignored, and a full evaluation of eight pairs. It checks the counts against the ring edges inside each window, the `PAIR` order, the EN low gap and that both count enables are low at every EN fall. A last `single` evaluation at window code 1 must give about half the counts of code 0.

The d_cosim deck feeds a 50 MHz clock and ideal pulse ring clocks of 147 MHz (A) and 140 MHz (B) through adc bridges and evaluates pair 6 once at margin 3. Pair 6 is 110 in binary, so a reversed bit order would show as pair 3. Margin 3 marks the pair weak, since 47 >> 3 is 5 and the counts differ by 2, while the reversed margin 12 would keep it. The deck derives the expected edges from the window edges on `win_a` and `win_b` and the source periods. The pytest requires both counts within 1 of those edges, the edges within 2 of the ideal 47.0 and 44.8, bit 1, invalid 0, weak 1, `PAIR` = 6 while EN is high, and EN, `busy`, `done` and both counts at 0 after reset.

The last run gave these figures:

| Figure | Value |
|---|---|
| count A, edges A | 47, 47 |
| count B, edges B | 45, 45 |
| response bit, invalid flag, weak mark | 1, 0, 1 |
| window A, window B | 319.7 ns, 321.4 ns |
| EN high | 440 ns |

The same deck pointed at `aro_seq_w5` gave 94 and 90 counts against 94 and 90 edges. Each ngspice run takes about 1.4 s.

## Verification

The self-checking logic bench (benches/logic/aro_seq_tb.sv) runs the sequencer in Icarus with behavioural rings at the production WINDOW_LOG2 = 12. Its 64 cases cover 45 MHz rings starting 50 ns after EN with random phase, clk at 20 and 50 MHz, a second evaluation that must not add to the first count, a runt on CLK_A after EN falls, an 83.3 ns clock with rings at 250 and 249 MHz, a stuck ring on either side, unequal rings in both orders, more than 2^16 edges, `single` with `pair` latched at `start`, and `start` while busy. An assertion checks at every fall of EN that both ring-domain enables are low.

The margin cases pin the counts exactly. A ring with a count limit pauses once its counter holds the limit and resumes when the request falls, so its counter ends at the limit plus 2. At margin 4 the counts 4002 and 3752 differ by the threshold 4002 >> 4 = 250 and keep the bit, and 4002 and 3753 mark it weak, with either ring the faster one. A full evaluation at margin 4 mixes both signs with weak and kept pairs. Margin 0 keeps eight pairs that differ by one count. Margin 15 keeps 40962 against 40961 and marks a tie at 40962 weak. A margin raised from 4 to 8 while busy leaves the mark of margin 4, and the next `start` applies margin 8.

Every evaluation also checks the system clocks between the rise and fall of the window request against the window of the code latched at `start`, and the ring-model edges against an ideal ring over that window. The window cases run each code with free rings and report the request clocks (4,096, 2,048, 1,024 and 1,024 for codes 0 to 3). At each code the floor cases pin the smaller count at the floor, which must be valid, and one count below it, which must be invalid, with either ring the larger one. Rings at 250 and 249 MHz against a 20 MHz clock count 12,800 edges at code 3 and 51,200 at code 0 with no carry. A window shortened from code 0 to code 2 while busy leaves all eight pairs of a full evaluation at 4,096 clocks, and the next `start` applies 1,024.

The reset test (benches/logic/aro_seq_reset_tb.sv) holds CLK_A and CLK_B idle, drives `margin` to 0 and `window` to code 3, and counts unknown output bits in reset and after release. `python3 benches/logic.py --out DIR` runs both, and the sign-off runs them as the bench `logic`.

The flow (flow/run.sh, run by benches/flow.py as the bench `flow`) takes the sequencer through the kit's stock OpenROAD flow on sky130hd at its ss_n40C_1v60 and ff_n40C_1v95 libraries, with clk at 20 ns, both ring clocks at 4.0 ns and a 5% derate, and reports the detailed-route violations and the worst setup and hold slack of each corner. It keeps both counters as modules of their own through synthesis, so that ABC maps their toggle logic for the ring clock rather than relaxing it to the depth of the margin compare, which has a whole 20 ns clock.
