# Design notes

These notes keep the sizing reasons of the macro and every design failure met on the way, each with its cause and fix. Figures name the run that made them.

## Ring sizing

The ring stage is sized by its load. At a channel length of 0.15 um the stage delay grows almost linearly with the output load (the sizing tables, made by `make tables`), so a MIM capacitor on every stage output sets the frequency, and the inverters stay at the shortest channel. The stage nfets are at the minimum of 0.42/0.15 um, because their threshold draw (about 56 mV sigma in the kit's models) sets the pair mismatch. With their draws removed, the pair sigma of variant A below fell from 1.75% to 0.38% on the same 30 seeds.

Every other device is sized against the drift of the pair difference over supply and temperature, which decides the flip share (failure 2 below). The stage pfet is 3.78 um and the transmission gate 1.26/2.52 um (n/p), so their draws are small, and the 4 x 4 um MIM brings the frequency back to about 128 MHz at tt on the schematic (120 MHz with the array extracted). Stage 0 has a 1.26 um nfet and a 1.26 um pull-up, because its input is held only at VDD less an lvt threshold during the chain phase and must recover quickly after a short EN low (failure 3). The other lvt pull-ups stay at the narrowest bin (0.42/0.15 um), and their draws move no figure.

The footer is 7/0.15 um. It is not a source of pair mismatch (failure 1), and its width holds the bounce on the footer node under the plan's 50 mV at tt (failure 4). The wakeup bench prints that bounce at every corner.

### Device tables

These figures were taken for the first-cut stage (pfet 0.84 um, transmission gate 0.42/0.42 um, 3 x 3 um MIM), before the stage was sized against drift.

The ring stage is sized by its load and not by its devices. At L = 0.15 um the stage delay grows almost linearly with C_load (64, 168 and 268 ps for 0, 10 and 20 fF at tt), so the 3 x 3 um MIM capacitor (19.8 fF) sets the frequency and the inverters stay at minimum length, where the threshold mismatch per stage is largest. Interpolated to that load, 13 stages give about 144 MHz at tt, 85 MHz at ss_cold and 207 MHz at ff_cold. These estimates sit inside the ring frequency budget of the architecture (section Budgets) with some room for the footer and the tap gate, which the tables leave out. A channel of 0.3 um would nearly double the delay at every load and would shift the delay toward the pfet.

The threshold columns separate the pull-down and pull-up shares that the model fits. At L = 0.15 um with 20 fF, a 10 mV shift slows the stage by 0.61% through the nfet and 0.51% through the pfet at tt. The nfet share stays near 0.6% at every corner, while the pfet share rises to 0.94% at ss_cold and falls to 0.44% at ff_cold. You should therefore expect the pair mismatch to be largest in the slow corner.

The lvt pull-up reaches 1.377 V (0.42 V below VDD) at tt, 1.040 V (0.58 V below) at ss_cold and 1.528 V (0.45 V below) at ff_cold, 200 ns after a start from 0 V. The steady levels are 0.24, 0.45 and 0.30 V below VDD. The ss_cold figure is the binding one and clears the power-down deficit budget of 0.75 V and the specification's limit of 0.85 V. Note that the follower runs in subthreshold near its final level, so the junctions of the open transmission gate on the real input node will slow it, and the power-down bench on the full array remains the check that counts.

The tables cover tt, ss_cold and ff_cold only. The hot corners (ss_hot and ff_hot) are not tabulated, and the ring frequency at ss_hot comes from the wakeup bench.

## Failures

### 1. Footer narrowed on a figure that was wrong

The first ring had a 3 um footer. A mismatch bench run then reported a pair sigma of 0.23%, and the footer was narrowed to 1.5 um on the belief that its single threshold draw set the pair mismatch. That figure is retracted, because it could not be reproduced. On the seeds of the mismatch bench (samples 1 to 30 at tt, first-cut stage sizes), the runs below give the same sigma with every footer.

| Footer | Pair sigma at tt | Run |
|---|---|---|
| 1.5/0.15 um | 1.859% | mismatch bench, 30 samples |
| 3/0.15 um | 1.873% | mismatch bench, 30 samples |
| 3/0.15 um with its own threshold draw removed | 1.876% | mismatch bench, 30 samples |

The draw was removed by giving the footer instance `mult=1e12`, which in the kit's combined models divides only the threshold draw (the device subcircuit passes no multiplier to the transistor). The pair differences with and without the footer's draw correlate at 0.99995 and differ by 0.019% RMS. The footer is therefore back at 3 um, and the minimum stage nfets set the mismatch. The footer attempts recorded earlier (0.42, 0.84 and 1.5 um, with sigmas of 2.03, 1.79 and 1.83%) rest on the retracted figure and are not kept as reasons.

### 2. Pair difference drifting over supply and temperature

A response bit flips when the pair difference changes sign between enrollment (1.8 V, 25 C) and another supply and temperature. `make flips` measures this on transistors at tt process (tools/flips.py, with the mismatch bench at the same fixed seeds at enrollment and at the four extremes of the range). For each extreme it fits the pair differences against their enrolled values through the origin and prints the slope, the residual drift (RMS of what the slope leaves) and the flip share that a Gaussian residual gives, atan(residual / (slope x sigma)) / pi. The plan's budget is a residual of at most 0.10% of frequency at every extreme.

The first-cut stage (pfet 0.84 um, gate 0.42/0.42 um, 3 x 3 um MIM) left 0.273% at 1.62 V and -40 C and 0.137% at 1.98 V and 125 C. Three variants were compared on samples 120001 to 120030 (`tools/flips.py --samples 30 --seed 12`) at enrollment and two extremes.

| Variant | Stage pfet | Gate n/p | MIM | Sigma | Residual at 1.62 V, -40 C | Residual at 1.98 V, 125 C |
|---|---|---|---|---|---|---|
| First cut | 0.84 | 0.42/0.42 | 3 x 3 | 1.64% | 0.273% (share 4.98%) | 0.137% (2.95%) |
| A | 2.52 | 0.42/1.26 | 3.8 x 3.8 | 1.75% | 0.084% (1.34%) | 0.110% (2.30%) |
| B | 2.52 | 1.26/1.26 | 3.8 x 3.8 | 1.87% | 0.107% (1.61%) | 0.041% (0.81%) |
| C (kept) | 3.78 | 1.26/2.52 | 4 x 4 | 1.96% | 0.079% (1.10%) | 0.033% (0.64%) |

The causes were isolated on the same seeds by removing one device type's threshold draw (`mult=1e12` on those instances). In variant A at 1.98 V and 125 C, removing the draws of the lvt pull-ups or of the stage pfets left the residual at 0.110%, while removing the transmission-gate nfets' draws alone brought it to 0.038%. The minimum pass nfet was the hot, high-supply cause, so variant B widened it. In variant B at 1.62 V and -40 C, removing the transmission-gate pfets' draws gave 0.086% and removing the stage pfets' draws 0.076% (from 0.107%), so variant C widened both pfets and raised the MIM to hold the frequency. Variant C meets the budget at both extremes that were compared, and it was kept.

The full `make flips` run of the kept ring (variant C with the 1.26 um stage 0 nfet and the 7 um footer, samples 110001 to 110060, commit 072aff5) gave a pair sigma of 1.858% and a mean of 0.146% at enrollment. Every extreme is inside the budget. The stage 0 pull-up was widened after this run (failure 3). It is off while the ring runs, and in variant A removing every pull-up's threshold draw left the residual unchanged, so the run was not repeated.

| VDD (V) | Temp (C) | Flipped pairs | Slope | Residual drift | Gaussian flip share |
|---|---|---|---|---|---|
| 1.62 | -40 | 0 of 60 | 1.155 | 0.083% | 1.23% |
| 1.62 | 125 | 0 of 60 | 1.136 | 0.052% | 0.79% |
| 1.98 | -40 | 1 of 60 | 0.864 | 0.039% | 0.77% |
| 1.98 | 125 | 0 of 60 | 0.849 | 0.041% | 0.83% |

Note that these shares come from the kit's threshold-only mismatch at tt process and before ageing. They are no substitute for the stability row of the specification, which the model judges over 1,000 chips with process, jitter and ageing (datasheet, Model).

### 3. Stage 0 settling slowly in the chain phase

The wakeup bench's margin row needs T_settle to be at least twice the chain settling time. With the stage sizes of variant C, a minimum stage 0 nfet, the 3 um footer and the schematic array, the chain at ss_cold took 10.2 ns to settle from idle (ratio 2.16), one of three mismatch samples took 13.5 ns (ratio 1.65), and after 10 ns of EN low stage 0 had not settled when CLOSE_EN rose (ratio 1.00). The first-cut ring gave 10.0, 13.6 and 15.4 ns in the same three cases, so the wider pfets are not the cause. Every stage output idles near VDD, because the footer is off, and stage 0's input is held only at VDD less an lvt threshold (about 1.0 V at ss_cold, less after a short EN low), so its minimum nfet pulls out0 down slowly and the chain waits for it. With stage 0's nfet alone widened to 1.26 um, the same seeds settle in 4.1 ns nominal and 8.2 ns in the slowest sample, and 9.9 to 12.3 ns after the 10 ns EN low, which gives ratios of 2.7 or more from idle and 1.8 or more after the short EN low (wakeup bench at ss_cold, 3 samples). Every run gave one travelling edge.

The extracted array then showed a second case. In the CI run of commit 2d731ac the ring stopped at the disable with in0 low, and after the 10 ns EN low stage 0's input was still low at the next enable, because the 0.42 um pull-up must charge in0 and the return wire that runs the length of the slice. The chain first settled with stage 0 high and then turned over, and took 12.6 ns at ss_cold (ratio 1.75). The schematic array, whose ring stopped in another phase, took 5.1 ns in the same bench. With stage 0's pull-up alone widened to 1.26 um, the extracted array settles in 9.9 ns after the short EN low (ratio 2.23) and in 10.0 to 10.8 ns in three mismatch samples (ratios 2.18, 2.15 and 2.04), and in 3.6 to 5.6 ns from idle (wakeup bench at ss_cold, 3 samples). The pull-up is released in the close phase, so it adds only its junction to in0 while the ring runs. Failure 19 widens it again, to 2.52 um. The T_settle of the controller was not changed. The wakeup_margin row is judged without mismatch, and the three mismatch samples at ss_cold are held to one travelling edge (row wakeup_edges_mismatch).

### 4. Footer bounce of the wider stage

The wider stage pfets and the larger MIM raise the charge that each falling edge sends through the shared footer. With the 3 um footer and the extracted array, the wakeup bench at tt gave a footer peak of 95.2 mV (mean 41.1 mV) while the ring ran, against the plan's 50 mV. Only the footer width was then changed, on the same bench and corner.

| Footer W (um) | Peak at tt (mV) | Mean at tt (mV) | Ring at tt (MHz) |
|---|---|---|---|
| 3 | 95.2 | 41.1 | 117.0 |
| 6 | 51.5 | 20.4 | 119.7 |
| 7 (kept) | 44.6 | 17.4 | 120.1 |

An 8 um footer did not fit the foot of the slice without a DRC error. At ff_cold the 7 um footer gives a peak of 45.7 mV and a ring of 195.7 MHz, and at ff_hot the idle current stays at 1.85 uA. On the seeds of `make flips`, the wider footer moved no residual drift by more than 0.005% (the 3 um footer gave 0.084, 0.057, 0.041 and 0.044% at the four extremes).

### 5. Controller, multiplexer and buffer

These were found in the block testbenches of the controller, multiplexer and buffer (see the periphery document, section Results).

| Problem | Cause | Fix |
|---|---|---|
| T_settle of 7.1 ns at tt and 11.1 ns at ss_cold, below the 17.4 ns then needed at ss_cold | The first delay used 1 um NMOS and 4 um PMOS lengths. The delay grows with the square of the length | Lengths of 1.5 and 6 um give 13.65 ns at tt and 20.99 ns at ss_cold |
| Twice 13 stage delays (12.6 ns at ss_cold) is only 1.3 times the real chain settling there | At ss_cold the chain takes 9.4 ns to settle against 6.3 ns for 13 stage delays, because the idle inputs start at about 0.97 V | T_settle is checked against twice the measured settling at every corner |
| Clock rise of 259 ps at ss_cold with a 2/4 um output stage, close to the 300 ps limit | `OUT_A` rises in 1.74 ns, because the tap gate's series PMOS and the switch are slow | Output stage raised to 2.5/5.5 um, giving 208 ps. The buffer current at tt rose from 16.1 to 17.0 uA (with the 3 um footer ring) |
| `PARK` rise of 487 ps at ss_cold with a 0.42/0.84 um driver | Two pull-downs and 20 fF of wire | Driver raised to 0.84/1.68 um, giving 243 ps |
| With the ring footer narrowed from 3 to 1.5 um, T_settle at ss_cold (20.99 ns) was only 11% above twice the settling | The narrower footer slowed the chain settling at ss_cold from 8.7 to 9.4 ns | PMOS length raised from 6 to 6.3 um, giving 22.09 ns at ss_cold and 14.38 ns at tt |

### 6. Sequencer

| Symptom | Cause | Fix |
|---|---|---|
| In the first Icarus run the ring-domain flops stayed unknown after reset, and the first evaluation returned unknown counts | The testbench declared `rst_n` with an initial value of 0, which gives no negedge. The clear was also held high from reset, so the gated ring-domain reset never had an edge until the first clear release | The testbench drives `rst_n` low at 1 ns, from unknown, as a real reset does. A bench must never initialise `rst_n` at its declaration |
| The reset check failed with every output known | Icarus 13 returns 0 for `!$isunknown(...)` when it is passed straight as a task argument, while the same expression in `$display` gives 1 | The check uses an XOR reduction, `^{...} !== 1'bx`, and a planted unknown still fails it |

### 7. Testbenches

| Problem | Cause | Fix |
|---|---|---|
| A wakeup run at tt took over 6 CPU minutes for 175 ns | A print step of 10 ps is also ngspice's largest time step, so the 1,400-transistor core was solved every 10 ps or less | Print steps of 50 ps (100 ps in the system benches), so that the truncation error sets the step, and the KLU solver, which halved the analysis time of the wakeup bench at tt (123 s to 66 s) |
| The wakeup bench stopped with "no such vector" for every stage output | A `save` inside a control-section loop took no effect, so the stage outputs were never kept | The saved nodes are listed on `.save` lines of the netlist |
| The powerdown bench could not find any ring input | In `$ring.in$stage` ngspice read the dot as part of the variable name | Variables are written `{$ring}` inside node names |
| The system bench read every count as 0 and every flag as 1.8 | A `>` in a control-section `let` is taken as output redirection | The comparisons use `gt` and `lt` |
| The system bench was voided by "time reversal in Icarus Shim VPI" | With a 1 ps time precision in the logic, a rejected analog step of a few ps moved ngspice behind Icarus by more than one tick | The logic uses a 100 ps precision, far above any rejected step |
| The swap bench gave a route error of 2 with correct routing in the CI run of commit ed30ee3 | A tap can still pulse while its ring is disabled, after EN falls, when the multiplexer is already opening, so the tap showed a pulse that never reached the counter clock | Tap edges are counted up to EN falling and clock edges for a 2 ns tail after it. The last pulse can then differ by one edge, and a swap still moves the figure to 6 edges (patched copy at tt) |
| With the drawn array, the powerdown and wakeup benches stopped with "no such vector", and the swap bench's slowing loads would have hung on new floating nodes | The sign-off maps a schematic probe such as v(xarray.xring3.in5) onto the extracted name (xarray.xring3_in5) only where the deck itself places the drawn cell and writes the name out. The benches reached the array through the core's subcircuit, and the powerdown bench built its probe names in a loop | benches/core.inc places the array beside its periphery (aro_periphery), the powerdown bench lists its 208 probes by name, and the waveform reader also accepts a probe's extracted name |
| The planted layout fault no longer applied with `git apply` | Its context still named PULLUP_W after stage 0's pull-up got its own width (pullup_w), and the sign-off applied it only with fuzz | The patch was made again against the present script |

### 8. Whole-core runs above their CPU budget

The plan gives the system bench 4 CPU minutes a corner and the response bench 5 a sample. The CI run of commit d1ea123 took 228 to 497 CPU seconds for the system bench and 595 to 650 for each response sample. The rings at up to 218 MHz keep the time step near 40 ps through the whole evaluation of about 0.8 and 1.1 us, and every step solves the full core of 1,382 transistors. KLU and coarser print steps brought a tt system run from 687 to about 410 CPU seconds. Both transients now stop when `done` rises, which saved about 11% and 6% of their CPU time at tt. With the extracted array and the wider stage, the CI run of commit 5e544b9 took 436 to 1,008 CPU seconds for the system bench and 1,171 to 1,187 for each response sample, 206 CPU minutes in all and 37 minutes on 8 cores.

In that run the oscillating benches took about 3.5 Newton iterations for each time point, and each iteration evaluated all of the about 1,600 MOSFETs of the macro (the extracted array with its two dummy slices, the controller, the multiplexer, the buffers and the kit cells), of which only the two running rings move. Three attempts were made to bring the whole CI under the plan's 120 CPU minutes.

| Attempt | Run | Result |
|---|---|---|
| 1. ngspice's device bypass, which skips a device whose terminal voltages have not moved | System bench at tt, same tree, with and without `.options bypass=1` | 607 to 473 CPU seconds, the same counts (39 and 39) and tap periods within 0.004%. Kept in the system, response and swap benches, which count edges; the swap bench still gives 1 edge. Not kept in the powerdown bench, where bypass with 1 ns steps gave a deficit of 0.47818 V against 0.46797 V with 1 ns steps alone, nor in the offset bench, where it moved the worst pair difference from 0.0134% to 0.0209% at tt. In the wakeup bench at tt it took 138 against 147 CPU seconds, within the spread of repeated runs, and moved T_settle by 0.17%, so it was not kept there either |
| 2. Steps of up to 1 ns (powerdown, array_powerdown) or 20 ns (idle) once the rings have stopped | Each bench at its corner, same tree, with and without the longer step | Powerdown at tt: 0.46801 to 0.46797 V, 128 to 35 CPU seconds. Array_powerdown at tt: 0.46788 to 0.46782 V, analysis 149 to 31 seconds. Idle at ff_hot: 1.8526 uA both, 241 to 39 CPU seconds |
| 3. Solver settings of the system bench | The tt system deck of the CI run of commit 5e544b9, cut at 350 ns and run with ngspice outside the sign-off, and the system bench at tt with steps of up to 1 ns | Gear integration: 44,671 iterations against 31,880 with the trapezoidal rule. Four times as many Newton iterations allowed for each point (itl4 = 40), with bypass: the same 32,552 iterations and 2,358 rejected points as with bypass alone, so the rejected points fail on truncation error and not on convergence. Steps of at most 40 ps, with bypass: 526 rejected points against 2,358, but 9,483 accepted against 6,816, and 33,064 iterations against 32,552. No counter bits bridged back to voltages: the same iterations as with them. Steps of up to 1 ns in the whole system bench: 7% fewer iterations (58,702 against 62,948 in the CI run of commit 633096b), but the co-simulation reported twice that ngspice's time was behind the sequencer's (once in the CI run), and a larger rejected step risks the time reversal of failure 7, so it was not kept |
| 4. Steps of up to 200 ps in the system and response benches, as in the swap bench | Both benches at every corner and sample on the tree of commit bbacaed, eight runs in parallel | The system bench at tt took 11,826 time points and 573 CPU seconds, and the response samples 20,432 to 21,054 points and 1,001 to 1,022 CPU seconds, no less than the CI run of commit 633096b at 100 ps (473 and 848 to 914 seconds). The first response sample took 21,272 points at 100 ps in the CI run of commit 954612c, so the larger limit hardly lengthened the steps, which the truncation error sets while the rings run. Every row held. Not kept |

The CI run of commit 633096b, with attempts 1 and 2 in place, took 138 CPU minutes and 25 minutes 35 seconds on 8 cores. The system and response benches take 83 of those minutes. Their length is set by the plan (WINDOW_LOG2 of 4 and 5, five corners and three samples) and their time step by the oscillating rings, so the budget of 120 CPU minutes stays missed, and the row ci_cpu stands in signoff/pending. The same commit's CI held to 2 cores took 71 minutes 29 seconds of wall time and 137 CPU minutes. The CI run of commit 5c7da4d took 175 CPU minutes for the same iterations (within 1%), on a machine that evaluated devices about 30% slower that day, so CPU minutes from different days compare only through the iteration counts.

With the model, flow and four faults added, the CI run of commit 954612c took 136 CPU minutes and 27 minutes 24 seconds of wall time on 6 cores. Two runs of commit 4da3205, made side by side on 6 and 2 cores, took 178 and 156 CPU minutes. Their ngspice runs did the same steps and iterations as those of commit 954612c, 25 to 35% slower (the first response sample took 21,272 steps in 922 against 683 CPU seconds), so the difference is the machine's, not the benches'. The CI run of commit 413446a took 230 CPU minutes and 38 minutes 3 seconds on 8 cores, its first response sample the same 21,272 steps in 1,104 CPU seconds.

The drawn periphery may add at most 10% to the CPU total (architecture, Simulation cost). Clean clones of commits 552bc97 (array drawn, periphery schematic) and e631906 (all four blocks drawn) ran `.ci/run` side by side on the same machine on the same day, each held to 3 of the 8 cores with `taskset`: 161.6 and 181.3 CPU minutes (user and system time of the whole run), 58 min 24 s and 67 min 1 s, so 12.2% more. By bench (tools/ci_cpu.py on both runs' output folders), ngspice took 158.0 and 177.2 minutes. The wakeup, powerdown and active benches, whose enables were lengthened for the slowest ring with wire resistance (failure 15), took 22%, 29% and 13% more time steps; the periphery's own configuration took 3.2 minutes; and a step of the whole-core benches took 4 to 15% longer. The mismatch bench, whose deck and 240,600 steps are the same in both runs and which holds no periphery, took 24% longer a step in the later run, so the machine's own variation is of the size of the excess. An earlier pair of runs of commits 552bc97 and 8e39eef, the same morning, took 136.5 and 148.9 CPU minutes, with the controller fault's reruns missing from the second because its patch no longer applied (failure 17). No change has been tried yet to recover the excess, and ci_cpu stays in signoff/pending.

### 9. Systematic pair offset of the extracted array

The offset bench runs every pair through the core at tt without mismatch, with 2 fF added on OUT_A, and the project holds the largest pair difference below 0.02%. The schematic array gave 0.003%. In the CI run of commit ed30ee3, with the array extracted, ring 2p ran 0.019 to 0.020% slower than ring 2p+1 in pairs 1 to 6, 0.028% slower in pair 0 and 0.002% faster in pair 7. Two runs of the offset bench at tt on commit 8b0edc9 isolate the array's layout. With the 2 fF on OUT_A removed, the extracted array still gives -0.020 to -0.022% in pairs 0 to 6 (-0.008% in pair 7). With the schematic array and the present ring, the bench gives 0.0022% at worst.

The extracted netlist then showed where the two rings of a pair differ. Each slice's ring return (the input of stage 0, which swings rail to rail) ran on the met2 track at the slice's right edge, 0.7 um from the next slice's CLOSE_EN_B track, with 4.4 fF between them. For ring 2p that track carries its own pair's CLOSE_EN_B, which drives the last transmission-gate pfet, the stage 0 pull-up and the tap gate of both running rings; for ring 2p+1 it carries the CLOSE_EN_B of an idle pair. The fix adds a VSS met2 track between the return and the slice edge, tied to the VSS plane in every stage, which widens the slice from 9.00 to 9.46 um. Its first draw failed DRC in both dummy slices (met1 spacing, 0.11 um against 0.14 um), because the dummy's met1 tie row at the head still ended at the return track, next to the shield's via pad; the tie row now runs on to the shield track, and DRC has no error. The return then couples 0.27 fF (ring 2p) and 0.09 fF (ring 2p+1) to its pair's CLOSE_EN_B. The offset bench at tt, run on the shielded layout with nothing else changed, gave 0.0058 to 0.0067% in pairs 1 to 6, 0.0134% in pair 0 and 0.0033% in pair 7, and the CI run of commit 633096b gave the same 0.0134% worst. The row is met. The remaining difference of about 0.006% between the rings of a pair has not been traced. It was traced later to the enable straps over the head, which now cover both slices of a pair (failure 18).

### 10. Model bench

The model bench (model/bench.py) takes its parameters from the extracted array at each corner. The runs below were made at tt with `signoff sim` on the working tree while the bench was built, before it was committed.

| Problem | Cause | Fix |
|---|---|---|
| A grid of transients of the whole extracted array with all 16 rings running would have taken about 25 CPU minutes a corner | One transient of the array with its tap loads took 37 ms for each time point (3.4 Newton iterations of 11 ms), and 30 transients of about 90 ns were needed | The grid runs one pair, cut from the extracted netlist with every net of the other rings and pairs on VSS, as they sit idle and static while a pair runs in the macro (142 MOSFETs, 26 MIM capacitors and their extracted capacitances). The 8 pairs run together only once, at the corner's own point, for the systematic term of each pair |
| The first noise run took 5 minutes and gave no figure | A DC sweep of one stage input inside the chained ring, forced through 1 ohm, ended in failed gmin stepping and "too many iterations without convergence" at the operating point. Which stage failed to converge was not traced | .noise runs on one stage built from the kit's devices at the ring's sizes, with the extracted capacitance of its output and of the next stage's input, in a deck of its own |
| The predicted drift of the pair difference missed the transistor samples by 0.239% RMS (limit 0.05%) | Shifts of 20 mV, one period timed at 100 ps steps, and frequency terms linear in the threshold shifts | See the attempts below |
| The stage 0 nfet was first counted with the other stage nfets, on the reasoning that a device's share of the delay change hardly depends on its width | A run of pair 3 at tt (commit 9afcf5e) that shifted one nfet of ring 7 by 30 mV at a time moved the period by 9.3 ps for the 1.26 um stage 0 nfet, against 19.9 and 20.1 ps for the 0.42 um nfets of stages 5 and 9 | The stage 0 nfet has a role of its own, shifted at the corner's own point |
| Role sensitivities jumped between neighbouring grid points, and a footer shift of 30 mV made both rings of the pair 0.3% faster at -40 C | At steps of up to 100 ps the step sequence, not the circuit, moved the timed period. With ring 7's stage nfets shifted by 0, 0.5, 1, 2, 4 and 8 mV, the unshifted ring 6 moved between 122.37 and 122.62 MHz at 1.8 V and -40 C. At 50 ps it held between 122.508 and 122.530 MHz, and the pair difference rose steadily (0.047, 0.096, 0.188, 0.355, 0.743%) | Steps of up to 50 ps |

| Attempt | Change | RMS drift error at tt |
|---|---|---|
| 1 | Role shifts of 20 mV, one period at 100 ps steps, frequency linear in each role's summed shift | 0.239% |
| 2 | Shifts of 30 mV, four periods, a period made of each device's delay change with the stage nfets shifted both ways for a second-order term | 0.129% |
| 3 | As 2, with two periods at 50 ps steps | 0.030% |

### 11. Planted controller fault

The circuit fault that moves a figure of the model is a controller slip: CHAIN_EN_B of one pair is driven from the decoder output instead of from CHAIN_EN, so it follows CHAIN_EN. Aimed first at pair 4, it was not caught. The powerdown bench at tt gave 0.468 V, the same as the design. That bench enables only pair 3, so pair 4 is never disabled from a running state. Its idle levels were not probed. Aimed at pair 3, which the powerdown bench and the model's idle run both disable, the idle inputs of pair 3 stay where the disable left them. The powerdown bench then gave 0.821 V at tt and 1.244 V at ss_cold (limit 0.85 V), run with `signoff sim` on a patched copy of the tree.

### 12. Sequencer flow at the slow corner

The flow first used the kit's ss_100C_1v60 library as its slow corner and gave 0.607 ns of setup slack there. Timed on the same routed block, the ss_n40C_1v60 library gave 0.303 ns, on the path from counter B's enable through its carry logic, because the cells are slower cold (design review finding 11). The flow now repairs and reports at ss_n40C_1v60, which gave 0.387 ns.

### 13. Held inputs above VDD after a disable

The powerdown bench prints the highest stage input of the sixteen rings above VDD 200 ns after EN falls (over_v) and its peak over those 200 ns (over_peak_v), and the project holds over_v at 0.1 V at every corner (row powerdown_overshoot). With the controller as it stood (commit b4f59c2, array as drawn then), `signoff sim signoff/aro_puf.toml powerdown` gave 0.177 V at tt and 0.214 V at ff_cold, with the peak hardly higher, so the charge stays on the inputs. The runs below changed one driver of the controller at a time, in copies of its schematic, with everything else equal. Only the rising, disable edges of CHAIN_EN_B and CLOSE_EN_B were slowed; their falling, wake-up edges keep their nfets.

| Attempt | CHAIN_EN_B pfet | CLOSE_EN_B pfet | over_v | Settle ratio at ss_cold (limit 2) |
|---|---|---|---|---|
| first cut | 3/0.15 um | 2/0.15 um | 0.177 V tt, 0.214 V ff_cold | 2.37 |
| 1 | 0.42/0.6 um | 2/0.15 um | 0.091 V tt, 0.148 V ff_cold | not run |
| 2 | 0.42/2 um | 2/0.15 um | 0.051 V tt, 0.082 V ss_cold, 0.084 V ss_hot, 0.149 V ff_cold, 0.003 V ff_hot | 2.41 |
| 3 | 0.42/0.6 um | 0.42/0.6 um | 0.091 V tt, 0.112 V ff_cold | not run |
| 4 | 0.42/2 um | 0.42/2 um | 0.058 V tt, 0.062 V ss_cold, 0.065 V ff_cold, 0.009 V ff_hot | 1.00 |
| 5 | 0.42/2 um | 0.42/1 um | 0.069 V ff_cold | 1.18 |
| 6 | 0.42/2 um | 0.42/0.6 um | 0.083 V ff_cold | 1.66 |
| 7 | 0.42/2 um | 0.42/2 um, with a 1/0.15 um nfet follower from VDD gated by the decoder output | 0.110 V ff_cold | 1.04 |
| 8, kept | 0.42/2 um | 0.42/0.3 um | 0.095 V ff_cold | 2.21 |

The rising edge of CHAIN_EN_B sets most of the overshoot (attempts 1 and 2), and the rest at ff_cold follows the rising edge of CLOSE_EN_B (attempts 2 to 4). A slow CLOSE_EN_B, however, breaks the wake-up margin after the bench's 10 ns EN low: the chain of attempt 4 took 21.3 ns to settle at ss_cold against 9.2 ns. The follower of attempt 7, which lifts CLOSE_EN_B quickly to a threshold below VDD, helped neither figure, so the stage 0 pull-up needs the top of the CLOSE_EN_B swing early, and that is the part whose speed also sets the overshoot. Attempt 8 keeps both figures inside their limits, with little margin at ff_cold. Every run here is `signoff sim` of the powerdown or wakeup bench at one corner on the schematic controller; the figures with the drawn controller are in the CI run.

### 14. Supply of the array and its wire resistance

CI extracts capacitance only. The configuration studies/aro_puf_rc.toml, which CI does not run, extracts the array with its wire resistance (about 17,000 resistors) and runs the supply_drop, offset, wakeup and powerdown benches on it (`make resistance`). The supply_drop bench (benches/supply_drop.py) finds, in the extracted netlist, the VDD piece at the source of every inverter pfet of pair 7, runs the whole core with pair 7 enabled for 80 ns, and prints the largest drop from the supply pin averaged over 40 ns of running (static) and the largest drop at any instant (switching). Pair 7 was the pair furthest from the only VDD pin of the first layout.

The first layout fed VDD from the left end of one 0.3 um met1 strap over the head, down a 0.26 um met2 track in each slice. Each slice now also carries a met4 VDD strip, 2.8 um wide, between the previous slice's MIM and its own MIM island, dropped onto the met2 track through a met3 bar in a hole of the VSS plane once a stage. Three met5 VDD straps, 3.2 um wide, cross the stages and reach every ring's strip through two via4 cuts each, and a met5 VSS strap crosses the foot with a via stack onto the plane in every slice. The VDD and VSS pins are on met5 at the left edge. The dummies get no via4, because their tracks are tied to VSS.

Every figure below is from `signoff sim studies/aro_puf_rc.toml BENCH --corner CORNER`, with `-D array_layout=` set to the GDS that layout/aro_array.py draws at the layout's commit, on the trees of commits 7d7a178 to 8e39eef, whose benches and whose configuration of these benches do not differ (since 8e39eef the supply_drop bench also prints the ring frequency of pair 7). Pair offset is the offset bench (all eight pairs, 2 fF more on OUT_A, no mismatch); ring frequency, first edge and T_settle over chain settling are the wakeup bench's (pair 6).

| Layout | Static drop (mV) | Switching drop (mV) | Pair offset, tt | Ring, tt (MHz) | Ring, ss_cold (MHz) | Ring, ff_cold (MHz) | First edge, tt and ss_cold (ns) | T_settle over settling, tt and ss_cold |
|---|---|---|---|---|---|---|---|---|
| First layout (commit 552bc97) | 21.4 | 107.4 | 0.0320% | 106.08 | 62.15 | 166.79 | 21.95, 36.37 | 2.92, 4.52 |
| Supply grid (commit d67078d) | 2.09 | 56.4 | not run | 106.28 | 62.42 | 167.46 | 21.89, 36.23 | 2.87, 4.55 |
| Grid and met1 straps (commits 7d7a178 to 8e39eef) | 1.18 | 31.0 | 0.0242% | 107.07 | 62.84 | 169.17 | 21.85, 36.16 | 2.91, 5.22 |
| Same layout, capacitance only (CI run of commit e631906) | | | 0.0179% | 117.58 | 68.52 | 191.24 | 21.36, 35.20 | 5.35, 2.25 |
| Present layout: straps over both slices of a pair, 10.72 um slice (tree of commit f892699) | 1.25 | 30.7 | 0.0132% | 106.24 | 62.36 | 167.79 | 22.06, 36.56 | 2.96, 4.55 |
| Present layout, capacitance only (CI run of commit 59e14f0) | | | 0.0063% | 117.37 | 68.39 | 190.85 | 21.53, 35.53 | 4.87, 2.38 |

The offset row (at most 0.02%) did not hold with wire resistance on the first two layouts: 0.0320% on the first and 0.0242% with the grid and straps, against 0.0179% with capacitance only; on the present layout it holds, 0.0132% (failure 18). On the present layout with wire resistance the powerdown bench gives deficits of 0.481, 0.632 and 0.498 V and stage inputs 0.079, 0.066 and 0.086 V above VDD at tt, ss_cold and ff_cold, and the wakeup bench's three samples at ss_cold one travelling edge each, first edges of 36.7 to 36.9 ns and T_settle over settling of 1.988 to 5.09 (failure 19). Wire resistance slows the ring of the last layout by 8.9% at tt, 8.3% at ss_cold and 11.5% at ff_cold. On the last layout with wire resistance every other row of these benches holds. Wakeup, three fixed-seed mismatch samples at ss_cold: one travelling edge in each, first edge 35.9 to 36.3 ns (at most 50), ring 63.3 to 64.6 MHz, T_settle over settling 3.60 to 3.97 (at least 2). Powerdown at tt, ss_cold and ff_cold: deficit 0.485, 0.632 and 0.501 V (at most 0.85), highest stage input above VDD 200 ns after disable 0.057, 0.063 and 0.092 V (at most 0.1); at ss_cold both rings made their third edge by 72.9 ns, with EN falling at 95.3 ns. The footer bounce of the selected pair at ff_cold (footer_peak_mv) rose from 62.6 mV on the first layout to 110.6 mV with the grid and 111.7 mV with the straps (80.3 mV at tt, 59.4 mV at ss_cold); what in the grid raised it has not been isolated, and no row bounds it.

The switching drop stays above the plan's 5 mV (architecture, Supply of the array). Three attempts are recorded: the grid (56.4 mV), the met1 straps (31.0 mV), and a copy of the last layout's netlist in which the 683 VDD resistors that join two inner nodes of the network were set to 1 mohm, leaving the 3,336 that touch a device terminal: 0.96 mV static and 30.2 mV switching (the supply_drop bench's deck on that copy, outside the sign-off). So a perfect network would leave the drop where it is, and what remains sits in the pieces that join each pfet source to the network. The goal stands in signoff/pending as supply_switching_drop with its best figure.

The grid moved neither ring frequency: the resistance that slows the ring is not in the supply straps. A second change then strapped the stage's pfet source row and its output row on met1 through every other licon. Before it, the source current of the far contacts ran up to about 3.5 um along a 0.17 um li1 strip to the single mcon at the VDD track (about 20 squares, of the order of 0.26 kohm), and the output current likewise along li1 to the single mcon of the output row.

To find where the rest of the resistance sits, the supply_drop bench was run on copies of the last layout's netlist (the cells of the `make resistance` supply_drop run of commit 8e39eef) in which tools/short_resistors.py set every resistor inside a chosen group of nets to 1 mohm, with the bench's own header and the command `SIGNOFF_HEADER=... SIGNOFF_NETLIST=COPY SIGNOFF_DIR=... python3 benches/supply_drop.py`. The bench runs the whole core (schematic periphery) with pair 7 enabled at tt and prints both rings' frequency over four periods.

| Nets whose wire resistance is shorted | Resistors | Ring of pair 7, tt (MHz) | Against none |
|---|---|---|---|
| None | 0 | 107.02 | |
| Stage outputs (xringN_outM) | 1,504 | 106.98 | -0.04% |
| Enables (CHAIN_EN, CHAIN_EN_B, CLOSE_EN, CLOSE_EN_B) | 1,696 | 107.10 | +0.07% |
| VSS | 14,009 | 108.18 | +1.1% |
| VDD | 4,019 | 108.70 | +1.6% |
| Footer and tap-gate nodes (xringN_vfoot, xringN_tmid) | 459 | 112.45 | +5.1% |
| Stage inputs (xringN_inM) | 1,456 | did not finish in the bench's 90 minutes | |
| All | 23,223 | 117.57 | +9.9% |

The single groups other than the stage inputs sum to 7.8% of the 9.9%; the gains need not add, and the stage inputs' own figure is not measured, because their run did not finish. The footer node is the largest single site measured. Every stage's nfet source reaches the footer drain at the foot of the slice through the slice's 0.26 um met2 vfoot track, which runs about 60 um from the footer drain to the top stage, about 30 ohm at met2's 0.125 ohm a square, so the upper stages pull down through a resistance that the capacitance-only extraction leaves out. Widening or doubling that track (a met4 strip, as for VDD) is the next change to the layout; it is not made here, and every timing figure of the datasheet states both extractions.

### 15. Measurements that could pass when they failed

The offset bench looked for each pair's edges from the pair's enable onwards with no end and no preset, so a dead pair would have taken the next pair's edges, and a failed measure keeps the previous pair's value in ngspice. The active, idle and powerdown benches measured that both rings ran and nothing read the result. In the clean-clone run of commit 552bc97 the powerdown bench's third clock edge came after the disable at ss_hot, so its run check had already failed unseen. Each pair's edges are now searched inside its own enable and preset to -1, the post-processing fails unless they lie inside that enable, and the run checks reach benches/post.py, which fails unless both rings made their checked edge before the disable or the end of the run. The powerdown enable was lengthened from 60 to 90 ns, the array_powerdown enable from 80 to 90 ns, and the active run from 110 to 125 ns. In the powerdown bench the third edge now comes 41 ns after EN at tt and 65 ns at ss_cold with the capacitance-only array (`signoff sim`, commit e504a92 tree), so the ring with wire resistance, about 10% slower, still makes it 20 ns before the disable.

The wakeup bench timed the ring over the first enable, which with wire resistance at ss_cold left only two rising clock crossings after the first edge, so its post-processing raised and every wake-up row there went unmeasured. The first enable now lasts 130 ns, four periods of the 62 MHz ring after its first edge at 33 ns with 20% to spare, and the post-processing requires five crossings.

### 16. Drawn periphery

The multiplexer, the buffer and the controller are drawn by layout/aro_mux.py, layout/aro_buffer.py and layout/aro_ctrl.py and signed off in signoff/aro_periphery.toml. The periphery document describes the floorplans. These are the design failures met on the way, from `signoff sim` runs of each block's own deck on its extracted netlist.

| Block | Problem | Cause | Fix |
|---|---|---|---|
| aro_mux | Tap 2p and tap 2p+1 differed by 0.054 fF with the two output buses straight | Each bus ran beside another neighbour over its whole length, and Magic couples shapes up to 8 um apart | The buses swap rows twice, each crossing once on met1 and once on met2, so both see the same neighbours: 0.0071 fF at worst |
| aro_mux | 0.11 fF between the taps of a pair after the twist | The twist left the middle shield piece floating | An li1 bridge ties it to VSS |
| aro_mux | 0.1 fF more on one bus | One select line ran from gate A to gate B across the pair | Each column carries its own select segment, joined on li1 at the pair's middle |
| aro_ctrl | T_settle 29.81 ns extracted at ss_cold against 22.07 ns on the schematic, above the 25 ns of the plan | Extraction put 1.5 to 2 fF of wire on each delay node and about 50 and 42 fF on the en_i and close_b buses | Wider gaps between the met1 buses (en_i 49.6 to 41.7 fF, close_b 42.0 to 33.4 fF), the delay pfets shortened from 6.3 to 5.4 um and the nfets from 1.5 to 1.3 um, and en_i's driver widened from 1.5/3 to 2/4 um: 23.52 ns extracted. The schematic alone now gives 17.36 ns, so the schematic controller no longer meets the plan's T_settle. Every bench of the macro's configuration simulates the drawn one; the model's idle run, which only disables a pair, still includes the schematic |
| aro_ctrl | The CHAIN_EN_B edge 0.68 ns at ss_cold on both netlists | The driver was sized for about 32 fF, and the drawn array puts 64.8 fF of wire and about 47 fF of gates on that net | The edge that matters is the wake edge, the fall, which its 1.5 um nfet makes in at most 0.478 ns. The rise is slow on purpose (failure 13), so the controller's row bounds the wake edges only |
| aro_ctrl | The deck's disable edges went unmeasured at ss_cold and ss_hot | CHAIN_EN_B now takes 22 to 58 ns from 10 to 90% as it rises | The deck runs 200 ns |

The buffer met its row at the first draw (237 ps at ss_hot, against 300 ps). Its drawn fingers share their drains, so the extraction sees smaller drain junctions than the schematic's one-piece areas.

### 17. Planted faults in the drawn blocks

In the clean-clone CI run of commit 8e39eef the macro's configuration failed its faults check: the patch of chain_b_from_decoder no longer applied to the controller's schematic, whose CHAIN_EN_B driver had changed (failure 13), and mux_pair_swap moved no figure of the pair_swap row, because it changed only the multiplexer's schematic while every bench now simulates the drawn multiplexer. Both patches now carry the slip in the schematic and in the drawing alike, so that the patched block still matches in LVS: the multiplexer labels the tap pins of pair 3 the other way round, and pair 3's controller slice is drawn as its own cell whose CHAIN_EN_B driver takes the decoder output. Each fault builds the layouts again (`make layout`) after its patch. `signoff extract` of each patched block against its patched schematic gave "Circuits match uniquely", and the extracted multiplexer connects TAP6 to OUT_B and TAP7 to OUT_A.

### 18. Pair offset with wire resistance

The offset bench (all eight pairs, 2 fF more on OUT_A, no mismatch) at tt gives, in percent of the pair's mean frequency (positive when ring 2p is faster):

| Pair | Capacitance only, CI run of commit e631906 | Wire resistance, first layout | Wire resistance, grid and met1 straps |
|---|---|---|---|
| 0 | -0.0179 | +0.0169 | -0.0242 |
| 1 | -0.0071 | +0.0214 | -0.0128 |
| 2 | -0.0094 | +0.0299 | -0.0128 |
| 3 | -0.0071 | +0.0320 | -0.0107 |
| 4 | -0.0094 | +0.0256 | -0.0129 |
| 5 | -0.0071 | +0.0191 | -0.0128 |
| 6 | -0.0094 | +0.0148 | -0.0107 |
| 7 | -0.0047 | +0.0085 | -0.0043 |

The wire resistance runs are `signoff sim studies/aro_puf_rc.toml offset --corner tt -j 1`, with `-D array_layout=` set to the first layout's GDS for the middle column, on the tree of commit 8e39eef (6,274 CPU seconds for the last layout, 4,590 for the first). On the first layout ring 2p ran faster in every pair, largest in the middle pairs, as the one-ended VDD strap would give. With the grid the sign turned and the spread across the pairs became nearly flat, but the offset grew by about 0.004% in every pair against the capacitance-only run, and pair 0, which is also the worst with capacitance only, went over the limit: 0.0242% against 0.02%.

To find where it sits, pair 0 was run alone on copies of the last layout's netlist from that run: its deck cut at 100 ns (`tran 50p 100n`, which keeps the full run's 50 ps largest step) and tools/short_resistors.py applied to the cells. The unchanged copy gave the full run's figure to the last digit.

| Nets whose wire resistance is shorted | Pair 0, ring A and ring B (MHz) | Pair 0 offset |
|---|---|---|
| None | 107.014, 107.040 | -0.0242% |
| VDD and VSS | 109.889, 109.915 | -0.0229% |
| Footer and tap-gate nodes (xringN_vfoot, xringN_tmid) | 112.438, 112.470 | -0.0288% |
| Stage outputs (xringN_outM) | 106.983, 107.002 | -0.0175% |

Neither the supply's resistance nor the footer's sets the offset of pair 0: with the supply shorted it stays at 0.0229%, and with the footer and tap-gate nodes shorted it grows to 0.0288% while the ring runs 5.1% faster. With the stage outputs' resistance alone shorted, pair 0 comes back to 0.0175%, close to the 0.0179% of the capacitance-only run: the excess that wire resistance adds to pair 0 sits in the stage output nets (each joins the stage's drains and, through its met3 island, the MIM top plate), and what remains is the pair-0 excess that the capacitance-only run shows as well. A first copy of this deck without the full run's largest step (`tran 50p 100n 0 17.7n`) gave -0.0184% for the unchanged netlist, against -0.0242% with the 50 ps step, so the figure moves by about 0.006% with the time step alone, a third of the limit; the bench's time step, and not only the layout, bears on this row. That left the row open, at 0.0242%, until the change below.

**Resolution of the bench.** ngspice's `echo` prints six significant digits, so each edge time after 100 ns reached the post script rounded to the ps, and a five-period span of about 42.5 ns carried up to 1 ps of rounding on each ring, 0.005% on the pair difference. Pairs 1 to 7 of the capacitance-only CI run therefore read -0.0071 and -0.0094% in turn. The bench now also prints each ring's five-period span in ps (0.1 ps resolution), and the post script takes the frequency from the span and fails when the span and the rounded edges disagree by more than 2 ps. On the tree of commit 5fc9212 with that bench, `signoff sim signoff/aro_puf.toml offset --corner tt` gives -0.0179, -0.0089, -0.0087, -0.0087, -0.0087, -0.0089, -0.0085 and -0.0047% for pairs 0 to 7: the same worst figure as CI, and a flat -0.009% in the middle pairs.

**Where the two rings differ.** The capacitance-only netlist of that layout (`signoff extract signoff/aro_puf.toml aro_array`) was summed net by net for the two rings of pairs 0, 3 and 7, each coupling sorted by what lies at its far end (the rails, an enable, the other running ring, an idle ring). Ring 2p's return (the input of stage 0) coupled 620.6 aF to enables against 445.9 aF for ring 2p+1, and 112 to 120 aF less to the rails, so it carried 54 to 62 aF more in all; stage 12's output carried 8 aF more. Every other net differed by under 4 aF. Each enable of a pair ran on met1 over the head from ring 2p's track to ring 2p+1's track, which is over the right-hand part of slice 2p, where the return ends, and over the left-hand part of slice 2p+1, where it does not. With the straps drawn over the whole width of both slices of the pair (0.2 um apart between pairs), the same sums differ by 0.8 aF on the return and by 0.65 aF over the whole of a middle ring. That is attempt 1 for this row.

| Pair | Capacitance only, before | Capacitance only, straps over both slices | Wire resistance, straps over both slices | Capacitance only, final slice | Wire resistance, final slice |
|---|---|---|---|---|---|
| 0 | -0.0179 | -0.0040 | -0.0071 | -0.0014 | +0.0015 |
| 1 | -0.0089 | -0.0007 | -0.0034 | +0.0026 | -0.0057 |
| 2 | -0.0087 | +0.0014 | +0.0004 | +0.0021 | +0.0008 |
| 3 | -0.0087 | -0.0007 | -0.0092 | +0.0026 | +0.0030 |
| 4 | -0.0087 | +0.0016 | -0.0026 | +0.0021 | -0.0008 |
| 5 | -0.0089 | -0.0005 | +0.0039 | +0.0023 | -0.0130 |
| 6 | -0.0085 | +0.0014 | +0.0026 | +0.0023 | -0.0132 |
| 7 | -0.0047 | +0.0038 | +0.0126 | +0.0063 | +0.0045 |

Each column is one run of the offset bench at tt with the span print: `signoff sim signoff/aro_puf.toml offset --corner tt` for capacitance only and `signoff sim studies/aro_puf_rc.toml offset --corner tt -j 1` for wire resistance (5,417 CPU seconds for the straps alone). The first three columns ran on the tree of commit 5fc9212 with the span print, the second and third with the straps added; the last two on the tree of commit f892699, and the CI run of commit 59e14f0 gave the same capacitance-only figures (worst 0.0063%, pair 7). The straps alone bring the worst pair to 0.0040% with capacitance only and to 0.0126% with wire resistance, both within the 0.02% of the row; a copy of the deck cut to pair 0 alone, run without the hsa compatibility that signoff sets, gave the same -0.0071% for pair 0. The final slice is 10.72 um wide for the wider stage 0 pull-up of failure 19, with the same straps. On it the worst pair is 0.0132% with wire resistance (pair 6; 7,838 CPU seconds), and the row holds on the resistance-extracted netlist; pair_offset_resistance has left the pending list. The remaining pair-to-pair pattern has not been traced further.

### 19. Wake-up margin in the mismatch samples

The plan's fix for the wake-up margin (design review, finding 15) asks for T_settle at least twice the chain settling of the slowest of the mismatch samples at ss_cold. The wakeup_margin row judges the nominal run of each corner only, and the three fixed-seed samples at ss_cold print their ratio beside the wakeup_edges_mismatch row. In the CI run of commit e631906 (extracted core, capacitance only) the samples gave 2.253, 2.242 and 1.953, and the CI run of commit 31f08d7 gave the same figures: sample 3's chain took 12.09 ns to settle against 10.3 to 10.45 ns in the others, with T_settle 23.61 ns. In the CI run of commit 552bc97 (schematic periphery) the same three seeds gave 2.20 to 2.26, and on the last layout with wire resistance 3.60 to 3.97. Every sample still made exactly one travelling edge.

**Cause.** The slow settling is the second enable's, after the 10 ns EN low, and in ring 13 (ring B of pair 6): its stage 0 output settled 6.70 ns after CHAIN_EN against 4.57 ns in the nominal run, and the rest of the chain followed at the nominal pace. Stage 0's input was at 0.913 V when CHAIN_EN rose, against 1.22 V at the first enable from idle, because the lvt pull-up had had only the 10 ns EN low to raise it from low. The kit's models use an instance's `mult` only in the mismatch term of its threshold (and of the MIM capacitance), so copies of sample 3's deck with `mult=1e12` on chosen instances of ring 13 remove their mismatch and leave every other draw as it was. The copies were run with ngspice and signoff's own `.spiceinit` (without its `set ngbehavior=hsa`, the same deck gives other draws). The unchanged copy gave 12.09 ns again.

| Mismatch removed in ring 13 | Chain settling, second enable |
|---|---|
| None | 12.09 ns |
| Stage 0 pull-up | 12.00 ns |
| Stage 0 inverter, pfet and nfet | 11.01 ns |
| Footer | 12.10 ns |
| Every device of the ring, MIMs included | 10.41 ns (nominal run 10.44 ns) |

Stage 0's inverter carries 1.1 ns of the 1.7 ns excess; its pfet and nfet were not separated by a run. Its input is only 0.9 V high at that moment, against 1.22 V from idle.

**Attempt 1, a longer T_settle.** The wake delay's long pfets went from 5.4 to 5.6 um, which gives T_settle 24.75 ns at ss_cold in the periphery bench, against its limit of 25 ns. The wakeup bench at ss_cold (`signoff sim signoff/aro_puf.toml wakeup --corner ss_cold --samples 3`) gave ratios of 1.981 to 2.393 and 2.285 nominal: the longer first enable stopped the rings in another phase, and sample 3 then took 12.27 ns. Not kept.

**Attempt 2, a wider stage 0 nfet.** With stage 0's nfet at 2.1 um (slice 10.30 um), the same bench gave 2.30 to 2.61 in the samples and 2.54 nominal, but the footer peak of the wakeup bench at tt rose from 44.3 to 61.1 mV, over the 50 mV budget of the ring (architecture, aro_ring). On copies of that tt deck, 1.68 um gave 53.5 mV, and 8 and 9 um footers under the 2.1 um nfet 57.4 and 54.1 mV. Not kept.

Because the settling depends on where the ring stopped, copies of sample 3's deck were then run with the disable moved by 0 to 12.6 ns in eight steps of 1.8 ns (about an eighth of the period at ss_cold), keeping the 10 ns EN low, with the widths changed in the extracted netlist of the old slice. The slowest settling over the eight phases:

| Stage 0 | Slowest of eight stop phases | Footer peak at tt |
|---|---|---|
| nfet 1.26 um, pull-up 1.26 um (before) | 12.42 ns | 44.3 mV |
| nfet 2.1 um | 9.74 ns | 61.1 mV |
| pull-up 2.52 um | 10.83 ns | 43.6 mV (drawn, final slice) |
| pull-up 3.36 um | 10.31 ns | not run |

In sample 3's deck at the bench's own stop phase, stage 0's input stood at 0.941 V when CHAIN_EN rose with the 2.52 um pull-up, against 0.913 V. The pull-up's gate, CLOSE_EN_B, is low while the ring runs, so it adds only its junction to the return.

**Attempt 3, kept.** Stage 0's pull-up is 2.52 um, which widens the slice from 9.46 to 10.72 um (the multiplexer and the controller take their pitch from the array script). On the drawn and extracted core, the wakeup bench at ss_cold gives 2.38 nominal and 2.38 to 2.80 in the three samples (chain settling 8.60 to 9.93 ns), and at tt a footer peak of 43.6 mV (on the tree of this change, before its CI run). The CI run's figures are in the README. With the array's wire resistance (`signoff sim studies/aro_puf_rc.toml wakeup --corner ss_cold --samples 3 -j 4` on the tree of commit f892699), the nominal run gives 4.55 and samples 1 and 3 give 4.34 and 5.09, but sample 2 gives 1.988: after the 10 ns EN low its ring 12 settled in 11.91 ns, against 3.9 to 6.0 ns in every other enable of the four runs, with T_settle 23.67 ns. The sweep above found 10.8 ns in the slowest stop phase of sample 3 with capacitance only, and the wire resistance slows the ring by about 9%; in which phase this run stopped was not checked. Every run made one travelling edge. The shortfall stays in signoff/pending as wakeup_margin_mismatch, with its three attempts and its best figure, 1.988 with wire resistance.

### 20. Model drift on new samples

The model_drift row compares the model's predicted drift of the pair difference, from enrollment to the four supply and temperature extremes, with two fixed-seed threshold samples of pair 3 simulated on the extracted array (at most 0.05% RMS). The bench draws the samples device by device in the order of the extracted netlist, so the drawing of commit f892699 (failures 18 and 19), which renumbered the extracted devices, gave the row two new samples: their enrolled pair differences at tt are +1.81% and +2.67%, where the CI run of commit e631906 had -1.51% and +3.89%. In the CI run of commit f892699 the row failed at every corner, 0.069 to 0.092%, against 0.036% before. At tt, sample 1 drifted by +0.503% at 1.62 V and -40 C on transistors and by +0.283% in the model; every other extreme agreed within 0.11%.

Each figure below is the model bench at tt, run with ngspice on that CI run's extracted core and header (the bench's own environment variables set by hand, signoff's `.spiceinit`); the copy with nothing changed gave the CI run's 0.0924% again.

| Change | Drift error at tt |
|---|---|
| None | 0.0924% |
| Stage 0 pull-ups back to 1.26 um in the netlist (same draws) | 0.0805% |
| Attempt 1: the stage nfets shifted by 55 mV, their threshold sigma, instead of 30 mV | 0.0472% |
| Attempt 2: the stage 0 nfet shifted at every grid point, not only at the corner's own | 0.0968% |
| Attempt 3: a second-order term for the stage pfets and the pass nfets (a grid run with both shifted down) | 0.0923% |

The wider pull-up moves the figure by 0.012% only. No run separated the new draws from the rest of the drawing change (the straps and the wider slice), so the share of each is not known. The draws follow the order of the extracted netlist, so any redrawing gives the row new samples; drawing them by ring, role and stage would keep them across drawings, but would also replace the present two samples, and is left to the model's repair with more samples. The stage nfets have the widest draws (55 mV sigma at 0.42/0.15); with their second-order term taken over shifts of one sigma instead of 30 mV, and nothing else changed, the error halves (attempt 1). Attempt 1 is kept: at the other corners it gives 0.0395% (ss_cold), 0.0408% (ss_hot), 0.0540% (ff_cold) and 0.0516% (ff_hot), so the row is still missed at the fast corners. It moves the model's flip shares at tt to 0.81, 0.88, 0.92 and 0.76% at the four extremes, against 1.56, 1.44, 1.75 and 1.50% before and the Gaussian shares of `make flips` (1.23, 0.79, 0.77 and 0.83%). The row stands in signoff/pending as aro_puf:spec:model_drift with its best figure. The term that the model still misses at 1.62 V and -40 C, and a comparison on more than two samples, are the repairs of design review finding 24. They are done in failure 21, where the row holds at every corner.

### 21. Model repairs: samples, carried slopes and the residual at the extremes

The model bench now simulates twenty fixed-seed threshold samples, spread over the eight pairs (three on pairs 0 to 3, two on pairs 4 to 7), at enrollment and the four extremes. Each device's draw follows its ring, role and stage, so a redrawing that renumbers the extracted devices keeps the draws. The systematic term of each ring comes from its own pair without mismatch at the corner's own point, instead of one run of all eight pairs. The figures below are the model bench run outside signoff on the extracted core and headers of the CI run of commit a524df0, whose drawing is the present one, with the bench's environment variables set by hand; the last column of the first table and every other figure are from the kept bench. The clean-clone CI run of commit 35a84ff, which holds the kept bench, gave the same drift errors, flip shares and factors, with 248 to 346 CPU seconds a corner.

| Corner | Drift error, corner roles held in s/V | Drift error, kept | Model CPU |
|---|---|---|---|
| tt | 0.0602% | 0.0445% | 282 s |
| ss_cold | not run | 0.0466% | 342 s |
| ss_hot | not run | 0.0481% | 339 s |
| ff_cold | 0.0629% | 0.0464% | 250 s |
| ff_hot | 0.0565% | 0.0479% | 248 s |

| Problem | Cause | Fix |
|---|---|---|
| With twenty samples the bench took 361 CPU seconds at tt (limit 6 minutes); the slow corners, whose rings are slower, were not run with that stop | Each transient ran 6.3 periods past close at 0.75 of the last run's frequency, where the last measured rise comes 3.6 periods after close; the first run of a deck ran to 171 ns | A run stops (FIRST_RISE + PERIODS) / margin periods after close, with 0.9 of its point's own nominal run (0.93 for a sample) and 0.64 of the last run's frequency at a new point; the samples take their point's nominal frequency from the grid |
| The slow corners' first run of the tighter stop failed its measurement | The corner runs follow the grid's last point (1.98 V, 125 C) and took its frequency, 40% above that of the corner's own point | The nominal frequency at the corner's own point is kept in an ngspice variable (`set`), because a vector made with `let` belongs to its run's plot and is gone after the next `tran` |
| The model's drift missed the samples by 0.056 to 0.063% RMS, and the two ff corners, which share their process and samples, gave the model's own residual at 1.62 V and -40 C as 0.065% and 0.029% | The pull-ups, the tap gates and the stage 0 nfet are shifted at the corner's own point only and were held over the grid in seconds per volt. Their mismatch then moves the pair difference by the change of the period alone, a drift that the transistors do not show, and at ff_cold the corner run gave the pull-ups and tap gates 0.024% and 0.086% of the period per sigma, against 0.001% and 0.002% at ff_hot. Recomputed on the same samples with the pull-ups' and tap gates' slopes set to zero, the drift error is the same as with the fix below (0.0445% at tt), so these two roles carry nothing else | They keep their share of the period over the grid, and the stage 0 nfet follows the other stage nfets |
| The model's own residual at the extremes is 0.68 to 1.04 times the transistor samples' in pair sigmas (Gaussian shares 0.33 to 1.00% against 0.49 to 1.11%, in the datasheet), and at ss, 1.98 V and 125 C it is 0.68 times | The term that remains was not found. A regression of the drift error on each candidate sum over the samples at tt, before the fix of the carried slopes, explains about a quarter of it at 1.62 V with the third and fourth powers of the stage nfets' draws (R^2 0.22 and 0.27) and nothing over 0.11 at 1.98 V | The residual drift at each extreme is a measured parameter (attempts below) |

The residual drift that the model's terms give is scaled at each extreme, keeping each pair's slope against enrollment. Three ways of setting it were tried on the same runs:

| Attempt | Residual at an extreme | Worst gap of the model_flip_share row |
|---|---|---|
| 1 | The RMS drift error added as Gaussian noise, as before (model 1.12% against 0.59% at tt, 1.98 V and -40 C, 1,000 chips) | 3.07 (tt) |
| 2 | The model's residual scaled by the transistors' residual over the model's on the same samples; the samples' pair sigma is 13% over the 8,000-chip population's at tt and ss, and their model residual 18% under it at ss, 1.98 V and 125 C | 2.33 (tt), 1.54 (ss_cold) |
| 3 | Scaled so that the residual over the slope and pair sigma equals the samples' own ratio, against the model's own population of 8,000 chips; kept | 0.06 to 0.31 |

Attempt 3 takes the ratio that the Gaussian share depends on from the samples, whose residual and sigma come from the same draws. The factors are 0.96 to 1.47. The row is then held mostly by the counters' quantization and the jitter, which the population has and the Gaussian share does not, and by the 8,000-chip population's sampling error. The model's own Gaussian shares before the factor are in the datasheet beside the transistors'.

The 50 ps step leaves part of the transistor drift in the integration. Rerunning the tt bench at 25 ps moved the samples' drift by 0.019% RMS (0.060% at most) and the drift error from 0.0445% to 0.0418%, at 537 CPU seconds against 328 at 50 ps with the same stop, so 50 ps is kept. Between 12.5 ps with reltol 1e-4 and 12 ps the drift of two samples agreed within 0.001%.

The ageing follows the static law of the cited reaction-diffusion model with its exponents (model/nbti.py, tested against hand values at two temperatures and two overdrives). Every corner is aged by one mission profile, ten years at 1.98 V and 125 C with 23% activation, after the idle run at that supply and temperature. The mean ten-year shift of a stage pfet is 41 to 52 mV with the aging-resistant idle state and 61 to 76 mV (84 to 105 mV on the six pfets whose gates rest at 0 V) had the same rings idled as a conventional ring oscillator. The activation sets most of the shift in the aging-resistant state, because the idle inputs rest near VDD less a threshold.

### 22. Sequencer flow with the margin compare

With the margin compare added, the stock flow missed setup at the slow corner by 0.07 ns on counter A's enable-to-count path, against 0.387 ns of slack before, in `signoff sim signoff/aro_puf.toml flow --corner tt` on the working tree. The compare itself has 6.8 ns of slack on the 20 ns clk. Keeping each counter as its own module through synthesis (`SYNTH_KEEP_MODULES` in flow/config.mk) closed it, with 0.529 ns of setup slack at the slow corner and no route violation. The margin input has the same input delay as the other clk inputs.

### 23. Assembled core

The first drawing of the core ended the met3 crossing of the VSS strap at the centre of its via3 column beside the array, and the KLayout deck reported via3.4_a (4 places) while Magic reported met3.2 (4) and via3.5 (16). The met3 now runs 0.4 um past the landing, and both decks are clean.

A copy of the core with the tap tracks of rings 6 and 7 crossed, both in pair 3, matched its schematic in LVS. The two rings share every enable of their pair, so the crossed circuit is the same circuit with the names of its two rings exchanged, and only the response bit's sign would show it. The planted fault core_taps_crossed therefore crosses rings 5 and 6, which belong to two pairs, and LVS fails on it with the nets of both pairs reported. The case that LVS cannot see is covered by tests/test_layout_aro_core.py, which requires each tap to run on one straight met2 track from the array's pin to the multiplexer's and fails on the 6 and 7 copy. The first draft of the fault patch took the pin datatype (16) for a length, so its jog landed inside the array and shorted ring nets to VSS, and LVS failed for another reason than the crossing. The patch now measures from the multiplexer's top edge, and LVS reports only the nets of the crossing.

The selects, their complements and PARK run from the controller along the array's left side and back under the multiplexer, so `make core-wires` gives 32 to 92 fF on them against the 10 fF that the decks estimated, and 24 to 32 fF on EN and PAIR, which had no estimate. The decks now carry loads no lower than the extraction (periphery document). The selects switch only between pairs, so the active current did not move (378.6 uA at tt), and at ss_cold the heaviest select, SEL7, is fully on about 6 ns before tap 14 first moves, in one probe run of the core's own deck.

### 24. Window mode

The window code is latched at `start` and decoded into the last timer count of the window and the count floor, so a code change while busy waits for the next `start`. The logic bench checks the request clocks of every evaluation against the latched code. In scratch copies of the sequencer, a code read live failed 2 cases, a floor shifted one octave too far failed 2 and code 3 read as a third octave failed 7. The planted unshifted floor (window_floor_unshifted) fails the six cases at codes 1 to 3 whose counts sit exactly on their own floor. With the new cases the inverted compare fails 47 cases and the margin shifted off by one fails 5. The flow closes with 0.688 ns of setup slack at the slow corner, and the new logic on clk has 6.3 ns.

### 25. Held inputs above VDD at the crossings

With each process and passive corner taken at both supply ends, ss with low resistors and capacitors at 1.98 V and -40 C left the highest stage input 0.105 V above VDD 200 ns after the disable (`signoff sim studies/crossings.toml powerdown --corner ss_lowrc_cold_high`), against the project's 0.1 V. Every input that was high when the ring stopped sat 0.099 to 0.105 V above VDD, stage 0 as well as the others. Unless stated otherwise, the runs below are ngspice runs of copies of the sign-off decks and extracted netlists, with signoff's own .spiceinit, and the unchanged copy gave 0.1053 V again.

After the disable the pair's footer node floats up from about 0.05 V to 0.59 V within 200 ns, and the held-high inputs follow it. In a copy that switches 100 pF onto the footer nodes of rings 6 and 7 at the disable, the footer nodes stay under 0.02 V, stage 0's input stands 0.046 V above VDD and every other input less than 0.03 V. The figure also depends on where the ring stopped: moving the disable by 1 to 7 ns in 1 ns steps gave 0.075 to 0.111 V. The rise goes on after 200 ns. With EN held low on the controller before the change below, the highest input stood 0.115 V above VDD about 1 us after the disable and 0.125 V after 5 us at this crossing, and 0.081, 0.092 and 0.101 V at ff_cold. The same long runs were not made on the kept design.

Each attempt below changed the extracted netlist of the drawn controller in all eight pairs, except the last row, which is the drawn design under `signoff sim`. Each figure is the highest input above VDD 200 ns after the disable, at the bench's own stop phase unless the column says otherwise.

| Attempt | Change | Crossing | Worst of 8 stop phases | ff_cold | ss_cold | Deficit, ss_cold | Settle ratio, ss_cold | T_settle, ss_cold |
|---|---|---|---|---|---|---|---|---|
| none | CHAIN_EN_B pull-up 0.42/2 um, CLOSE_EN_B pull-up 0.42/0.3 um | 0.1053 V | 0.111 V | 0.0808 V | 0.0748 V | 0.632 V | 2.384 | 23.68 ns |
| 1 | a second 0.42/2 um pfet in series with the CHAIN_EN_B pull-up | 0.0987 V | 0.0987 V | 0.0672 V | 0.0627 V | 0.662 V | 2.378 | 23.68 ns |
| 2 | the series pfet 0.42/4 um | 0.1004 V | 0.1004 V | 0.0604 V | 0.0556 V | 0.764 V | 2.378 | 23.68 ns |
| 3 | the series pfet 0.42/3 um | 0.0816 V | not run | 0.0634 V | 0.0622 V | 0.698 V | 2.378 | 23.68 ns |
| 4 | attempt 2 and the CLOSE_EN_B pull-up 0.42/0.35 um | 0.0950 V | not run | 0.0603 V | 0.0597 V | 0.762 V | 2.323 | 23.68 ns |
| 1, drawn and kept | as attempt 1 | 0.0870 V | 0.1016 V (stage 0) | 0.0662 V | 0.0611 V | 0.662 V | 2.378 | 23.68 ns |

Other single changes, made on pair 3 only, gave 0.0947 V with one 0.42/6 um CHAIN_EN_B pull-up and 0.1044 V with a 0.42/0.6 um CLOSE_EN_B pull-up. Slowing CHAIN_EN's fall with a 0.42/2 um nfet made it worse (0.125 V), and 1 pF on the footer nodes gave 0.083 V. A longer series pfet raises the deficit at ss_cold, because every stage's pull-up except stage 0's shares the CHAIN_EN_B gate, so attempt 1 is kept, drawn at the right end of each controller slice past the selects with the outline and every pin unchanged. Over the eight stop phases its inputs other than stage 0 stay at or below 0.093 V, against 0.111 V before. Stage 0 still reaches 0.1016 V at one stop phase at this crossing, and 0.1015 V at one stop phase of ff with high resistors and capacitors, 1.98 V and -40 C. With stage 0's pull-up at 0.42 um in rings 6 and 7, in place of its 2.52 um (failure 19), stage 0 stays under 0.03 V at the worst stop phase and the highest input is 0.081 V, so the rest is stage 0's wide pull-up. That pull-up sets the wake-up margin with wire resistance, so it was left, and the stop phase and the rise after 200 ns stand in the pending list (overshoot_stop_phase). The series pfet loads CHAIN_EN slightly more, and ctrl_edge at ss_hot went from 0.478 to 0.488 ns (limit 0.5 ns). CHAIN_EN_B's disable rise now takes 47 to 118 ns from 10 to 90%, against 22 to 58 ns. The planted controller fault (chain_b_from_decoder) now moves both series pfets to the decoder output, and still fails the power-down row (0.989 V at tt on a patched copy).

The idle bench's 40 ns enable ended before the ring's third rising clock edge at ff with high resistors and capacitors, 1.62 V and 125 C, so its run check failed there. The enable now lasts 90 ns, as the powerdown bench's does (failure 15). The third rising edge then comes 22.6 ns before the disable at ss_cold with wire resistance (`signoff sim studies/aro_puf_rc.toml idle --corner ss_cold`), 27.0 ns before it at ss_cold with capacitance only, and 46.6 ns before it at that crossing. The idle row at ff_hot gave 2.347 uA (limit 20 uA).

### 26. A power-down probe below VSS read as missing

The clean-clone CI run of commit 521c412 failed on the planted controller fault chain_b_from_decoder, whose rerun of the powerdown bench gave a deficit of 1.104 V at ff_cold but no figure at ss_cold, so the fault counted as not caught. Its log shows nine stage inputs of the faulty pair at -8 to -49 mV 200 ns after the disable, and the bench counted an input as missing whenever its level read below 0 V, because the level was preset to -1 V for a failed measure. Both power-down benches now preset -1000 V and count a probe as missing only below -100 V. tests/test_powerdown.py runs the whole-core bench's measurement on sources, as tests/test_array_powerdown.py does for the array's, and both now hold an input at -45 mV to its level.

## Crossings of the ranges

The shortest whole-core benches were run once outside CI at corners that cross the ranges. The supply crossings below were run on the first cut, with the schematic array, by `signoff sim signoff/aro_puf.toml BENCH --corner CORNER --at vdd=V`, and every row held.

| Bench | Crossing | Figures |
|---|---|---|
| wakeup | ff at 125 C and 1.62 V | first edge 22.5 ns, 1 edge, 161.4 MHz |
| wakeup | ss at -40 C and 1.98 V | first edge 17.6 ns, 1 edge, 110.6 MHz |
| powerdown | ff at 125 C and 1.62 V | deficit 0.180 V |
| powerdown | ss at -40 C and 1.98 V | deficit 0.599 V |

The passives were crossed against the transistors by `make crossings` (studies/crossings.toml), each process and passive corner at both supply ends. Slow devices with low resistors and capacitors give a slow controller beside a fast ring load, and fast devices with high resistors and capacitors give a short wake delay beside a heavy ring load. On the present controller (failure 25), `signoff sim studies/crossings.toml powerdown wakeup idle` gave these figures, and every row held. Before the series pfet, the only miss was the highest input at ss with low R and C, 1.98 V and -40 C (0.1053 V).

| Corner | Powerdown deficit | Highest input above VDD | First edge | Edges | Settle ratio | T_settle | Ring | Footer peak | Idle current |
|---|---|---|---|---|---|---|---|---|---|
| ss, low R and C, 1.62 V, -40 C | 0.664 V | 0.056 V | 34.42 ns | 1 | 7.18 | 23.68 ns | 81.9 MHz | 31.2 mV | not run |
| ss, low R and C, 1.98 V, -40 C | 0.651 V | 0.087 V | 18.36 ns | 1 | 6.03 | 11.80 ns | 125.3 MHz | 43.0 mV | not run |
| ff, high R and C, 1.98 V, -40 C | 0.508 V | 0.090 V | 13.88 ns | 1 | 2.84 | 9.05 ns | 159.9 MHz | 46.1 mV | not run |
| ff, high R and C, 1.62 V, -40 C | 0.513 V | 0.048 V | 24.70 ns | 1 | 4.43 | 17.42 ns | 111.4 MHz | 34.4 mV | not run |
| ff, high R and C, 1.62 V, 125 C | 0.316 V | 0.003 V | 24.85 ns | 1 | 7.93 | 18.02 ns | 113.2 MHz | 46.5 mV | 1.272 uA |
| ff, high R and C, 1.98 V, 125 C | 0.302 V | 0.007 V | 17.26 ns | 1 | 7.40 | 12.13 ns | 148.2 MHz | 62.2 mV | 2.347 uA |

The mismatch bench runs its three samples at the first of these corners only, where the pair sigma was 0.881%, so it says no more than that the pair still differs there. These runs were made before the wire loads between blocks were raised to the core's extraction (periphery document), and were not repeated after it.
