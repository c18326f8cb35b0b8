# Extraction

OGLIT simulates netlists that Magic extracts from the kit's GDS, one cell per Magic run. Each netlist holds the cell's devices, every coupling capacitor (`ext2spice cthresh 0`) and the resistor network of each port net (`extract do resistance`, `extresist all`, `ext2spice extresist on`). The network holds the diffusion contacts, the local interconnect, mcon and metal. The diffusion between each contact and its gate has no resistance in the network, because the device model carries it through its `nrd` and `nrs`, and the models' own contact is taken out of them. `python -m oglit.netlists` then takes off the substrate capacitance that Magic's `extresist` adds for each network's coupling, sets `nrd` and `nrs` on every device line, puts the ports in the order of the kit's CDL and shorts every resistor below 10 Ω. A shorted resistor merges its two nodes into one, which keeps the port name when it holds a port. Resistors and capacitors whose two ends land on one node are dropped.

## Running

You build the netlists with `make netlists`. Each cell is written to `build/netlists/sky130_fd_sc_hd__CELL.spice`, and all of them together to `build/netlists/cells.spice`. The extraction is set with these make variables:

| variable | default | effect |
|---|---|---|
| `SHORT_BELOW` | 10 | resistors below this many ohms are shorted; 0 keeps Magic's network whole |
| `DIFFUSION_RESISTANCE` | model | `model` leaves the device diffusion to the device models; `network` extracts with the kit's own tech file, which also puts it in the network |
| `EXTRESIST_SKIP` | empty | Magic types given to `extresist skip`, one command each |
| `EXTRESIST_TOLERANCE` | 1 | Magic's `extresist tolerance`, kept at Magic's own value |
| `EXTRACT_RESISTANCE` | yes | `no` gives the C-only netlist (`extract no resistance`, no `extresist`), `lumped` the C-only netlist of the same `extract do resistance` run |
| `CONTACTS` | network | `network` keeps the diffusion contacts in the network and gives each device the diffusion alone; `model` gives the contacts no resistance in the network and leaves the models' default, which holds one; `twice` keeps both, as the netlists were before the repair. The default is `model` for a C-only netlist |
| `COUPLING` | once | `twice` keeps the substrate capacitors that repeat each network's coupling |

The current settings are recorded in `build/netlists/settings`, so every netlist is extracted again when you change one of them. `python -m oglit.netlists` prints how many resistors, capacitors and nodes it kept. At 10 Ω it keeps 105 of the 189 resistors of clkinv_8, 72 of 135 for o311ai_2, 72 of 199 for dfrtp_4, 65 of 147 for mux4_1, 88 of 188 for fa_2 and 17 of 29 for dlygate4sd3_1, and every capacitor.

A netlist that the shorting cannot read is refused with its file and line. This covers a resistor without a value in ohms, an element other than X, M, D, R or C inside the subcircuit, and a resistor below the threshold that would join two ports.

`CONTACTS=twice` and `COUPLING=twice` exist for the extraction study, which compares the repaired netlists with those of before. Never characterise a library with them.

## Diffusion resistance

With the kit's own tech file, Magic's `extresist` puts the diffusion between each contact and its gate into the network, at 197 Ω per square for p diffusion and 120 Ω for n diffusion. The single output pfet of mux4_1 (W = 1 µm) has one contact at the top of each terminal, so the network routes its current along the device's width through 0.26 µm of diffusion and gives it 849 Ω from X to its drain and 877 Ω from VPWR to its source. The combined models add the diffusion a second time through their default extrinsic resistance (section Contacts).

The diffusion is therefore left to the model. `make netlists` writes a copy of the kit's tech file, `build/netlists/tech/sky130A.tech`, in which the sheet resistance of the device diffusion types (`*ndiff`, `*pdiff` and their 5 V twins) is 0, and Magic reads it in place of the kit's. Tap diffusion and every contact keep the kit's values (585 Ω a cut on p diffusion, 185 Ω on n diffusion, 9.3 Ω an mcon), except that `CONTACTS=model` gives the device diffusion contacts 0 Ω. The same copy gives the diffusion no area or perimeter capacitance to the substrate or a well, as the kit's own file does, so each device's junction capacitance comes only from its `ad`, `as`, `pd` and `ps`.

