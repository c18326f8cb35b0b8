# Extraction

OGLIT simulates netlists that Magic extracts from the kit's GDS, one cell per Magic run. Each netlist holds the cell's devices, every coupling capacitor (`ext2spice cthresh 0`) and the resistor network of each port net (`extract do resistance`, `extresist all`, `ext2spice extresist on`). `python -m oglit.netlists` then puts the ports in the order of the kit's CDL and shorts every resistor below 10 Ω. A shorted resistor merges its two nodes into one, which keeps the port name when it holds a port. Resistors and capacitors whose two ends land on one node are dropped.

## Running

You build the netlists with `make netlists`. Each cell is written to `build/netlists/sky130_fd_sc_hd__CELL.spice`, and all of them together to `build/netlists/cells.spice`. The extraction is set with these make variables:

| variable | default | effect |
|---|---|---|
| `SHORT_BELOW` | 10 | resistors below this many ohms are shorted; 0 keeps Magic's network whole |
| `EXTRESIST_TOLERANCE` | 1 | Magic's `extresist tolerance`, kept at Magic's own value |
| `EXTRACT_RESISTANCE` | yes | `no` gives the C-only netlist (`extract no resistance`, no `extresist`) |

The current settings are recorded in `build/netlists/settings`, so every netlist is extracted again when you change one of them. `python -m oglit.netlists` prints how many resistors, capacitors and nodes it kept. At 10 Ω it keeps 141 of the 225 resistors of clkinv_8, 90 of 162 for o311ai_2 and 96 of 223 for dfrtp_4, and every capacitor.

A netlist that the shorting cannot read is refused with its file and line. This covers a resistor without a value in ohms, an element other than X, M, D, R or C inside the subcircuit, and a resistor below the threshold that would join two ports.

## Magic's own settings

In Magic 8.3.629, `extresist tolerance` from 1e-6 to 1e12, `extresist threshold` from 0 to 100 and `extresist simplify` on or off give the same network for clkinv_8, o311ai_2 and dfrtp_4 (225, 162 and 223 resistors). The networks were compared as graphs of element values and device terminals, without node names. Only the order of the cards and the numbering of the node suffixes (`.t4`, `.n5`) change, and they also change between two runs with the same settings. Two extractions of a cell are therefore compared as networks, never as text.

Note that in these cells Magic expands only the port nets. The internal nets stay lumped, with their capacitance but without resistance. These are 13 of the 21 nets of dfrtp_4 and 4 of the 14 nets of o311ai_2; clkinv_8 has none.

## Choice of the threshold

The threshold was chosen by a study that you run with `make rc-study`. It extracts unreduced and C-only netlists of its own, shorts the unreduced ones at 2, 10 and 50 Ω, and simulates every network at `tt_025C_1v80` and `tt_025C_0v90`. The thresholds follow the spread of the resistor values. Between 10% and 19% of the resistors of each cell are below 2 Ω, and none of these touches a transistor terminal. Below 10 Ω lie 28% to 41% of them. The 50 Ω threshold also takes in the resistors of about 40 Ω, nearly all of which join a transistor terminal (a `.t` node) to its net. The study writes only under `build/study/`.

| cell | arc | side inputs | points at 1.80 V (input slew, load) |
|---|---|---|---|
| clkinv_8 | A->Y | none | 23.1 ps, 7.02 fF; 53.1 ps, 98.5 fF; 282 ps, 369 fF |
| o311ai_2 | A1->Y | A2=A3=0, B1=C1=1 | 23.1 ps, 2.74 fF; 53.1 ps, 15.0 fF; 282 ps, 82.4 fF |
| dfrtp_4 | CLK->Q, Q rising and falling | RESET_B=1 | 23.1 ps, 5.17 fF; 53.1 ps, 53.4 fF; 282 ps, 171 fF |

The points are index points of the kit's tables. At 0.90 V each input slew is multiplied by the ratio of the FO4 delays of clkinv_8 at 0.90 V and 1.80 V on the unreduced network (18.84), and the loads are unchanged. The combinational arcs run in the product's arc deck. The flop deck holds RESET_B low for the first 2% of its window with D high, clocks Q high at 10% of the window, lowers D an eighth of the window later and clocks Q low half a window after the first edge. D is therefore settled for at least 3.2 ns at 1.80 V before the edge that captures it.

