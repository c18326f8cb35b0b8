# User guide

OGLIT characterises each cell of a run file at every corner of that run and writes two Liberty files per corner. The internal library (`build/lib/internal/oglit_CORNER.lib`) holds every figure that was characterised and names each miss in a comment. The published library (`build/lib/oglit_CORNER.lib`) leaves out every cell, arc and corner that misses, and is the one that signoff judges.

## Running

You start a run with `make run`, or with `make run RUN=runs/ci.toml` for another run file. A run file names a process, a temperature, the supplies and the cells (`runs/default.toml`), or lists `[[corner]]` tables (`runs/ci.toml`, `runs/kit.toml`). A `[[corner]]` table may give a `cells` list of its own, which replaces the run's list at that corner. A temperature outside -40 to 125 C is run, and its libraries carry an `extrapolated` comment. An unknown key, a supply that is not a positive number, or a process that the kit does not have is refused with the file, line and key.

Each deck runs in a run folder of its own with one ngspice thread. Results are cached in `build/cache/` under the SHA-256 of the deck text, the content of every file it includes and `ngspice --version`, so a second run only simulates what changed. The number of workers defaults to the number of cores and is set with `JOBS=N`.

## Method

| step | what is simulated |
|---|---|
| FO4 | clkinv_8 driving four copies of itself, driven by a clkinv_8 with the same fanout; stepped down from 1.80 V in 0.1 V steps so that each window follows from the last delay |
| slew axis | the seven slews of the thesis grid (Appendix D), scaled by FO4 at the corner over FO4 at 1.80 V at the same process and temperature |
| loads | five loads of the thesis shape, scaled per output so that the slowest arc's output slew reaches 1.02 ns at 1.80 V and the top input slew |
| sizing | every side state of every cube at the largest slew and load; points are added above the slew axis at its top ratio until it covers every output slew there (within 1%) |
| screening | every side state at the grid's other three corners; the fewest states are kept such that at each corner and output edge one of them is within 0.5% of the slowest, and they are characterised on the full grid |
| tables | one transient per point with a rising and a falling input edge; each point takes the delay of the slowest of its cube's characterised states, and that state's slew |
| interior points | for each output, the arc whose grid bends most is run at the midpoint of every interval of both axes on the grid's first and last row and column, and at the centre of every grid cell; where the bilinear value at an interval's midpoint is off by more than half the arc bound (2.5% or 1 ps), that midpoint is added to its axis for the cell's tables at that corner; a cell whose centre is off has the midpoints of its four sides run too, which add their midpoints by the same rule, and when none of them is off, the cell's interval on the axis whose sides are further off gains its midpoint, because on the new line through the centre only the other axis's smaller error is left |
| arcs with when | one arc per smallest sensitising cube of a pin with `when` and `sdf_cond`, written whenever the cube fixes a side input (mux4_1 A0: `!S0&!S1`), and a default arc without `when` |
| default arc | at each point and output edge, the delay of the slowest of the pin's cubes, and that cube's slew |
| pin capacitance | charge into the pin while its input ramp moves (from the ramp's start to its rail), over the swing, rise and fall each on its own edge; every pin is driven by a ramp of the corner's smallest index slew with 5 fF on its output; each edge takes the largest over the pin's cubes, and `capacitance` is the mean of rise and fall |

Delay is taken at 50% of the swing and slew between 20% and 80% with a derate of 1.0. These thresholds and the units are read from the kit's Liberty header of the nearest shipped corner at run time.

The screening's 0.5% share keeps mux4_1 from carrying two or three nearly equal side states per cube through the whole grid. In the default run at commit 8ebb44b, side states of one mux4_1 cube differed by a median of 0.02% in delay, and keeping every state that was slowest at some corner had cost 2.7 states per cube. With the share, a table point can be at most 0.5% faster than the slowest state at the grid's corners.

### Pin capacitance

A delay calculator adds an input pin's capacitance to the net that drives it, and the driver's delay to 50% has ended before the charge that flows after the input has reached its rail. That later charge is Miller and inner-stage charge while the output and inner stages are still switching. OGLIT therefore integrates the current into the pin only while its input ramp moves, from the start of the ramp to the time it reaches its rail, and divides the charge by the supply. Each edge gives its own value (`rise_capacitance` on the rising ramp, `fall_capacitance` on the falling one), and `capacitance` is their mean. The ramp is the corner's smallest index slew (28 ps from 20% to 80% at 1.80 V, scaled with FO4 at the other corners, so that the ramp keeps its ratio to an inverter's delay), and the output carries 5 fF, for every pin of every cell. The flop's pins are measured the same way, with the other inputs holding the flop still. Its clear is asserted at the start of each deck and released before the first ramp, because at 0.90 V the DC solution of a dfrtp_4 that is never cleared put Q at 0.38 V, between its rails (the CI sample of `.ci/run` at commit 45b0e35). The deck's step is the window over 2,000, but no more than 1/40 of the input ramp; a quarter of the window's step moved a dfrtp_4 pin's capacitance by at most 0.13% at 1.80 V (a probe at commit 6d379b0). The deck (`oglit/decks/capacitance.sp`) fails when a ramp does not reach its rail inside its half of the window, and the output must rest within 10% of a rail before the falling ramp starts and at the end of the window, or the window is doubled as for any deck. No cell of the six has a three-state or bidirectional pin; such a pin would need its capacitance measured with its driver off, which OGLIT does not do.