Each terminal resistance of the output devices of mux4_1 and dlygate4sd3_1, and of the clkinv_8 finger nearest its output label, is compared with a hand calculation from the kit's layout (`extract/terminals.py`). The diffusion contacts of the terminal count in parallel, and the local interconnect, mcon and metal1 from them to the port's label count by their squares along a straight run. `tests/test_terminals.py` requires every extracted value within 30% of that calculation, and expects the earlier network (a mux4_1 extraction with the kit's tech file, under `tests/cases/`) to miss it.

`extresist skip` of `ndiff`, `pdiff`, `ndiffc` and `pdiffc` leaves the network of Magic 8.3.629 unchanged (849.028 Ω from X to the drain of mux4_1's output pfet, before and after), so it is no way to leave the diffusion out here.

## Contacts

The combined models give each device an extrinsic resistance of `rsh` times `nrd` on its drain and `rsh` times `nrs` on its source. `rsh` is the subcircuit's `swx_nrds` (361·nf/w + 1489 Ω a square for `sky130_fd_pr__pfet_01v8_hvt`, 89.1·nf/w + 443.5 Ω for `sky130_fd_pr__nfet_01v8`, w in µm), and the default `nrd = nrs = 0.14/w` squares. That is 259 Ω on each terminal of a 1 µm pfet, 9.4 times the 0.14 squares of p diffusion and close to a standard terminal of contacts and diffusion. Its p to n ratio (3.36) follows the per-cut contact ratio of the tech file (585/185 = 3.16), not the diffusion sheet ratio (197/120 = 1.64). The default term therefore already holds a contact, and with Magic's contacts in the network every terminal counted its contact twice (mux4_1's output pfet had 585 Ω of network contact and 259 Ω of model).

The contacts stay in the network, because there they follow the layout: a terminal with one cut, or a contact strip shared by two fingers, gets the resistance it has. Each device line then gets

    nrd = sheet × nrd0 / rsh,   nrs = sheet × nrs0 / rsh

where `sheet` is the diffusion's sheet resistance in the first extract style of the kit's tech file (197 Ω for p, 120 Ω for n), `nrd0` and `nrs0` are the model's own default squares and `rsh` is evaluated from the model's `swx_nrds` for the device's width and finger count. So `rsh` times `nrd` is the diffusion alone (27.58 Ω on a 1 µm pfet). Every expression is read from the kit's model library when the netlist is written, never typed in. `sky130_fd_pr__special_nfet_01v8`, which dfrtp_4 uses, is a legacy model with `rsh = 1` and `nrd = nrs = 0`, so it has no extrinsic term and keeps its default, and its contacts stay in the network alone. A device whose model is of neither kind, or whose expression cannot be evaluated, is refused with the netlist's file and line.

`tests/test_squares.py` reads the terminal resistance of mux4_1's output pfet back from ngspice: the device is biased fully on with its terminals held by sources, and the drop between the applied and the internal terminal voltages at its own current gives 27.58 Ω on each side against 197 × 0.14/1 = 27.58 Ω by hand (bound 1%). The same pfet with the default squares reads back 259.0 Ω and fails, and a special_nfet_01v8 of dfrtp_4 reads back 0 Ω.

## Coupling capacitance

Magic's `extresist` gives the nodes of every network it builds substrate capacitors (to VNB) that add up to the net's coupling capacitance, while `ext2spice` still writes the coupling capacitors. On clkinv_8 A the network's nodes held 2.090 fF to VNB, the sum of A's coupling to Y, VPB, VPWR and VGND, on top of the net's own 0.821 fF, so every pin and every output was heavier than its layout. `oglit.netlists` finds each net as the nodes its resistors join, sums the net's coupling to every other net, and scales every substrate capacitor of the net by one factor, so that its substrate capacitance falls by exactly the coupling. Each node keeps the share of the net's substrate capacitance that Magic gave it, so the network's resistance still lies between the pin and the load as in the layout. A net whose substrate capacitance is less than its coupling (beyond the rounding of Magic's five digits) is refused, because its netlist is not of the form the repair expects.

The reference is a C-only netlist of the same Magic run, `extract do resistance` without `extresist` (`EXTRACT_RESISTANCE=lumped`). `tests/test_netlists.py` compares the capacitance of every port net to every other net of the six cells with it, within 1% or 0.01 fF, and the largest difference is 0.002 fF. A copy of clkinv_8's netlist from before the repair (`tests/cases/clkinv_8_coupling_twice.spice`) fails it with 2.911 fF from A to VNB against 0.821 fF.

Note that `extract no resistance` gives some nets less substrate capacitance than `extract do resistance` with the same geometry and the same coupling capacitors: 16.6 aF less on dfrtp_4's VGND and 17.1 aF less on o311ai_2's internal net `a_55_47#`. Which of the two is right is not known. The difference stands in `signoff/pending` as `capacitance:resistance-mode`.

## Magic's own settings

In Magic 8.3.629 with the kit's tech file, `extresist tolerance` from 1e-6 to 1e12, `extresist threshold` from 0 to 100 and `extresist simplify` on or off give the same network for clkinv_8, o311ai_2 and dfrtp_4 (225, 162 and 223 resistors). The networks were compared as graphs of element values and device terminals, without node names. Only the order of the cards and the numbering of the node suffixes (`.t4`, `.n5`) change, and they also change between two runs with the same settings. Two extractions of a cell are therefore compared as networks, never as text.

Note that in these cells Magic expands only the port nets. The internal nets stay lumped, with their capacitance but without resistance. These are 13 of the 21 nets of dfrtp_4 and 4 of the 14 nets of o311ai_2; clkinv_8 has none.

## The extraction study

The network is chosen by a study that you run with `make rc-study`. It extracts six families of unreduced netlists of its own:

| family | make settings | what it counts |
|---|---|---|
| diffusion in network | `DIFFUSION_RESISTANCE=network CONTACTS=twice COUPLING=twice` | the kit's tech file: diffusion in the network and in the model, each contact twice, each coupling twice |
| extresist skip | the same with `EXTRESIST_SKIP` of the diffusion types | as above |
| contacts twice | `CONTACTS=twice COUPLING=twice` | the netlists before the repair: each contact and each coupling twice |
| contacts to model | `CONTACTS=model` | the contacts only in the models' default term, each coupling once |
| each element once | the defaults | the contacts in the network, the diffusion in the model, each coupling once |
| C-only | `EXTRACT_RESISTANCE=no` | no network; the contacts in the models' default term |

The study compares each family's output terminals with the hand calculation and takes, among the families that count each resistance once (contacts to model, each element once), the one whose largest error is least, which must lie within 30%. The other families are reported but never chosen. It then shorts the chosen family at 2, 10 and 50 Ω, and the diffusion-in-network family at 10 Ω, and simulates every network at `tt_025C_1v80` and `tt_025C_0v90`. The threshold is the largest whose delays and slews all stay within 1% of its unreduced network at both supplies. The study writes only under `build/study/`.

| cell | arc | side inputs | points at 1.80 V (input slew, load) |
|---|---|---|---|
| clkinv_8 | A->Y | none | 23.1 ps, 7.02 fF; 53.1 ps, 98.5 fF; 282 ps, 369 fF |
| o311ai_2 | A1->Y | A2=A3=0, B1=C1=1 | 23.1 ps, 2.74 fF; 53.1 ps, 15.0 fF; 282 ps, 82.4 fF |
| dfrtp_4 | CLK->Q, Q rising and falling | RESET_B=1 | 23.1 ps, 5.17 fF; 53.1 ps, 53.4 fF; 282 ps, 171 fF |
| mux4_1 | A0->X | A1=A2=A3=S0=S1=0 | 23.1 ps, 3.43 fF; 53.1 ps, 23.5 fF; 282 ps, 61.5 fF |
| dlygate4sd3_1 | A->X | none | 23.1 ps, 3.38 fF; 53.1 ps, 22.9 fF; 282 ps, 59.5 fF |

The points are index points of the kit's tables. At 0.90 V each input slew is multiplied by the ratio of the FO4 delays of clkinv_8 at 0.90 V and 1.80 V on the chosen family's unreduced network, and the loads are unchanged. The combinational arcs run in the product's arc deck. The delay gate's first window is eight times the others', because its delay grows far faster than FO4 toward threshold. The flop deck holds RESET_B low for the first 2% of its window with D high, clocks Q high at 10% of the window, lowers D an eighth of the window later and clocks Q low half a window after the first edge. D is therefore settled for at least 3.2 ns at 1.80 V before the edge that captures it.

Delay is measured at 50% and slew between 20% and 80%, as in the kit's header. The comparison uses a largest time step of the window over 8,000, four times finer than the product's, because the product's step moves the smallest flop slew by 0.4%. The transient time is ngspice's own `Transient analysis time` (printed by `rusage trantime`) on the product's step. It is the median of five runs of each deck, summed over a cell's three points and divided by the same sum for the C-only netlist.

The kit's values come from its `tt_025C_1v80` Liberty file, read with liberty-parser and interpolated bilinearly. They are used only for this comparison and are never written into an OGLIT library.

### Results

The tables below are generated by `extract/rc_study.py` and copied from `build/study/rc_study.md`. Each error is the largest in magnitude over the three points, with its sign.

The run below was made at commit c25ee82 by `make rc-study JOBS=2 OGLIT_WORKERS=2` on a machine whose eight cores were loaded by two `make run` jobs at the same time, so its run times are rough.

<!-- Generated by extract/rc_study.py; do not edit. -->

Run: commit c25ee826cabd5dc93c4d90752a7a71e06bb74a11, ngspice-45, `extract/rc_study.py --network build/study/netlists/network --skip build/study/netlists/skip --twice build/study/netlists/twice --contacts build/study/netlists/contacts --once build/study/netlists/once --c build/study/netlists/c --build build/study` with OGLIT_WORKERS=2.

Family chosen by the output terminals among contacts to model and each element once, the families that count each resistance once: each element once.

FO4 of clkinv_8 on the unreduced each element once network: 123.42 ps at 1.80 V, 2398.68 ps at 0.90 V; input slews at 0.90 V are scaled by 19.435.

Resistors / capacitors of each network:

| network | clkinv_8 | o311ai_2 | dfrtp_4 | mux4_1 | dlygate4sd3_1 |
|---|---|---|---|---|---|
| diffusion in network | 225 / 195 | 162 / 198 | 223 / 283 | 155 / 293 | 37 / 60 |
| diffusion in network, short 10 ohm | 141 / 195 | 90 / 198 | 96 / 283 | 73 / 293 | 25 / 60 |
| extresist skip | 225 / 195 | 162 / 198 | 223 / 283 | 155 / 293 | 37 / 60 |
| contacts twice | 189 / 159 | 135 / 175 | 199 / 259 | 147 / 285 | 29 / 52 |
| contacts to model | 189 / 159 | 131 / 171 | 199 / 259 | 147 / 285 | 28 / 51 |
| each element once | 189 / 159 | 135 / 175 | 199 / 259 | 147 / 285 | 29 / 52 |
| each element once, short 2 ohm | 165 / 159 | 114 / 175 | 157 / 259 | 118 / 285 | 21 / 52 |
| each element once, short 10 ohm | 105 / 159 | 72 / 175 | 72 / 259 | 65 / 285 | 17 / 52 |
| each element once, short 50 ohm | 80 / 159 | 67 / 175 | 66 / 259 | 63 / 285 | 17 / 52 |
| C-only | 0 / 15 | 0 / 75 | 0 / 118 | 0 / 177 | 0 / 33 |

Resistance in ohms from each output device's drain and source to its port, against the hand calculation from the layout (contacts in parallel, local interconnect, mcon and metal1 squares):

| cell | device | port | hand | diffusion in network | diffusion in network, short 10 ohm | extresist skip | contacts twice | contacts to model | each element once | each element once, short 2 ohm | each element once, short 10 ohm | each element once, short 50 ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mux4_1 | nfet | VGND | 226 | 300 (+33%) | 298 (+32%) | 300 (+33%) | 216 (-4%) | 31 (-86%) | 216 (-4%) | 215 (-5%) | 215 (-5%) | 215 (-5%) |
| mux4_1 | nfet | X | 208 | 267 (+28%) | 267 (+28%) | 267 (+28%) | 202 (-3%) | 17 (-92%) | 202 (-3%) | 202 (-3%) | 202 (-3%) | 202 (-3%) |
| mux4_1 | pfet | VPWR | 612 | 877 (+43%) | 875 (+43%) | 877 (+43%) | 608 (-1%) | 23 (-96%) | 608 (-1%) | 606 (-1%) | 606 (-1%) | 606 (-1%) |
| mux4_1 | pfet | X | 608 | 849 (+40%) | 849 (+40%) | 849 (+40%) | 610 (+0%) | 25 (-96%) | 610 (+0%) | 610 (+0%) | 610 (+0%) | 610 (+0%) |
| dlygate4sd3_1 | nfet | VGND | 215 | 241 (+12%) | 241 (+12%) | 241 (+12%) | 206 (-4%) | 21 (-90%) | 206 (-4%) | 206 (-4%) | 206 (-4%) | 206 (-4%) |
| dlygate4sd3_1 | nfet | X | 186 | 212 (+14%) | 210 (+13%) | 212 (+14%) | 187 (+1%) | 2 (-99%) | 187 (+1%) | 187 (+1%) | 185 (-0%) | 185 (-0%) |
| dlygate4sd3_1 | pfet | VPWR | 615 | 650 (+6%) | 649 (+6%) | 650 (+6%) | 606 (-1%) | 21 (-97%) | 606 (-1%) | 606 (-1%) | 606 (-1%) | 606 (-1%) |
| dlygate4sd3_1 | pfet | X | 586 | 758 (+29%) | 758 (+29%) | 758 (+29%) | 588 (+0%) | 3 (-100%) | 588 (+0%) | 588 (+0%) | 588 (+0%) | 588 (+0%) |
| clkinv_8 | nfet | VGND | 215 | 246 (+14%) | 240 (+11%) | 246 (+14%) | 206 (-4%) | 21 (-90%) | 206 (-4%) | 205 (-5%) | 200 (-7%) | 200 (-7%) |
| clkinv_8 | nfet | Y | 218 | 307 (+41%) | 306 (+41%) | 307 (+41%) | 267 (+22%) | 82 (-63%) | 267 (+22%) | 266 (+22%) | 266 (+22%) | 262 (+20%) |
| clkinv_8 | pfet | VPWR | 341 | 352 (+3%) | 344 (+1%) | 352 (+3%) | 325 (-5%) | 29 (-92%) | 325 (-5%) | 325 (-5%) | 318 (-7%) | 318 (-7%) |
| clkinv_8 | pfet | Y | 316 | 394 (+25%) | 394 (+25%) | 394 (+25%) | 368 (+16%) | 70 (-78%) | 368 (+16%) | 368 (+16%) | 368 (+16%) | 312 (-1%) |

Largest delay / slew error of each reduction against its unreduced network over the three points, in %:

| cell | edge | supply | diffusion in network, short 10 ohm | each element once, short 2 ohm | each element once, short 10 ohm | each element once, short 50 ohm |
|---|---|---|---|---|---|---|
| clkinv_8 | rise | 1.80 V | -0.27 / -0.37 | -0.09 / -0.12 | -0.28 / -0.38 | -1.70 / -4.29 |
| clkinv_8 | rise | 0.90 V | -0.04 / -0.05 | -0.01 / -0.01 | -0.04 / -0.05 | -0.12 / -0.14 |
| clkinv_8 | fall | 1.80 V | -0.28 / -0.38 | -0.10 / -0.14 | -0.29 / -0.39 | -0.54 / -1.48 |
| clkinv_8 | fall | 0.90 V | -0.08 / -0.16 | -0.03 / -0.06 | -0.08 / -0.16 | -0.12 / -0.27 |
| o311ai_2 | rise | 1.80 V | -0.11 / -0.10 | -0.00 / -0.00 | -0.12 / -0.11 | -0.13 / -0.13 |
| o311ai_2 | rise | 0.90 V | -0.01 / -0.01 | -0.00 / -0.00 | -0.01 / -0.01 | -0.01 / -0.01 |
| o311ai_2 | fall | 1.80 V | -0.22 / -0.24 | -0.01 / -0.01 | -0.25 / -0.27 | -0.26 / -0.32 |
| o311ai_2 | fall | 0.90 V | -0.05 / -0.06 | -0.00 / -0.00 | -0.05 / -0.06 | -0.05 / -0.06 |
| dfrtp_4 | rise | 1.80 V | -0.16 / -0.26 | -0.09 / -0.19 | -0.17 / -0.28 | -0.34 / -0.90 |
| dfrtp_4 | rise | 0.90 V | -0.03 / -0.04 | -0.01 / -0.03 | -0.03 / -0.04 | -0.05 / -0.07 |
| dfrtp_4 | fall | 1.80 V | -0.15 / -0.39 | -0.08 / -0.29 | -0.16 / -0.42 | -0.30 / -1.31 |
| dfrtp_4 | fall | 0.90 V | -0.02 / -0.10 | -0.01 / -0.08 | -0.02 / -0.11 | -0.04 / -0.21 |
| mux4_1 | rise | 1.80 V | -0.07 / -0.05 | -0.02 / -0.03 | -0.07 / -0.05 | -0.07 / -0.05 |
| mux4_1 | rise | 0.90 V | -0.01 / -0.01 | -0.00 / -0.00 | -0.01 / -0.01 | -0.01 / -0.01 |
| mux4_1 | fall | 1.80 V | -0.03 / -0.05 | -0.02 / -0.04 | -0.03 / -0.05 | -0.04 / -0.05 |
| mux4_1 | fall | 0.90 V | -0.00 / -0.01 | -0.00 / -0.01 | -0.00 / -0.01 | -0.00 / -0.01 |
| dlygate4sd3_1 | rise | 1.80 V | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 |
| dlygate4sd3_1 | rise | 0.90 V | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 |
| dlygate4sd3_1 | fall | 1.80 V | -0.00 / -0.02 | -0.00 / -0.01 | -0.00 / -0.02 | -0.00 / -0.02 |
| dlygate4sd3_1 | fall | 0.90 V | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 |

Largest delay / slew error against the unreduced each element once network over the three points, in %:

| cell | edge | supply | diffusion in network | diffusion in network, short 10 ohm | extresist skip | contacts twice | contacts to model | each element once, short 2 ohm | each element once, short 10 ohm | each element once, short 50 ohm | C-only |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | rise | 1.80 V | +12.23 / +25.44 | +11.96 / +24.99 | +12.23 / +25.44 | +11.81 / +24.64 | -5.27 / -7.80 | -0.09 / -0.12 | -0.28 / -0.38 | -1.70 / -4.29 | -7.64 / -13.29 |
| clkinv_8 | rise | 0.90 V | +8.64 / +17.96 | +8.61 / +17.91 | +8.64 / +17.96 | +8.59 / +17.88 | -0.72 / -0.84 | -0.01 / -0.01 | -0.04 / -0.05 | -0.12 / -0.14 | -1.09 / -2.26 |
| clkinv_8 | fall | 1.80 V | +13.17 / +27.07 | +12.85 / +26.59 | +13.17 / +27.07 | +12.38 / +25.51 | -3.08 / -4.82 | -0.10 / -0.14 | -0.29 / -0.39 | -0.54 / -1.48 | -4.70 / -10.86 |
| clkinv_8 | fall | 0.90 V | +4.52 / +19.29 | +4.46 / +19.11 | +4.52 / +19.29 | +4.38 / +18.78 | -0.78 / -1.71 | -0.03 / -0.06 | -0.08 / -0.16 | -0.12 / -0.27 | -1.53 / -7.92 |
| o311ai_2 | rise | 1.80 V | +15.04 / +19.83 | +14.92 / +19.71 | +15.04 / +19.83 | +14.75 / +19.37 | +1.69 / +2.23 | -0.00 / -0.00 | -0.12 / -0.11 | -0.13 / -0.13 | +2.47 / +1.71 |
| o311ai_2 | rise | 0.90 V | +9.29 / +15.02 | +9.28 / +15.01 | +9.29 / +15.02 | +9.27 / +15.00 | +0.05 / +0.09 | -0.00 / -0.00 | -0.01 / -0.01 | -0.01 / -0.01 | -0.08 / -0.15 |
| o311ai_2 | fall | 1.80 V | +15.17 / +22.32 | +14.91 / +22.03 | +15.17 / +22.32 | +14.60 / +21.19 | -1.72 / -0.76 | -0.01 / -0.01 | -0.25 / -0.27 | -0.26 / -0.32 | -3.62 / -6.50 |
| o311ai_2 | fall | 0.90 V | +8.48 / +17.60 | +8.42 / +17.53 | +8.48 / +17.60 | +8.35 / +17.43 | -0.56 / -0.26 | -0.00 / -0.00 | -0.05 / -0.06 | -0.05 / -0.06 | -2.51 / -1.74 |
| dfrtp_4 | rise | 1.80 V | +9.74 / +15.03 | +9.63 / +14.82 | +9.74 / +15.03 | +8.53 / +13.68 | +3.80 / -4.61 | -0.09 / -0.19 | -0.17 / -0.28 | -0.34 / -0.90 | +3.90 / -6.98 |
| dfrtp_4 | rise | 0.90 V | +2.12 / +9.45 | +2.10 / +9.41 | +2.12 / +9.45 | +1.92 / +9.28 | +0.48 / -0.53 | -0.01 / -0.03 | -0.03 / -0.04 | -0.05 / -0.07 | -0.43 / -0.76 |
| dfrtp_4 | fall | 1.80 V | +7.97 / +10.20 | +7.87 / +10.05 | +7.97 / +10.20 | +7.21 / +9.46 | +1.05 / -3.10 | -0.08 / -0.29 | -0.16 / -0.42 | -0.30 / -1.31 | -0.53 / -7.60 |
| dfrtp_4 | fall | 0.90 V | +1.58 / +2.24 | +1.57 / +2.22 | +1.58 / +2.24 | +1.47 / +2.15 | +0.08 / -0.71 | -0.01 / -0.08 | -0.02 / -0.11 | -0.04 / -0.21 | -0.35 / -1.79 |
| mux4_1 | rise | 1.80 V | +10.68 / +17.04 | +10.61 / +16.99 | +10.68 / +17.04 | +8.94 / +12.17 | -4.06 / -8.49 | -0.02 / -0.03 | -0.07 / -0.05 | -0.07 / -0.05 | -4.71 / -9.22 |
| mux4_1 | rise | 0.90 V | +3.21 / +6.50 | +3.20 / +6.50 | +3.21 / +6.50 | +2.90 / +5.84 | -0.65 / -0.92 | -0.00 / -0.00 | -0.01 / -0.01 | -0.01 / -0.01 | -0.79 / -1.00 |
| mux4_1 | fall | 1.80 V | +9.03 / +10.91 | +9.00 / +10.87 | +9.03 / +10.91 | +8.47 / +10.15 | +4.68 / +5.78 | -0.02 / -0.04 | -0.03 / -0.05 | -0.04 / -0.05 | +4.96 / -2.00 |
| mux4_1 | fall | 0.90 V | +1.06 / +2.15 | +1.06 / +2.14 | +1.06 / +2.15 | +1.02 / +1.57 | +0.50 / +0.51 | -0.00 / -0.01 | -0.00 / -0.01 | -0.00 / -0.01 | +0.36 / -0.77 |
| dlygate4sd3_1 | rise | 1.80 V | +5.22 / +11.70 | +5.22 / +11.69 | +5.22 / +11.70 | +4.42 / +10.25 | -2.73 / -8.60 | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 | -3.05 / -9.05 |
| dlygate4sd3_1 | rise | 0.90 V | +0.27 / +3.08 | +0.27 / +3.08 | +0.27 / +3.08 | +0.24 / +3.03 | -0.12 / -0.91 | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 | +0.18 / -0.96 |
| dlygate4sd3_1 | fall | 1.80 V | +5.47 / +7.17 | +5.47 / +7.16 | +5.47 / +7.17 | +4.96 / +6.46 | +1.67 / -3.18 | -0.00 / -0.01 | -0.00 / -0.02 | -0.00 / -0.02 | +1.34 / -4.15 |
| dlygate4sd3_1 | fall | 0.90 V | +0.41 / +0.54 | +0.41 / +0.54 | +0.41 / +0.54 | +0.40 / +0.53 | +0.03 / -0.13 | -0.00 / -0.00 | -0.00 / -0.00 | -0.00 / -0.00 | +0.02 / -0.19 |

Largest delay / slew error against the kit's tt_025C_1v80 tables over the three points, in %:

| cell | edge | diffusion in network | diffusion in network, short 10 ohm | extresist skip | contacts twice | contacts to model | each element once | each element once, short 2 ohm | each element once, short 10 ohm | each element once, short 50 ohm | C-only |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | rise | +3.58 / +19.44 | +3.33 / +19.00 | +3.58 / +19.44 | +3.20 / +18.67 | -11.48 / -12.52 | -7.70 / -5.23 | -7.77 / -5.33 | -7.92 / -5.55 | -9.01 / -9.30 | -12.95 / -17.47 |
| clkinv_8 | fall | +2.54 / +21.09 | +2.26 / +20.63 | +2.54 / +21.09 | +1.83 / +19.61 | -11.86 / -11.26 | -9.39 / -6.88 | -9.47 / -7.02 | -9.64 / -7.23 | -9.88 / -8.26 | -11.35 / -16.34 |
| o311ai_2 | rise | +6.44 / +22.10 | +6.33 / +21.98 | +6.44 / +22.10 | +6.17 / +21.63 | -6.60 / +4.06 | -7.48 / -3.20 | -7.48 / -3.20 | -7.59 / -3.30 | -7.60 / -3.32 | -5.19 / -1.55 |
| o311ai_2 | fall | +4.93 / +10.48 | +4.70 / +10.21 | +4.93 / +10.48 | +4.41 / +9.46 | -10.46 / -13.50 | -8.89 / -13.61 | -8.90 / -13.62 | -9.12 / -13.82 | -9.13 / -13.82 | -12.16 / -15.55 |
| dfrtp_4 | rise | +8.95 / +18.94 | +8.84 / +18.73 | +8.95 / +18.94 | +7.75 / +17.54 | +3.05 / +5.83 | -0.75 / +5.23 | -0.80 / +5.03 | -0.89 / +4.93 | -0.98 / +4.29 | +3.15 / -2.11 |
| dfrtp_4 | fall | +16.26 / +28.89 | +16.16 / +28.72 | +16.26 / +28.89 | +15.45 / +28.03 | +8.82 / +18.23 | +7.68 / +16.96 | +7.65 / +16.87 | +7.58 / +16.80 | +7.55 / +16.66 | +8.22 / +8.07 |
| mux4_1 | rise | +27.62 / +41.73 | +27.57 / +41.69 | +27.62 / +41.73 | +22.92 / +33.95 | +11.62 / +15.39 | +16.35 / +25.46 | +16.32 / +25.42 | +16.30 / +25.42 | +16.30 / +25.42 | +10.87 / +13.92 |
| mux4_1 | fall | +14.99 / +42.25 | +14.95 / +42.21 | +14.99 / +42.25 | +14.39 / +41.29 | +10.40 / +35.68 | +5.46 / +28.26 | +5.46 / +28.25 | +5.43 / +28.22 | +5.43 / +28.22 | +10.70 / +27.35 |
| dlygate4sd3_1 | rise | +18.83 / +31.29 | +18.83 / +31.28 | +18.83 / +31.29 | +17.93 / +29.14 | +11.02 / +10.77 | +12.94 / +21.19 | +12.94 / +21.19 | +12.94 / +21.19 | +12.94 / +21.19 | +10.89 / +10.22 |
| dlygate4sd3_1 | fall | +14.23 / +20.56 | +14.23 / +20.56 | +14.23 / +20.56 | +13.69 / +19.76 | +10.12 / +11.98 | +8.31 / +12.50 | +8.31 / +12.49 | +8.31 / +12.49 | +8.31 / +12.49 | +9.76 / +9.96 |

Transient analysis time reported by ngspice, median of 5 runs of each deck, summed over the three points, as a ratio to the C-only decks:

| cell | supply | diffusion in network | diffusion in network, short 10 ohm | extresist skip | contacts twice | contacts to model | each element once | each element once, short 2 ohm | each element once, short 10 ohm | each element once, short 50 ohm | C-only | C-only time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1.80 V | 1.87 | 1.66 | 2.10 | 1.84 | 2.02 | 1.95 | 1.69 | 1.58 | 1.29 | 1.00 | 1110 ms |
| clkinv_8 | 0.90 V | 2.07 | 1.72 | 1.87 | 1.93 | 1.92 | 1.85 | 1.77 | 1.50 | 1.34 | 1.00 | 1116 ms |
| o311ai_2 | 1.80 V | 1.61 | 1.45 | 1.68 | 1.48 | 1.62 | 1.61 | 1.41 | 1.18 | 1.25 | 1.00 | 1206 ms |
| o311ai_2 | 0.90 V | 1.57 | 1.43 | 1.64 | 1.54 | 1.53 | 1.47 | 1.38 | 1.36 | 1.22 | 1.00 | 1426 ms |
| dfrtp_4 | 1.80 V | 1.55 | 1.41 | 1.51 | 1.65 | 1.63 | 1.62 | 1.44 | 1.34 | 1.25 | 1.00 | 2068 ms |
| dfrtp_4 | 0.90 V | 1.55 | 1.27 | 1.47 | 1.44 | 1.37 | 1.46 | 1.28 | 1.14 | 1.16 | 1.00 | 2279 ms |
| mux4_1 | 1.80 V | 1.63 | 1.41 | 1.77 | 1.72 | 1.65 | 1.51 | 1.45 | 1.43 | 1.40 | 1.00 | 1738 ms |
| mux4_1 | 0.90 V | 1.52 | 1.43 | 1.55 | 1.46 | 1.50 | 1.61 | 1.44 | 1.30 | 1.21 | 1.00 | 2057 ms |
| dlygate4sd3_1 | 1.80 V | 1.27 | 1.26 | 1.16 | 1.20 | 1.21 | 1.14 | 1.19 | 1.13 | 1.24 | 1.00 | 1713 ms |
| dlygate4sd3_1 | 0.90 V | 1.23 | 1.19 | 1.18 | 1.16 | 1.16 | 1.17 | 1.13 | 1.06 | 1.06 | 1.00 | 2235 ms |

Delays and slews come from decks whose largest time step is the window over 8000, and the run times from the same decks on the product's window over 2000. With the window over 32000, the delays and slews of the unreduced diffusion in network and each element once networks move by at most 0.100%.

Chosen: each element once, short 10 ohm (SHORT_BELOW=10).

### Kit medians

The kit medians of the three netlist families were measured by signoff's `reference` check on the internal libraries of `oglit run`: all six cells at `tt_025C_1v80` and clkinv_8, o311ai_2 and dfrtp_4 at `ss_n40C_1v28`, with the combined models. Each family was extracted in a clone of its own with `make netlists` and the settings of the table above.

| family | tt_025C_1v80, six cells | ss_n40C_1v28, three cells | run |
|---|---|---|---|
| contacts twice | 10.53% | 12.69% | `oglit run runs/study.toml` at commit 51e0c38 |
| contacts to model | 4.69% | 14.12% | `oglit run runs/study.toml` at commit c25ee82 with `CONTACTS=model` |
| each element once | 5.32% | 13.56% | `make run` on `runs/default.toml` at commit 41b91be (tt), `make samples` at commit 0baa3b2 (ss) |

The signed medians against the kit by table, in %, are below (cell_fall, cell_rise, fall_transition, rise_transition):

| cell | corner | contacts twice | contacts to model | each element once |
|---|---|---|---|---|
| clkinv_8 | tt_025C_1v80 | -1.6, -0.8, -1.0, +0.3 | -8.7, -10.1, -11.5, -12.9 | -5.8, -5.3, -7.1, -5.5 |
| o311ai_2 | tt_025C_1v80 | -0.1, +7.4, +0.3, +8.6 | -8.6, -1.2, -11.2, -5.1 | -8.4, -1.0, -11.0, -2.9 |
| dfrtp_4 | tt_025C_1v80 | +8.2, +7.2, +8.8, +12.0 | +2.4, +1.2, -0.5, +0.0 | +2.4, -0.3, +1.4, +3.6 |
| mux4_1 | tt_025C_1v80 | +10.8, +17.5, +12.2, +32.5 | +7.2, +9.3, +5.2, +14.5 | +4.1, +10.4, +2.8, +23.3 |
| fa_2 | tt_025C_1v80 | +3.9, +9.6, +8.7, +17.2 | +0.3, +3.9, +0.5, +3.7 | -2.2, +3.4, +2.0, +9.4 |
| dlygate4sd3_1 | tt_025C_1v80 | +12.3, +15.2, +10.5, +28.7 | +8.9, +10.3, +1.8, +10.4 | +7.6, +10.5, +4.3, +20.3 |
| clkinv_8 | ss_n40C_1v28 | -7.8, -8.7, -10.3, -16.1 | -11.8, -14.2, -18.8, -22.2 | -10.5, -12.1, -16.1, -19.6 |
| o311ai_2 | ss_n40C_1v28 | -18.4, +7.4, -19.8, +10.3 | -22.7, +0.4, -30.2, -2.0 | -22.9, +1.1, -31.4, +1.4 |
| dfrtp_4 | ss_n40C_1v28 | -7.5, -4.5, -11.5, +5.7 | -8.6, -7.3, -12.5, -0.4 | -9.3, -7.9, -15.0, +1.1 |

The repair brings `tt_025C_1v80` within the 10% bound, and the contacts-to-model family has a slightly smaller median there. The choice does not follow from these figures. At `ss_n40C_1v28` every family misses, because the kit's ss tables follow the binned models while OGLIT simulates with the combined ones, which run faster there (the ss row of `signoff/pending`), and the faster repaired cells miss by more.

### Choice

The family that counts each element once is chosen. It is within 30% of the hand calculation on every output terminal, with a largest error of +22% (266 Ω against 218 Ω) on the n finger of clkinv_8, whose output runs along a comb of local interconnect that the straight run of the hand calculation shortens. The contacts-to-model network lacks the contacts that the hand calculation counts, so its terminals are 63% to 100% below it. Its network is the chosen one less exactly one contact on each terminal (610 − 25 = 585 Ω on mux4_1's output pfet, 202 − 17 = 185 Ω on its nfet). The terminal table cannot tell the contacts-twice family from the chosen one, because the two share a network and differ only in `nrd`, `nrs` and the coupling copy. That choice rests on the rule that each element is counted once, which `tests/test_squares.py` and `tests/test_netlists.py` check, and not on the kit medians below.

The 10 Ω reduction of the chosen family is kept (`SHORT_BELOW ?= 10` in `extract/netlists.mk`). Its delays and slews stay within 0.42% of its unreduced network at both supplies, while the 50 Ω reduction moves the clkinv_8 rise slew by 4.3% at 1.80 V.

The repair speeds every cell up. At 1.80 V the netlists of before are 4.4% to 14.8% slower in delay and 6.5% to 25.5% in slew than the repaired ones, and at 0.90 V 0.2% to 9.3% and 0.5% to 18.8%. No family changes the contacts alone or the coupling alone, so the study does not split that change between the two repairs. Leaving the contacts to the models' default term instead moves the cells both ways, by -5.3% to +4.7% in delay and -8.6% to +5.8% in slew at 1.80 V, so the models' standard contact and Magic's cuts disagree in both directions. mux4_1 stays 16% above the kit's table in rise delay and 25% in rise slew, and dlygate4sd3_1 13% and 21%, while clkinv_8 and o311ai_2 are now 3% to 14% below it.

### Pins and paths

Every input pin got lighter. At `tt_025C_1v80` the pin capacitance of the internal library fell by 8% to 31% (clkinv_8 A from 24.24 fF to 22.15 fF, mux4_1 A0 from 2.15 fF to 1.66 fF, dfrtp_4 D from 2.93 fF to 2.15 fF, dlygate4sd3_1 A from 2.33 fF to 1.92 fF), and at `tt_025C_0v90` by 9% to 33%. The runs were `make run` on `runs/default.toml` at commit 51e0c38 and at commit 41b91be.

The same two runs timed every path case at the seven supplies from 1.80 V to 0.90 V (`oglit paths` on those supplies of `runs/default.toml`). The SPICE arrivals of the repaired netlists are 1.2% to 11.5% earlier. STA's arrival error against SPICE moved from -1.87% to +4.75% (median magnitude 0.91%) to -1.80% to +5.67% (median magnitude 1.23%) over the 98 edges. It moved by at most 0.92 points, on mux_select's rise at 1.80 V, and by +0.16 to +0.43 points on average at each supply, so STA reads the repaired cells a little slower than SPICE does. Its magnitude grew on 73 of the 98 edges. Every edge is within the 10% bound in both runs.