Delay is measured at 50% and slew between 20% and 80%, as in the kit's header. The comparison uses a largest time step of the window over 8,000, four times finer than the product's, because the product's step moves the smallest flop slew by 0.4%. On a step four times finer again, no delay or slew of the unreduced network moves by more than 0.04%. The transient time is ngspice's own `Transient analysis time` (printed by `rusage trantime`) on the product's step. It is the median of five runs of each deck, with at most three runs at once, summed over a cell's three points and divided by the same sum for the C-only netlist.

The kit's values come from its `tt_025C_1v80` Liberty file, read with liberty-parser and interpolated bilinearly. They are used only for this comparison and are never written into an OGLIT library.

### Results

The tables below are generated by `extract/rc_study.py` and copied from `build/study/rc_study.md`. They were made at commit 2f47d49401b802b47b9d9b18186459cb0a2e4c4d with ngspice-45 by `make rc-study OGLIT_WORKERS=3 JOBS=3`. Each error is the largest in magnitude over the three points, with its sign.

<!-- Generated by extract/rc_study.py; do not edit. -->

Run: commit 2f47d49401b802b47b9d9b18186459cb0a2e4c4d, ngspice-45, `extract/rc_study.py --rc build/study/netlists/rc --c build/study/netlists/c --build build/study` with OGLIT_WORKERS=3.

FO4 of clkinv_8 on the unreduced network: 145.34 ps at 1.80 V, 2738.81 ps at 0.90 V; input slews at 0.90 V are scaled by 18.844.

| network | clkinv_8 R / C | o311ai_2 R / C | dfrtp_4 R / C |
|---|---|---|---|
| unreduced | 225 / 195 | 162 / 198 | 223 / 283 |
| short 2 ohm | 201 / 195 | 138 / 198 | 181 / 283 |
| short 10 ohm | 141 / 195 | 90 / 198 | 96 / 283 |
| short 50 ohm | 80 / 195 | 71 / 198 | 74 / 283 |
| C-only | 0 / 15 | 0 / 75 | 0 / 118 |

Largest delay / slew error against the unreduced network over the three points, in %:

| cell | edge | supply | short 2 ohm | short 10 ohm | short 50 ohm | C-only |
|---|---|---|---|---|---|---|
| clkinv_8 | rise | 1.80 V | -0.08 / -0.11 | -0.27 / -0.37 | -2.05 / -4.62 | -14.81 / -26.40 |
| clkinv_8 | rise | 0.90 V | -0.01 / -0.01 | -0.04 / -0.05 | -0.17 / -0.20 | -9.06 / -17.15 |
| clkinv_8 | fall | 1.80 V | -0.10 / -0.14 | -0.28 / -0.38 | -1.12 / -2.39 | -13.04 / -26.44 |
| clkinv_8 | fall | 0.90 V | -0.03 / -0.05 | -0.08 / -0.16 | -0.29 / -0.59 | -5.78 / -23.01 |
| o311ai_2 | rise | 1.80 V | -0.00 / -0.00 | -0.11 / -0.10 | -0.37 / -0.35 | -10.93 / -17.52 |
| o311ai_2 | rise | 0.90 V | -0.00 / -0.00 | -0.01 / -0.01 | -0.03 / -0.03 | -8.59 / -13.19 |
| o311ai_2 | fall | 1.80 V | -0.01 / -0.01 | -0.22 / -0.24 | -0.71 / -0.79 | -16.29 / -23.56 |
| o311ai_2 | fall | 0.90 V | -0.00 / -0.00 | -0.05 / -0.06 | -0.17 / -0.19 | -10.23 / -16.45 |
| dfrtp_4 | rise | 1.80 V | -0.08 / -0.18 | -0.16 / -0.26 | -0.54 / -1.21 | -7.16 / -14.88 |
| dfrtp_4 | rise | 0.90 V | -0.01 / -0.02 | -0.03 / -0.04 | -0.07 / -0.11 | -2.21 / -8.96 |
| dfrtp_4 | fall | 1.80 V | -0.07 / -0.26 | -0.15 / -0.39 | -0.54 / -1.74 | -6.91 / -16.15 |
| dfrtp_4 | fall | 0.90 V | -0.01 / -0.08 | -0.02 / -0.10 | -0.07 / -0.28 | -1.87 / -3.47 |