The written value is a property of that ramp. At 1.80 V, clkinv_8 A driven by a 138 ps ramp gives 21.8 fF on the falling edge, against 18.2 fF at 28 ps, because a slow ramp lets the output switch, and its Miller charge flow, while the input still moves. No single number fits every driver. `tests/test_pin_load.py` measures how well the written value fits one real driver. In a deck of the test code, a clkinv_8 driven by a ramp of the same slew drives clkinv_8 A, and the test finds the lumped capacitance that gives that driver the same 50% delay, the same slew, and the two together (least squared relative error). In the CI sample of `.ci/run` on a clean clone at commit ce7cb2e, the written rise capacitance, 19.77 fF, was 7.7% below the match of both (21.42 fF; 18.65 fF by delay alone, 22.39 fF by slew alone), and the fall capacitance, 18.15 fF, 0.1% below it (18.18 fF; 14.44 fF by delay, 19.62 fF by slew). The whole-swing charge, 22.15 fF and 22.14 fF, was 3.4% and 21.8% above it. The test holds the written value within 10% of the match of both. No single lumped capacitance gives a clkinv_8 driver both its delay and its slew: at the match of both, the driver's delay was 5.3% (rise) and 8.3% (fall) off in a probe with the same decks at commit 6d379b0.

Signoff's own capacitance check takes the charge over the whole swing and allows a factor of 1.35. dlygate4sd3_1's slow inner stage keeps charge flowing into A through its input stage after the ramp has reached its rail, so its falling-edge capacitance lies 1.339 times below the whole-swing charge at 1.80 V and 1.357 to 1.399 times below at 1.40 V and below. Signoff therefore fails that item, and the publish step leaves dlygate4sd3_1 out of the published libraries there (the CI sample's 0.90 V and the default run's 1.40 V to 0.70 V). Each stands in `signoff/pending` with a reason that starts with 'tool:', and `tests/test_pin_load.py` checks the written value against the charge while the ramp moves in its own deck (within 0.1%) at 1.80 V and 0.90 V.

An interior point is simulated for every arc of the cell, so the added row or column is as exact as the rest of the table. A point's deck follows from the grid's corners alone, so the points of the first grid and the probes that fall on the new one are not run again. `tests/test_between_points.py` runs clkinv_8 at three fixed points in a deck of the test code (a straight ramp into a lumped load) and holds the published tables there to the arc bound: 29.59 ns and 162.48 fF in the CI sample's 0.90 V library, both of which are now grid points, and 251.3 ns at 68.02 fF and at 355.2 fF in the default run's 0.70 V library, which lie between two slews on added loads. In a probe with that deck at the centre of each of the 96 grid cells of clkinv_8's four tables at tt_025C_0v90, on the library of `make ci-sample` at commit fc7e10e, the worst error was +2.95% (fall_transition at 3.918 ns and 83.13 fF), and over the 80 grid cells at tt_025C_0v70, on the internal library of `make library` on `runs/default.toml` at the same commit, +3.16% (fall_transition at 251.3 ns and 419.4 fF). Every added point is listed with the probe that asked for it, its table value and its ngspice value in `build/report/report.md` and in the corner's results file. The flop's clock-to-Q and clear tables are not probed, and the clear table already misses the arc bound between points. In the CI sample's published 0.90 V library, dfrtp_4 RESET_B->Q fall_transition at the smallest Q load (13.55 fF) is written too large between the RESET_B slews 39.30 and 77.69 ns, although its grid points agree with ngspice. The flop's published tables are therefore not checked between points, and the row `interior:flop` of `signoff/pending` says so.

Each point's window is three times its expected response, for each of the two edges, where a response is the time from the start of an input edge to the output passing 90% of its swing. The expected response is interpolated on straight lines in slew and load between the responses measured at the grid's four corners, because a response is close to a sum of a ramp term and a load term. After a point has run, its window must be between 2 and 10 times its measured response. A shorter window is doubled, at most three times, and then the point fails. A longer one is run once more on six times its measured response, and the point fails with its deck named if that window is still too long. A point of a row deck whose window comes out too long is run alone and resized in the same way. `make bench` reports the largest ratio of window to measured response over the table points of its fresh CI sample run.

