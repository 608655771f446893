# Controller, multiplexer and buffer

These notes cover `aro_ctrl`, `aro_mux` and `aro_buffer`. All three are static CMOS built from `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, with junction areas and perimeters on every device, and all three are drawn (section Layout). The Results section keeps the figures of the first transistor-level cut, with schematic blocks and estimated wire loads; the drawn blocks' figures are in the datasheet.

| Cell | MOSFETs |
|---|---|
| `aro_ctrl` | 228 (limit 250) |
| `aro_mux` | 34 |
| `aro_buffer` | 4 (8 for the two buffers) |
| analog core with `aro_array` (1,120) | 1,390 (limit 1,450) |

## Controller

EN and the three PAIR bits enter through small inverters, so each pin loads the driving cell with about 2 fF. An internal EN (`en_i`, 2/4 um) feeds the eight decoder gates and the wake delay. Every pair has its own slice:

| Node | Gate | Size (n/p, um) | Load it was sized for |
|---|---|---|---|
| `chain_b<p>` | NAND4 of `en_i` and the three literals | 1.5 / 0.84 | chain driver and close gate |
| `CHAIN_EN<p>` | inverter of `chain_b<p>` | 2 / 4 | 24 gate nfets, 2 footers, wire (about 40 fF) |
| `CHAIN_EN_B<p>` | inverter of `CHAIN_EN<p>` | 1.5 / two 0.42 with L = 2 in series | 24 gate pfets, 24 lvt pull-ups, wire (about 112 fF drawn) |
| `CLOSE_EN<p>` | NOR2 of `chain_b<p>` and `close_b` | 1 / 4 (series) | 2 gate nfets, wire, two inverters |
| `CLOSE_EN_B<p>` | inverter of `CLOSE_EN<p>` | 1 / 0.42 with L = 0.3 | 2 gate pfets, 2 pull-ups, 2 tap gates, wire |
| `SEL_B<p>`, `SEL<p>` | two inverters after `CLOSE_EN<p>` | 0.64 / 1.26 | 2 multiplexer gates, wire |

The close gate takes the decoder output rather than the delayed enable, so when EN falls `CLOSE_EN` drops together with `CHAIN_EN` (it falls 12 to 20 ps earlier at every corner). `PARK` is the buffered `close_b`, because exactly one pair is decoded at any time and so no pair is in its close phase exactly when `close_b` is high.

The pfets of the `CHAIN_EN_B` and `CLOSE_EN_B` inverters are long and narrow, so both signals rise slowly when EN falls, while their falling, wake-up edges keep their nfets. `CHAIN_EN_B` rises through two 0.42/2 um pfets in series and takes 47 to 118 ns from 10 to 90% (ff_cold to ss_hot). The second pfet is drawn at the right end of the slice, past the selects, and meets the first on met1 over the p strips, so the slice's outputs stay where they were. With fast rises the stage inputs that were high were left up to 0.21 V above VDD after a disable (design notes, failure 13), and with one 0.42/2 um pfet up to 0.111 V at ss with low resistors and capacitors, 1.98 V and -40 C.

### Wake delay

The wake delay is three stage pairs. Each pair is a gate with `en_i` as one input (the first is an inverter of `en_i`) followed by an inverter. Only the rising wave is slow: the gates pull down through a 0.42/1.3 um NMOS and the inverters pull up through a 0.42/5.4 um PMOS, while the devices that reset the chain are short. When EN falls, every gate output rises within one gate delay and the whole chain is back at rest within about 1 ns. Two short inverters square up the slow ramp, and a 2/2 um NAND2 with `en_i` drives `close_b` into the eight close gates.

T_settle must be at least twice the chain settling time at every corner and at most 25 ns at ss_cold. Note that at ss_cold the open chain takes 9.4 ns to settle, not 13 stage delays (6.3 ns). The lvt pull-ups leave the idle inputs at about 0.97 V there, so the first stages start from a weak fight. The delay is therefore set against the settling time measured at each corner.

| Corner | Ring stage delay (ps) | Chain settling, measured (ns) | 2 x max(13 stages, measured) (ns) | T_settle (ns) |
|---|---|---|---|---|
| tt | 288 | 4.04 | 8.1 | 14.38 |
| ss_cold | 486 | 9.44 | 18.9 | 22.09 |
| ss_hot | 443 | 3.17 | 11.5 | 23.68 |
| ff_cold | 200 | 2.83 | 5.7 | 8.77 |
| ff_hot | 203 | 1.29 | 5.3 | 12.49 |

T_settle is taken from the 50% point of `CHAIN_EN` to the 50% point of `CLOSE_EN`. From the EN pin it is 0.2 to 0.5 ns longer. At ss_cold T_settle sits 17% above its lower bound and 12% below its upper bound.

## Multiplexer

Each side is eight transmission gates of minimum size (0.42/0.15 um both devices) onto `OUT_A` or `OUT_B`, with one 0.42 um nfet per output that pulls it low while `PARK` is high. The tap gate's series PMOS sets the rising edge, so a wider switch only adds junction load to the output and to every tap. With 0.84 um pfets the `OUT_A` rise at ss_cold improved from 1.74 to 1.55 ns, but the tap itself slowed from 1.17 to 1.40 ns, so the minimum size was kept. Sides A and B are built alike, so every ring sees the same load.

`SEL` rises two inverter delays after `CLOSE_EN`. At the close the tap gate releases while stage 0 is still low, so each tap shows a runt of up to 0.20 V (ff_hot) for about 200 ps. Because the switch is still opening, `OUT_A` sees at most 0.08 V and the buffer output does not move at any corner.

## Buffer

The buffer is two inverters. The first (0.42/0.84 um) loads `OUT_A` with about 2 fF. The second (2.5/5.5 um) drives the clock pin of a `sky130_fd_sc_hd__dfrtp_1` and 50 fF of wire. The multiplexer output rises slowly (1.05 ns at tt, 1.74 ns at ss_cold), and the two-stage chain restores it to edges of about 0.2 ns.

## Results

Every figure comes from one of the testbenches below. Each uses the PDK models at the named corner (ss with high resistance and capacitance, ff with low) and drives EN and PAIR through `sky130_fd_sc_hd__buf_2` from 100 ps ramps.

| Testbench | Circuit |
|---|---|
| wake | `aro_ctrl`, two `aro_ring` instances as pair 5, `aro_mux`, two `aro_buffer` into `dfrtp_1` plus 50 fF. The wires are 20 fF on every controller output and on `PARK`, 20 fF on every tap, and 10 fF on each multiplexer output. The other pairs' outputs carry their measured gate loads. EN is high from 5 to 85 ns, low for 10 ns, then high until 165 ns |
| wake, full array | as wake, with `aro_array` and pair 3, at tt |
| idle | the wake circuit at ff_hot, EN high from 5 to 60 ns, current averaged from 10.00 to 10.06 us |
| buffer at 250 MHz | `aro_buffer` into `dfrtp_1` plus 50 fF, driven by a 250 MHz source with 1.4 ns ramps through 2 kohm, at ss_cold |
| ring probe | one or two `aro_ring` with ideal enables, for stage delay, settling and gate loads |

Wake testbench, first enable. The second enable after the 10 ns low pulse gave the same figures within 15 ps.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| T_settle (ns) | 14.38 | 22.09 | 23.68 | 8.77 | 12.49 |
| EN to first full-swing clock edge, later of A and B (ns) | 19.7 | 31.2 | 31.8 | 12.5 | 16.3 |
| Ring frequency at both taps and both clocks (MHz) | 133.4 | 79.1 | 86.9 | 192.6 | 189.5 |
| Edges travelling in the ring, 1 to 15 ns after each close | 1 | 1 | 1 | 1 | 1 |
| Worst enable or select edge, 10 to 90% (ps) | 237 | 342 | 301 | 204 | 196 |
| `PARK` edge, worst (ps) | 165 | 242 | 207 | 140 | 139 |
| EN pin falling to `CHAIN_EN` 50% (ps) | 370 | 545 | 512 | 284 | 297 |
| `CLOSE_EN` fall minus `CHAIN_EN` fall (ps) | -16 | -16 | -20 | -14 | -12 |
| Clock rise / fall, 10 to 90% (ps) | 157 / 112 | 208 / 132 | 216 / 166 | 126 / 86 | 142 / 108 |
| Clock swing, min / max (V) | -0.006 / 1.823 | -0.014 / 1.651 | -0.005 / 1.638 | -0.005 / 2.005 | -0.001 / 1.998 |
| Current of one buffer (uA) | 16.7 | 8.7 | 9.9 | 26.9 | 30.9 |
| Charge current through one tap into the multiplexer and its wires (uA) | 9.1 | 4.9 | 5.4 | 14.3 | 14.2 |

The edge count is the number of adjacent stage outputs at the same level, sampled over the window. The same count reads 3 on a ring started from initial conditions with three edges. Such edges merge within about 20 ns at tt, which is why the count starts 1 ns after the close. After the 10 ns low pulse at every corner, `close_b` was back at the supply and the last delay node at 0 V when EN rose again. T_settle then repeated to within 10 ps.

The full-array run at tt (pair 3) was made before the footer change and the last delay adjustment (below). It gave the same figures as the pair-5 run of that netlist to within 1 ps. Every other pair's `CHAIN_EN` and `CLOSE_EN` stayed below 20 mV throughout.

Buffer at 250 MHz, ss_cold: rise 200 ps, fall 126 ps, swing -0.015 to 1.652 V, 27 uA.

Idle testbench, ff_hot, 10 us after disable:

| Supply | Current |
|---|---|
| `aro_mux` | 0.35 nA |
| each `aro_buffer` | 0.84 uA |
| two rings of the pair | 18.5 nA |
| `aro_ctrl` (own supply) | 8.6 uA |

## Layout

Each block is drawn by a short gdstk script in layout/, from its device sizes as named constants, and signed off in signoff/aro_periphery.toml with one row on each block alone. The three are placed around the array: the controller above its head, where the enables enter, and the multiplexer below its foot, where the taps leave.

![The drawn buffer, multiplexer and controller, from the bottom](aro_periphery.png)

doc/aro_periphery.png is generated by layout/plot_periphery.py from the three GDS files (`make layout-plot`).

| Block | Size | Floorplan | Row on the block alone |
|---|---|---|---|
| `aro_mux` | 170.28 x 6.47 um | One switch column drawn once, two to a pair cell stepped eight times at twice the array's slice pitch, so each tap enters from the top straight above its gate in the array's tap order. OUT_A and OUT_B run the whole width between VSS shields and swap rows twice, so both see the same neighbours. The park devices sit at the right end at the column pitch | The capacitance on tap 2p against tap 2p+1 with pair p selected (at most 0.03 fF) and the delay from tap 2p to OUT_A against tap 2p+1 to OUT_B (at most 1 ps), worst pair and edge |
| `aro_buffer` | 3.52 x 4.42 um | One cell, used for both clocks in one orientation, stage 1 in four fingers. IN at the top edge, OUT at the bottom, VDD and VSS straps along the edges | Clock edge into a dfrtp_1 clock pin and 50 fF (at most 300 ps), and the settled output within 10% of each rail |
| `aro_ctrl` | 151.36 x 22.70 um | One pair slice drawn once and stepped eight times at the array's pair pitch (18.92 um), its six outputs on the bottom edge. The pair code is chosen by one via for each bit onto eight literal buses. EN input, literals, wake delay, close gate and park driver in one row above | The wake edges of the selected pair's enables into two rings and the array's wire (at most 0.5 ns), and T_settle at ss_cold (20 to 25 ns) |

The macro's testbenches keep the four blocks as separate extracted cells, because a listed parent hides its children's layout, so the wires between the blocks stay as estimated loads in spice/aro_periphery.spice. Each load is set no lower than the wire that the assembled core adds to its net: the core's extracted capacitance on the net less what the four blocks' own extractions already carry (`make core-wires`, on the layout of the core document). Inside the blocks the extraction gives the wiring, for example about 34 fF on each multiplexer output bus, against the 10 fF once estimated for the whole output.

| Nets | Load in the decks (fF) | Wire from the core's extraction (fF) | Load before the core was assembled (fF) |
|---|---|---|---|
| CHAIN_EN, CHAIN_EN_B, CLOSE_EN, CLOSE_EN_B of each pair | 5 | 0.99 to 1.98 | 5 |
| TAP0 to TAP15 | 14 | 0.16 to 0.17 | 14 |
| SEL0 to SEL7 | 33, 42, 51, 59, 68, 77, 86, 73 | 32.34, 41.19, 50.07, 58.95, 67.85, 76.75, 85.72, 72.27 | 10 |
| SEL_B0 to SEL_B7 | 32, 40, 48, 57, 66, 75, 84, 93 | 31.62, 39.10, 47.78, 56.65, 65.54, 74.45, 83.41, 92.40 | 10 |
| PARK | 58 | 57.58 | 10 |
| OUT_A, OUT_B | 10 | 1.18, 1.09 | 10 |
| EN, PAIR0 to PAIR2 | 24, 32, 32, 32 | 23.65, 31.34, 31.93, 31.98 | none |
| CLK_A, CLK_B, to the core's pins | inside the 50 fF of each counter clock | 0.91, 0.17 | inside the 50 fF |

The selects, PARK, EN and PAIR run past the array's side, so they carried three to nine times the first estimate. They switch only between pairs, and with the raised loads `signoff sim signoff/aro_puf.toml active --corner tt` gave 378.6 uA (379 uA in the CI run of commit 35a84ff), and `signoff sim signoff/aro_puf.toml wakeup --corner ss_cold` gave a first counter edge of 35.65 ns and T_settle over chain settling of 2.385 (35.5 ns and 2.38 in the CI run of commit 35a84ff). The core's own row, on the core extracted whole, gives 34.95 ns at ss_cold for pair 7, whose selects run furthest (core document).

## Open points

- The controller leaks 8.6 uA at ff_hot while idle. It has its own supply in the idle row, but the figure is not small next to the 6 uA budget of the rest. It was not broken down by device, but the wide decoder and driver devices are the likely source.
- From the EN pin, the enables fall 4 gate delays late (0.28 to 0.55 ns). These are the two input inverters, the decoder and the driver. The wake delay itself resets within one gate delay of `en_i`.
- The last clock pulse before EN falls can be short, down to 0.68 ns wide at ff_cold. The sequencer's handshake stops the counters before EN falls, but the ring-domain synchroniser flops still see this pulse.
- The PMOS gates of the buffer's first stage and of the controller sit at 0 V while idle. Neither is part of the response.