Largest delay / slew error against the kit's tt_025C_1v80 tables over the three points, in %:

| cell | edge | unreduced | short 2 ohm | short 10 ohm | short 50 ohm | C-only |
|---|---|---|---|---|---|---|
| clkinv_8 | rise | +3.58 / +19.44 | +3.51 / +19.30 | +3.33 / +19.00 | -2.40 / +15.99 | -12.95 / -17.47 |
| clkinv_8 | fall | +2.54 / +21.09 | +2.45 / +20.93 | +2.26 / +20.63 | -1.85 / +19.08 | -11.35 / -16.34 |
| o311ai_2 | rise | +6.44 / +22.10 | +6.44 / +22.10 | +6.33 / +21.98 | +6.05 / +21.67 | -5.19 / -1.55 |
| o311ai_2 | fall | +4.93 / +10.48 | +4.92 / +10.47 | +4.70 / +10.21 | +4.18 / +9.60 | -12.16 / -15.55 |
| dfrtp_4 | rise | +8.95 / +18.94 | +8.92 / +18.84 | +8.84 / +18.73 | +8.60 / +18.36 | +3.15 / -2.11 |
| dfrtp_4 | fall | +16.26 / +28.89 | +16.23 / +28.79 | +16.16 / +28.72 | +15.83 / +28.45 | +8.22 / +8.07 |

Transient analysis time reported by ngspice, median of 5 runs of each deck, summed over the three points, as a ratio to the C-only decks:

| cell | supply | unreduced | short 2 ohm | short 10 ohm | short 50 ohm | C-only | C-only time |
|---|---|---|---|---|---|---|---|
| clkinv_8 | 1.80 V | 2.03 | 1.94 | 1.68 | 1.42 | 1.00 | 1029 ms |
| clkinv_8 | 0.90 V | 1.95 | 1.67 | 1.48 | 1.28 | 1.00 | 1171 ms |
| o311ai_2 | 1.80 V | 1.52 | 1.45 | 1.33 | 1.27 | 1.00 | 1253 ms |
| o311ai_2 | 0.90 V | 1.76 | 1.52 | 1.61 | 1.32 | 1.00 | 1228 ms |
| dfrtp_4 | 1.80 V | 1.56 | 1.38 | 1.23 | 1.23 | 1.00 | 2223 ms |
| dfrtp_4 | 0.90 V | 1.59 | 1.54 | 1.38 | 1.29 | 1.00 | 2116 ms |

Delays and slews come from decks whose largest time step is the window over 8000, and the run times from the same decks on the product's window over 2000. With the window over 32000, the unreduced network's delays and slews move by at most 0.036%.

Chosen: short 10 ohm (SHORT_BELOW=10).

The run times were measured while other work shared the machine. A first run of the study at commit c4d5029 gave ratios that differ from these by up to 0.3, so only their rough order is firm.

### Choice

The 10 Ω network is chosen (`SHORT_BELOW ?= 10` in `extract/netlists.mk`). It is the smallest network whose delays and slews all stay within 1% of the unreduced network at both supplies. Its largest error is 0.39% (the dfrtp_4 fall slew at 1.80 V), and it cuts the resistors by 37% for clkinv_8, 44% for o311ai_2 and 57% for dfrtp_4. The 50 Ω network misses the limit, with the clkinv_8 rise slew 4.6% fast at 1.80 V. The C-only netlist is 2% to 16% fast in delay and 3% to 26% fast in slew, so it is not a candidate. The 10 Ω decks take 1.2 to 1.7 times the transient time of the C-only decks, against 1.5 to 2.0 times for the unreduced ones.

Against the kit at `tt_025C_1v80`, the RC networks are within about 1% in delay at the middle and large points of clkinv_8. The largest differences are at the smallest points, where the RC slews are 10% to 29% above the kit, and at dfrtp_4, whose delays are 8% to 16% above it. The C-only netlist is closer to the kit on dfrtp_4, whose internal nets have no resistance in either netlist.