A table point's step is the smaller of 1/40 of the faster output edge's slew, interpolated between the grid's corners like the response, and 1/40 of the input ramp. A deck without an expected faster edge (sizing, screening, pin capacitance) is stepped by the window over 2,000 and, but for pin capacitance, 1/40 of the input ramp. Up to the issue that measured it, a table point was also held to the window over 2,000; both of its edges and its input move inside the two bounds, so that term only added timepoints where the window is long against both, and it was dropped. In the CI sample of `.ci/run` on a clean clone at commit ce7cb2e, a halved step moved no delay or slew at the ranked worst points by more than 0.049% at tt_025C_1v80, 0.035% at tt_025C_0v90 and 0.040% at ss_n40C_1v28. The step-halving test now runs in the `sweep` stage on the CI sample's own build folder, so its FO4, sizing and screening decks come from the sample's cache and only the halved steps run. The window follows the slower edge, and on o311ai_2 the rising output is about ten times slower than the falling one, so the window alone would step coarsely over the falling edge. The step-halving test (`tests/test_windows.py`) runs at two table points of each CI corner, the one whose window is longest against its faster output slew and the one whose window is longest against its input ramp, as sized from the corners. A halved step must move no delay or slew there by 0.2% or more. In the step-halving runs at commit f0b113d described below, the window bound alone moved a figure at the worst point of each CI corner by 0.39% (tt_025C_1v80), 0.70% (tt_025C_0v90) and 0.34% (ss_n40C_1v28).

The two fractions were set from step-halving runs at commit f0b113d, with ngspice-45 and the trimmed tt and ss models. At each CI corner, the 12 table points whose window is longest against the faster output slew and the 8 whose window is longest against the input ramp were run at the step and at half of it, ranked as the test ranks them. The table gives the largest change of any delay or slew over those points, and the timepoints over all of the corner's ranked points against fractions of 80 and 20.

| faster edge, input ramp | tt_025C_1v80 | tt_025C_0v90 | ss_n40C_1v28 | timepoints against 1/80, 1/20 |
|---|---|---|---|---|
| 1/30, 1/20 | 0.084% | 0.156% | 0.102% | 0.64, 0.48, 0.45 |
| 1/40, 1/20 | 0.070% | 0.156% | 0.075% | 0.68, 0.57, 0.55 |
| 1/30, 1/40 | 0.084% | 0.061% | 0.102% | 0.79, 0.67, 0.53 |
| 1/40, 1/40 | 0.070% | 0.041% | 0.062% | 0.83, 0.75, 0.61 |
| 1/80, 1/20 | 0.027% | 0.151% | 0.051% | 1 |

With 1/20 of the ramp, the first delay of dlygate4sd3_1 at tt_025C_0v90 and 0.53 ns input slew moves by up to 0.156% under a halved step, and with 1/10 by up to 0.24%. That change falls fourfold or more with each halving below 1/20 of the ramp (0.150%, 0.041% and 0.006% at 1/20, 1/40 and 1/80), so it is a step error and not noise. Fractions of 1/40 are the cheapest measured that keep every change at 0.1% or less. Half the 0.2% limit is kept in hand because, at one pair of fractions, the change differs about twofold between neighbouring points of one corner, and the test measures only one point per ranking and corner.

Both bounds are needed, and ngspice's own step control does not hold the limit. The probes below used ngspice-45 and the CI sample's table points, sized and screened as the run does. At commit fbd0967, leaving out the ramp bound moved the first delay of dlygate4sd3_1 at tt_025C_0v90, 0.53 ns input slew and 81 fF by 0.79% under a halved step. At commit 4e5cd54, a maximum step of the window over 200 with no other bound, left to ngspice's own error control, moved a delay or slew by 0.49% to 31.5% under a halved step at the four points of each CI corner ranked worst by each of the two rankings, and by up to 71% against the bounded step. Over every table point of the CI sample at commit fbd0967, the bounds take 1.19 (tt_025C_1v80), 2.02 (tt_025C_0v90) and 1.67 (ss_n40C_1v28) times the timepoints of the window over 2,000 alone. Without the ramp bound they would take 0.87, 0.81 and 0.93 times as many as they do, and without the edge bound 0.97, 0.76 and 0.73 times. Ten breakpoints along each input ramp in place of the ramp bound (a probe at commit 0321562) took 0.23 to 0.39 times the time at the worst points, but moved the first delay of dlygate4sd3_1 at tt_025C_0v90 and 0.53 ns input slew by up to 0.26% under a halved step, so they are not used. The cause was not isolated. The likely one is the cell's internal stage, which neither the ramp's breakpoints nor the output edge's bound follows.

