# Design review table

Each finding of the design review of the architecture has a test or a run in the project, or stands in `signoff/pending` until the part it concerns is built. Test names are pytest node names under `tests/`.

| id | finding | answered by |
|---|---|---|
| R1 | The trimmed models lacked special_nfet_01v8 | The device list is read from the extracted netlists. `test_models.py` runs dfrtp_4 clock-to-Q with the trimmed and the full library at tt and ss, nominal and at one mismatch seed, and expects identical delays. |
| R2 | The CI sample could not finish in 60 minutes on 2 cores | The CI sample is fixed in `runs/ci.toml` and judged by `signoff/oglit.toml`; the whole library by `signoff/library.toml` with `make library`. `make bench` counts the CI sample's decks and core-seconds, and `.ci/run` prints its wall time. |
| R3 | Side states multiply the work | One arc per smallest sensitising cube, don't-care inputs screened at the grid's four corners. `test_logic.py` expects 12 cubes for mux4_1 and 9 for o311ai_2; `test_characterise.py` checks the default arc takes the slowest cube at each point. signoff `arcs` judges each `when` delay as the slowest state it allows. |
| R4 | A fixed step and a grid-sized window fail at low supply | Each arc's window is three times its response at the corner's largest slew and load; the step is the window over 2,000; at most three doublings. `test_pool.py` halves the step at one point of each CI corner (under 0.2%) and starts a window too short that finishes after one doubling. |
| R5 | The slew axis stops short of real output slews | Points are added above the top of the axis at its top ratio. `test_characterise.py` checks at `tt_025C_0v90` that every output slew at the largest load lies inside the axis. The path half of the finding (every path stage inside its table) waits for the paths, `paths:sta` in the pending list. |
| R6 | LVF replicas break memory and time | Not built yet: `arc:lvf` in the pending list. |
| R7 | A dropped cell or arc silences a whole corner | The internal library keeps every characterised figure and marks each miss; the published library leaves them out (`test_liberty.py`). The path half waits for the STA step: `paths:not-timed` in the pending list. |
| R8 | The slack comparison cannot fail | Not built yet: `paths:spice` in the pending list. |
| R9 | Monte Carlo tails and extreme quantiles | Not built yet: `montecarlo:samples` in the pending list. |
| R10 | The shared-draw statistics test fails on a correct design | Not built yet: `fault:fresh_mismatch_draw` in the pending list. |
| R11 | Root-sum-square ignores slew coupling | Not built yet: `montecarlo:estimate` in the pending list. |
| R12 | The per-stage estimate is judged on its own fitting data | Not built yet: `estimate:per-stage` in the pending list. |

## Second review

A second reading of the plan found five cases. Each is answered below.

| case | finding | status |
|---|---|---|
| 1 | The timed-path gate could not fail, because a corner that misses is removed from what it judges | Not built yet. The rule for the path step: timed paths are judged on the internal library before anything is left out, any miss at a CI corner fails CI, and a timed-path miss is never accepted as a pending row. `paths:timed` in the pending list. |
| 2 | No check would catch a flop constraint wrong by a factor of 2 | Not built yet. The rule for the flop step: for each constraint kind and edge, one table point is compared with a direct time sweep of the flop, with a bound relative to the constraint itself. `arc:constraints` in the pending list. |
| 3 | With at most 200 samples a perfect sigma estimate is usually undecided | Not built yet. The rule for the Monte Carlo step: the sample count is fixed per corner so that the bootstrap interval's half-width of sigma is about 5%, and the LVF sample count is raised to match. `montecarlo:samples` in the pending list. |
| 4 | Sigma characterisation alone takes the CI sample past 60 minutes | Not built yet. The rule for the LVF step: in CI, sigma is characterised only at 0.90 V and only for the arcs of the path case; the full tables run in `make library`. `arc:lvf` in the pending list. |
| 5 | Failed arcs, untimed paths and sigma misses never reach the release-blocking list | Fixed. Every row of `build/report/unmet.csv` carries a pending-list key, and `make test` fails (`oglit unmet`) when one has no matching row in `signoff/pending`. |
