# User guide

OGLIT characterises each cell of a run file at every corner of that run and writes two Liberty files per corner. The internal library (`build/lib/internal/oglit_CORNER.lib`) holds every figure that was characterised and names each miss in a comment. The published library (`build/lib/oglit_CORNER.lib`) leaves out every cell, arc and corner that misses, and is the one that signoff judges.

## Running

You start a run with `make run`, or with `make run RUN=runs/ci.toml` for another run file. A run file names a process, a temperature, the supplies and the cells (`runs/default.toml`), or lists `[[corner]]` tables (`runs/ci.toml`, `runs/kit.toml`). A temperature outside -40 to 125 C is run, and its libraries carry an `extrapolated` comment. An unknown key, a supply that is not a positive number, or a process that the kit does not have is refused with the file, line and key.

Each deck runs in a run folder of its own with one ngspice thread. Results are cached in `build/cache/` under the SHA-256 of the deck text, the content of every file it includes and `ngspice --version`, so a second run only simulates what changed. The number of workers defaults to the number of cores and is set with `JOBS=N`.

## Method

| step | what is simulated |
|---|---|
| FO4 | clkinv_8 driving four copies of itself, driven by a clkinv_8 with the same fanout; stepped down from 1.80 V in 0.1 V steps so that each window follows from the last delay |
| slew axis | the seven slews of the thesis grid (Appendix D), scaled by FO4 at the corner over FO4 at 1.80 V at the same process and temperature |
| loads | five loads of the thesis shape, scaled per output so that the slowest arc's output slew reaches 1.02 ns at 1.80 V and the top input slew |
| sizing | every side state of every cube at the largest slew and load; points are added above the slew axis at its top ratio until it covers every output slew there (within 1%) |
| screening | every side state at the grid's other three corners; the slowest state of each corner and output edge is characterised on the full grid |
| tables | one transient per point with a rising and a falling input edge; each point takes the slowest of its cube's characterised states |
| default arc | at each point and output edge, the slowest of the pin's cubes |
| pin capacitance | charge into the pin over its rising and falling swing, at the smallest slew and load, the largest over the pin's cubes |

Delay is taken at 50% of the swing and slew between 20% and 80% with a derate of 1.0. These thresholds and the units are read from the kit's Liberty header of the nearest shipped corner at run time.

Each point's window is three times its own response, for each of the two edges, and the step is the window over 2,000. The response is interpolated between the responses measured at the grid's four corners. Note that one window per arc, sized at the largest point, left the smallest points at 0.90 V with a step near their own delay and slews up to 8% off ngspice; per-point windows keep the step-halving change under 0.2% at the smallest and the middle point of every CI corner. A point whose output has not settled is run again with its window doubled, at most three times, and then fails.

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

A cell that the flow cannot characterise yet (dfrtp_4 today) is named in the header of both libraries and in `unmet.csv` as `cell:CELL/CORNER`, while the rest of the corner is written.

## Checks

`make test` runs these stages in order and prints the time of each: pytest, the CI sample (characterisation, the twin `signoff run signoff/internal.toml` and the publish step), the flop sweep (`pytest -m after_run`), `oglit check` (liberty-parser, OpenSTA and Yosys read each written library, and `tests/designs/and_or.v` is mapped with only its cells and read back in OpenSTA), `signoff run signoff/oglit.toml` on the published libraries as the gate, and `oglit unmet`, which fails when a row of `unmet.csv` has no matching row in `signoff/pending` or when the published corners differ from the configuration.

The flop sweep takes, for each constraint kind of dfrtp_4 in `build/results/CORNER.json` at `tt_025C_1v80` and `tt_025C_0v90`, the table point at the middle related slew, the first constrained slew and the first load, and finds that constraint again in one ngspice process of its own. The deck `tests/cases/flop_sweep.sp` steps the constrained edge through a coarse pass and finer passes, over a span that is set by the unconstrained delay to Q at that point and by the ramps, rather than by the value under test. A test fails when the two values differ by more than a third of the value or one bisection step, whichever is larger, and when the results file, its `constraints` list or the kind is missing.

While a corner runs, each stage (drive, sizing, screening, tables, pin capacitance) prints how many decks it planned and, at every tenth, how many are done, how many came from the cache and how many failed.