The loads of one row (one arc, side state and input slew) run in one ngspice process, which saves the parse and setup of every point but the first. The row deck alters the input ramp and the load capacitor before each point and runs a transient of its own from its own operating point, with the point's own window, step and measurements, so each figure is the one that the point's own deck gives. The row deck is one cache entry. A point whose crossing is missing in the row is run again alone from its own window, with the same three doublings as any point, and the rest of the row is kept. A value that ngspice printed garbled or did not print fails every point of the row with the row deck's path. `tests/test_rows.py` holds each point of a row to within 1e-6 relative of the same point run alone. In `make bench` at commit f124e49 against a1bfec3 (4 workers, on a machine shared with other runs), a table point in a row of five loads took 0.75 to 0.94 times the time of a point run in a deck of its own. The CI sample ran 0.58 times as many decks but took 1.18 times the ngspice core-seconds (1.05 at tt_025C_1v80, 1.34 at ss_n40C_1v28 and 1.14 at tt_025C_0v90), because the step bounds add more timepoints than the rows save. The largest window of a table point was 6.47 times its measured response on both sides.

### Flops

A flop's pins are read from the kit's `ff` group: the clock from `clocked_on`, the data pin from `next_state` and the clear from `clear` (dfrtp_4: CLK, D and RESET_B, active low). Only rising-edge flops with one data pin, an optional clear and one output that follows the stored state are handled; any other flop is refused by name and listed. Every flop deck starts with the clear asserted, so Q is known from the operating point.

| figure | how it is measured | Liberty |
|---|---|---|
| clock-to-Q | D settled half a window before each of two clock edges that send Q up and then down; over the clock slew by the Q load | `rising_edge`, `non_unate` |
| clear | Q clocked high, the clock held low, then the clear asserted; the data level is screened at the grid's corners like a side state | `clear`, `positive_unate`, fall tables only |
| setup and hold | bisection on the data edge's time against the clock edge, for D rising and falling | `setup_rising`, `hold_rising` |
| recovery and removal | bisection on the clear's release against the clock edge | `recovery_rising`, `removal_rising` |
| pulse width | bisection on the width of a high and a low clock pulse and of a clear pulse | `min_pulse_width` |
| pin capacitance | as for the combinational cells, while the input ramp moves, with the other inputs holding the flop still | `rise_capacitance`, `fall_capacitance`, `capacitance` |

The Q load axis is found as for a combinational output, from clock-to-Q at 1.80 V. The constraints are searched on a 3 by 3 sub-grid of the corner's slew axis (its first, middle and last slew), with the clock slew on the rows and the constrained pin's slew on the columns, and at the smallest Q load. A trial passes when Q ends within 10% of its rail, crosses mid-rail once, and its delay from the clock edge is less than 1.10 times that of the same trial with the constrained edge far away (the reference). A removal trial passes when Q, which must stay cleared, never moves more than 10% of the swing. The constraint is the smallest passing time, so it is conservative by at most one bisection step.

The wide bracket of a search spans 1.5 times the clock-to-Q response plus the largest ramp on either side of the clock edge (pulses from zero width). Each search tries both ends of its bracket and fails when the far end fails or the near end passes. It then halves the bracket until it is no wider than 2% of the clock-to-Q delay (the resolution), and a search that needs more than 14 midpoints fails.

Only the middle point of each constraint's sub-grid (for each variant) is searched from the wide bracket. As soon as a point is found, every point next to it starts from a bracket of 15.5 resolutions either side of the value of its nearest found neighbour in slew, so five halvings take it under one resolution. An end of that bracket that does not hold is moved out, twice as far from the seed each time, and never past the wide bracket's end, where the search fails as above. At tt_025C_1v80 the seeded bracket held for 57 of the 74 seeded searches of dfrtp_4, and its 87 searches took 729 trials in 133 decks instead of 945 trials in 162 decks, with every value within 0.93 resolutions of the value found from the wide bracket (dfrtp_4 alone on 2 workers, at commit e2346da without seeds and at 9dff46f with them, ngspice-45). The reference is always the trial at the wide bracket's high end, run once for every search, because a seeded high end lies near the constraint, where Q may already be pushed out.

Recovery and removal are searched twice, with and without a clock pulse while the clear is asserted, because the flop's internal state and so the constraint differ between the two (removal at tt_025C_1v80 moves from 273 ps to 330 ps at a clock slew of 138 ps), and the larger value is written. A clock pulse is searched with Q rising and falling, and the wider pulse is written. Six trials run in one ngspice process, each a transient from its own operating point. A trial's step is 1/600 of its window, but no more than a fifth of its faster ramp or of the clock-to-Q delay, because a coarser step moved the setup at tt_025C_0v90 (clock slew 4.988 ns, data slew 0.529 ns) from -0.52 ns to -1.03 ns, past the direct sweep's -0.59 ns.

The clock-to-Q decks give D at least three times the flop's largest setup before each clock edge. A flop whose constraint search or tables fail is kept in the internal library with what was measured and left out of the published one, and `unmet.csv` names it.

A deck that fails names itself and its log. No figure is written for it: the arc, cell or corner is missing from the internal library, left out of the published one, and listed in `build/report/unmet.csv` with a key that must stand in `signoff/pending`.

## Publishing

`oglit run` writes only the internal libraries. What goes into the published ones is decided afresh on every run from a signoff verdict on the internal libraries, never from `signoff/pending`. A run file names its pair of signoff configurations in a `[signoff]` table:

    [signoff]
    published = "signoff/oglit.toml"
    internal = "signoff/internal.toml"

The internal configuration (the twin) judges the same corners and cells as the published one, on `build/lib/internal/`. `make run` and `make ci-sample` run the twin first, as a measurement: its verdict is FAIL whenever anything misses, so make hands its exit status to `oglit publish RUNFILE --twin-exit N` instead of stopping. The publish step then works in three passes.

1. It reads the twin's `build/signoff/NAME/report.json` and stops with an error naming the file when the twin exited 2, when the report is missing or garbled, when its recorded inputs are not the internal libraries just written (by SHA-256), or when `arcs` or `reference` did not run.
2. Each cell with a failed `arcs` item at a corner is left out of that corner, and each corner whose kit median failed is left out whole. For a failed median, the signed median error of each cell's tables against the kit is read from signoff's `models/reference.CORNER.csv` and written beside the figure.
3. Where a cell was left out at a corner with kit reference, the candidate library is written under `build/publish/CORNER/` and judged again with `signoff run ... --only reference`. The corner is left out if its median now fails, because leaving a cell out changes the median of what is left.

Each miss goes into `build/report/unmet.csv` under signoff's own key (`NAME:liberty:CELL/CORNER/present` for a cell, `NAME:liberty:CORNER/present` for a corner) with its measured figure. The decisions are in `build/report/publish.json` and the table of `build/report/report.md`.

A run file without a `[signoff]` table writes internal libraries only, and its log and report say that nothing was published (`runs/kit.toml` is such a run). `oglit twins RUNFILE NAME` writes `signoff/NAME.toml` and its twin `signoff/NAME-internal.toml` from a run file's corners and cells, and adds the table to the run file.

The configuration and the committed samples under `lib/` are fixed files, so `oglit unmet --published CONFIG` compares the published corners with the configuration's `lib` lines and its `[[rebuilt]]` samples, and fails naming the edit to make. A corner that passes again therefore fails CI once, until you add its `lib` line and sample and remove its pending row.

A flop is written with its `ff` group and its clock pin marked `clock : true`. The output carries a `rising_edge` arc from the clock and a `clear` arc from the reset, which has only falling tables. The inputs carry the setup, hold, recovery and removal constraints on `constraint_RxC` templates, whose rows follow the clock slew (`related_pin_transition`) and whose columns follow the slew of the constrained pin, and `min_pulse_width` on `pulse_N` templates, where `rise_constraint` is the high pulse and `fall_constraint` the low pulse. Constraints may be negative, but pulse widths must be positive. `default_max_transition` is the largest slew on any table axis of the library.

A cell that the flow cannot characterise at a corner is named in the header of both libraries and in `unmet.csv` as `cell:CELL/CORNER`, while the rest of the corner is written.

## Path timing

A path case is a text file with one instance per line: a launch flop, the combinational stages in any order, a capture flop, and optional wires. Pins are bound as PIN=NET, and 0 and 1 tie a pin low or high.

    # clkinv into o311ai into mux4, captured by a dfrtp
    clock   CLK
    launch  FF0  sky130_fd_sc_hd__dfrtp_4      CLK=CLK D=D0 RESET_B=1 Q=N1
    stage   U1   sky130_fd_sc_hd__clkinv_8     A=N1 Y=N2
    stage   U2   sky130_fd_sc_hd__o311ai_2     A1=N2 A2=0 A3=0 B1=1 C1=1 Y=N3
    stage   U3   sky130_fd_sc_hd__mux4_1       A0=N3 A1=0 A2=0 A3=0 S0=0 S1=0 X=N4
    capture FF1  sky130_fd_sc_hd__dfrtp_4      CLK=CLK D=N4 RESET_B=1 Q=Q1
    net     N3   cap=5f res=20

A case is one chain from the launch flop's Q to the capture flop's D. Each stage reads exactly one net of the chain and has its other inputs tied, and the ties must let the path input reach the output. An output may drive a net that nothing reads (fa_2's COUT in `tests/cases/paths/adder_sum.path`). The launch flop's D is driven by the testbench, and the flops' RESET_B must be tied to 1. A `net` line gives a wire's capacitance and resistance, with the usual SPICE scale letters. A `latency` line delays the capture flop's clock by an ideal network latency (`latency FF1 450p`), which the SDC gives as `set_clock_latency` on FF1's clock pin and the path deck as a second clock source. Only the capture flop may have one, so arrivals stay measured from the launch edge. The reader (`oglit/paths.py`) refuses a case with the file and line for an unknown cell, pin or net, an unbound input, a net driven twice, a net read but never driven, a missing or second launch or capture flop, a duplicate instance, a loop, a stage off the chain, a tie that blocks the path, a garbled `net` value, or a `latency` line that is garbled, repeated or not on the capture flop. Each refusal has its own file under `tests/cases/paths/refused/`.

The hold-critical case `tests/cases/paths/hold_short.path` (the launch flop, one clkinv_8 and the capture flop) has a latency of 450 ps, so that its least hold slack at 1.80 V is a small share of its path delay. Note that an ideal latency moves STA's and SPICE's hold slack by the same amount, so it does not change the hold slack error by itself.

A run file names its cases and, optionally, the corners that time them:

    [paths]
    cases = ["tests/cases/paths/*.path"]
    corners = ["tt_025C_1v80", "tt_025C_0v90"]

`oglit paths RUNFILE` (run by `make run` and `make ci-sample` between `oglit run` and the publish step) times every case at every path corner in four steps.

| step | what is done |
|---|---|
| STA (`oglit/sta.py`) | A Verilog netlist, an SDC and a SPEF are written under `build/paths/CORNER/CASE/`. The SDC has one clock on CLK whose transition is the corner's smallest index slew, and the tied pins are set with `set_case_analysis` and `set_disable_timing`. OpenSTA reads the internal library and runs `report_checks` to FF1/D for each edge, for max and min paths, as JSON and as text. The period is then set to 1.25 times the setup requirement (max arrival plus FF1's setup time) and the checks are run again. The SDF that `write_sdf` writes is read back in a fresh OpenSTA session. |
| SPICE (`oglit/pathsim.py`, `oglit/decks/path.sp`) | One deck holds every instance of the case from the extracted netlists, each wire as the SPEF's pi (the resistance between the driving and the reading pin, half the capacitance at each end), CLK as an ideal ramp of the SDC's slew and D0 toggling, so that a first clock edge loads 0, the second launches a rising and the third a falling edge. It measures the arrival (CLK at 50% to FF1/D at 50%) for both edges and every stage's delay and slew. The clock edges are three STA arrivals plus two clock ramps apart, the step is the transient over 2,000 but no more than a tenth of the clock ramp, and the spacing is doubled, at most three times, until every path node has settled within 10% of its rail in each launch window. |
| SPICE slack (`oglit/slack.py`) | Setup and hold slack of each edge at FF1/D are found by bisection on the time of FF1's clock edge in trial decks of the same cells and wires, with FF1 on a clock source of its own (see below). |
| compare (`oglit/compare.py`) | For each case, corner and edge at FF1/D, the STA arrival is compared with the SPICE arrival, relative to the SPICE arrival, and STA's setup slack (from the max report) and hold slack (from the min report) with SPICE's, divided by the SPICE arrival of that edge. At each corner the worst setup slack (the smallest over every case and edge) and the least hold slack are compared in the same way, STA's smallest against SPICE's smallest, divided by the SPICE arrival of the path and edge that SPICE found smallest. The bound is 10% on every figure. |

### SPICE slack

A trial deck first clocks both flops into a known state, because an uncleared dfrtp_4 can start between its rails, then launches the new data at FF0 and clocks FF1 once more at a trial time after the launch edge. Its clock edges are two SPICE arrivals plus two clock ramps apart, and FF1 is given three clock-to-Q delays plus two clock ramps to respond.

| kind | FF1 before the trial edge | passes when | slack |
|---|---|---|---|
| setup | holds the old value | Q switches to the new value | period plus latency less the trial time at the boundary |
| hold | holds the new value, and the path holds the old one | Q switches back to the old value before the new data disturbs it | trial time at the boundary less the latency |

A trial passes by the flop flow's own criterion: FF1's Q ends within 10% of its rail, crosses mid-rail once, and its clock-to-Q stays under 1.1 times the reference, which is the clock-to-Q of the bracket's passing end. Before the trial edge, FF1/D must hold the old value and FF1/Q its prior value within 10% of the rail, or the spacing is doubled, at most three times. The time step follows the flop flow's rule for its constraint trials: the transient over 600, but no more than a fifth of the fastest of the clock ramp, the data ramp at FF1/D and the clock-to-Q.

| kind | failing end | passing end |
|---|---|---|
| setup | 0.75 path delays after the launch edge | 1.75 path delays |
| hold | 1.25 path delays | the launch edge itself |

The path delay is the SPICE arrival of the edge. Both ends are run first, and the search fails loudly when the failing end passes or the passing end fails. The bracket is then halved until it is no wider than 2% of the path delay, which takes six halvings, and more than eight is an error. The slack is reported at the failing end of the last bracket, so the capture edge moved earlier by the setup slack, or skewed later by the hold slack, fails. Every open search takes one trial per round, and all searches of all cases and corners share the rounds.

Any warning or error from OpenSTA, a missing figure in the internal library, or a deck that does not finish leaves the case at that corner not timed, with the reason. A figure is missing when the library lacks a stage's arc from its path input, one of that arc's four tables, the launch flop's clock-to-Q arc or the capture flop's setup or hold check, and the reason names the cell, the arc and the figure.

The results go to `build/report/`:

| file | contents |
|---|---|
| `paths.json` | every record: the STA and SPICE results, each slack search with its bracket, steps and trial decks, the comparison, and the ramp chain |
| `paths.csv` | per case, corner and edge, the arrival row, a row each for setup and hold slack, and one row per stage with STA and SPICE delay and slew; per corner, a row each for the worst setup and least hold slack |
| `path_error_CORNER.png` | histogram of the arrival errors of a corner, with the bound marked |
| `slack_error_CORNER.png`, `slack_error.png` | histogram of the setup and hold slack errors of a corner, and of every corner in one figure |
| `report.md`, `unmet.csv` | a table of arrivals and one of slacks per supply, and every miss |

The gate is judged on the internal library, before anything is left out. With `--gate`, as `make ci-sample` runs it, any miss, any case that was not timed and any slack search that did not finish fails the step, and so does a row of `signoff/pending` that names a gated case and corner or a gated corner's worst or least slack, because a timed-path miss is never accepted as a pending row. Without it, as in `make run`, a miss is a finding: it goes into `unmet.csv` as `path:CASE/CORNER/EDGE`, `path:CASE/CORNER/KIND-slack-EDGE`, `path:CORNER/worst-setup-slack`, `path:CORNER/least-hold-slack` or `path:CASE/CORNER/not-timed`, and the publish step leaves the corner out of the published library with the figure `timed paths`.

Note that OpenSTA 3.1.0 passes on the slew of every arc between a stage's two pins, including the default arc and `when` arcs that case analysis turns off, while it takes the delay from the arc whose condition holds. The next stage therefore sees the largest slew of the pin's arcs in max paths and the smallest in min paths. The delay of a stage that follows fa_2, mux4_1 or o311ai_2 through B1 or C1 can be off by that much, and so min and max arrivals of such a case differ. `tests/test_sta.py` holds this behaviour on a made-up library.

`make bench` first runs the bench of an earlier commit (`BEFORE`, by default a1bfec3, the last commit before the row decks) from a copy of that commit's tree, and then its own, on the same machine. Each side runs the CI sample fresh and times its own table point deck, and `build/report/bench.md` sets the decks, core-seconds, cost of a table point and largest ratio of window to measured response of both side by side. The earlier commit's full report is kept as `build/report/bench_before.md`.

`make bench` times each path deck of the CI case on its fresh build against a bare transient of the same deck, as it does a table point. At commit 18bc7ef on 2 cores, the deck took 3.87 s at tt_025C_1v80 and 10.3 s at tt_025C_0v90, 0.93 and 0.96 times its bare transient, while a clkinv_8 table point took 0.57 s (`make bench` on a clean clone, `build/report/bench.md`). The 0.90 V deck is long because dlygate4sd3_1 alone takes about 85 ns of the 108 ns arrival there.

Beside each comparison, the ramp chain gives the arrival from the single-stage arc decks in series. Each stage's arc deck is driven by a ramp of the previous stage's slew as the path deck measured it, and loaded with the next pin's capacitance from the internal library and the wire's capacitance. It starts from the path deck's own clock-to-Q. It is an engineering figure of how far a ramp is from the real waveform, and no gate reads it.

## Checks

`make test` runs these stages in order and prints the time of each: pytest (spread over `JOBS` workers with pytest-xdist), the CI sample (characterisation, the twin `signoff run signoff/internal.toml` and the publish step), the checks on the sample's own output (`pytest -m after_run`), `oglit check` (liberty-parser, OpenSTA and Yosys read each written library, `tests/designs/and_or.v` and `tests/designs/nested.v`, a top module that instantiates a submodule twice, are mapped with only its cells and read back in OpenSTA, and `tests/designs/registers.v` is mapped onto the library's flop and timed), `signoff run signoff/oglit.toml` on the published libraries as the gate, and `oglit unmet`, which fails when a row of `unmet.csv` has no matching row in `signoff/pending` or when the published corners differ from the configuration.

The flop sweep takes, for each constraint kind of dfrtp_4 in `build/results/CORNER.json` at `tt_025C_1v80` and `tt_025C_0v90`, the table point at the middle related slew, the first constrained slew and the first load, and finds that constraint again in one ngspice process of its own, the comparisons spread over `JOBS` workers. The deck `tests/cases/flop_sweep.sp` steps the constrained edge through a coarse pass and finer passes, over a span that is set by the unconstrained delay to Q at that point and by the ramps, rather than by the value under test. A test fails when the two values differ by more than a third of the value or one bisection step, whichever is larger, and when the results file, its `constraints` list or the kind is missing.

The mapping (`oglit/yosys.py`) flattens the design with `synth -flatten`, which in Yosys 0.69 leaves a `$scopeinfo` cell for each submodule instance. Those cells hold no logic and are deleted before ABC, so a design with submodules maps. A design that infers a latch is refused before any later pass, with the latch's instance, type and the signal it holds, because no OGLIT library holds a latch (`tests/cases/latch.v`). Any other internal cell that is left after mapping is still refused by name.

For a library with a flop, `oglit check` maps `tests/designs/registers.v` (two input registers, a NAND and a NOR, and two output registers, all with an asynchronous active-low reset) with Yosys `dfflibmap`, and OpenSTA times it with a 10 ns clock on `clk`. The check fails unless at least one reported path starts at a flop's clock pin and ends at a flop's data pin, and the text report is kept in `build/mapped/LIBRARY.registers.rpt`. A library without a flop is named in the log as one for which the register design was not mapped, and the closing line counts such libraries.

While a corner runs, each stage (drive, sizing, screening, constraint rounds, tables, pin capacitance) prints how many decks it planned and, at every tenth, how many are done, how many came from the cache and how many failed.

## Error histograms

The histograms show, for each corner of the twin's signoff report, how far the tables lie from ngspice and from the kit. `make run` and `make ci-sample` draw them right after the publish step, and `make histograms` draws them again from the last twin report. Both call `oglit histograms build/signoff/NAME/report.json --out build/report`, where NAME is the twin's configuration name (`oglit twin RUNFILE --report` prints that path).

| file | contents |
|---|---|
| `arc_error_CORNER.png` | signed error of each delay and slew figure of the `arcs` check against the span that ngspice measured over side states and ways |
| `kit_error_CORNER.png` | signed error of each delay and slew entry of `models/reference.CORNER.csv` against the kit's table |
| `histograms.json` | per corner and source, the rows read, plotted and set aside by reason, and the median and worst signed error with the name of the worst |

An arc figure inside the ngspice span has an error of 0. Outside it, the error is the table value over the nearest end of the span, less 1, in percent, as in signoff's own miss text. A kit entry has an error of its own value over the kit's, less 1, in percent. Where the reference is negative, the difference is divided by its magnitude, and a positive error then still means that the table is larger. Capacitance and constraint items of the `arcs` check, items for which ngspice gave no value, and the constraint rows of the reference files are counted and set aside with their reason, and every row read is either plotted or set aside. A corner that signoff's `reference` check notes as not compared has no kit figure, and the summary gives the reason.

The tool refuses to write anything when the report is missing or is not JSON, when it has no `checks.arcs.items`, when an arc figure's `table_ps` is not a number or its `ngspice_ps` is not a list of a lowest and a highest value, or when a reference file that the report implies is missing, has another header, has a short or unreadable row, or has a kit value of 0 on a delay or slew row. The message names the file, and for a reference file the line.

## Results document

`doc/results.md` records the results of the default run, and is committed with `doc/arc_error.png` (arc error at tt_025C_0v70) and `doc/kit_error.png` (kit error at tt_025C_1v80). After `make library`, you write all three with `make results`, which runs `oglit results runs/default.toml` and copies the two figures from `build/report/`. The target fails when either figure is missing. Another run file is given with `RUN=`, and `--out` writes the document elsewhere.

The document names the run file, the OGLIT commit and the ngspice version of the run, and the command that wrote it. For each corner it gives the FO4, the slew axis, the slews added above the axis, the number of interior points, the worst arc error and whether the corner was published, left out or failed. The worst arc error is the signed error of largest magnitude among the delay and slew figures of the twin's `arcs` check, with its sign kept, and it is also given for each cell. Every interior point is listed with the probe arc that asked for it. What was left out is listed with its measured figure and bound, together with the misses of characterisation, and the kit median is given where the kit ships the corner. The gate's verdict is the `verdict` field of its report, and the status of each of its checks is listed, because the last line that signoff printed is not stored.

The inputs are read from the build folder:

| file | contents used |
|---|---|
| `report/run.json` | run file, name, commit, ngspice version, corners and failures |
| `results/CORNER.json` | FO4, slew axis, added slews, interior points, the cells' own slew axes and misses |
| `report/publish.json` | the corners published, the corners and cells left out |
| `signoff/TWIN/report.json` | the `arcs` items and the kit medians of the twin |
| `signoff/GATE/report.json` | the gate's verdict and the status of each check |
| `report/histograms.json` | the kit median of the histograms, when they were drawn |

Nothing is written when an input is missing or garbled, and the message names the file. The two signoff reports must have judged the libraries that are on disk (by SHA-256), and the publication must decide every corner that did not fail. A corner of `run.json` without a results file is given as failed with its reason from `failures`, and one that `failures` does not name is refused. A missing `histograms.json` is allowed, and the document then says that no histograms were drawn.
