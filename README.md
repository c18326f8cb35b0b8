# OGLIT

OGLIT (Operating-voltage Gate-Level Inspection of Timing) tells you how far OpenSTA can be trusted on sky130_fd_sc_hd paths as the supply drops from the kit's nominal 1.80 V toward and below the device threshold. It extracts kit cells from their layout with Magic, characterises them in ngspice at each supply, and writes NLDM Liberty that OpenSTA and Yosys read. Every number in a written library comes from OGLIT's own ngspice runs on this machine's sky130A kit.

This release characterises the six cells from RC-extracted netlists in which each resistance and each capacitance is counted once, including the flop sky130_fd_sc_hd__dfrtp_4 with its clock-to-Q, clear and constraints, and mux4_1's select pins as separate positive- and negative-unate arcs per cube. Each input pin's rise and fall capacitance is the charge that flows while its input ramp moves (user guide, section Pin capacitance). CI signs off sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__o311ai_2, sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__dlygate4sd3_1, and `make library` judges all six over the whole supply sweep (`doc/results.md`). It also times short flop-to-flop path cases (`tests/cases/paths/`) in OpenSTA on the internal libraries and simulates the same paths whole in ngspice, and reports the arrival error at the capture flop and the setup and hold slack error for every case, edge and supply, the slack found in ngspice by bisection on the capture flop's clock (user guide, section Path timing). In the default run at commit fc7e10e all 252 setup and hold slacks of the seven cases at the nine supplies lie within 10% of the SPICE path delay of STA's, the largest error 7.6% and the median 1.8% (`doc/results.md`). The verdict is SIGNOFF OPEN, not a sign-off, while `signoff/pending` holds rows: Monte Carlo and the sigma tables are not built yet, mux4_1 and fa_2 do not fit in CI's time, ss_n40C_1v28 misses the kit median, dfrtp_4 is left out of the default run's 0.70 V library on one clear arc, and dlygate4sd3_1 is left out of the published libraries at 1.40 V and below (the CI sample's 0.90 V among them) because signoff compares its pin capacitance with the charge over the whole swing, which the design no longer uses (rows whose reason starts with 'tool:'). Each stands as a row there. Since the netlists count each element once, the default run's 1.80 V meets the kit median and is published again.

## Getting started

On a fresh machine of the `chip` kind, two commands do everything. Each creates its own virtual environment in `.venv` and installs what it needs from PyPI.

    make run     # the main job on runs/default.toml: tt, 25 C, 1.80 V down to 0.70 V
    make test    # everything CI runs

`make run` characterises every cell at every supply and writes an internal library per supply in `build/lib/internal/oglit_CORNER.lib`. It times every path case at every supply on those libraries (`oglit paths`, results in `build/report/paths.csv`), then runs signoff on the internal libraries (`signoff/library-internal.toml`) as a measurement and publishes, in `build/lib/oglit_CORNER.lib`, what passed. The report in `build/report/report.md` names the run file, the git commit and the ngspice version, and `build/report/unmet.csv` lists every miss with its measured figure. Another run file is chosen with `make run RUN=runs/ci.toml`. `make library` runs the main job, reads every library back with `oglit check` and judges the published ones with `signoff run signoff/library.toml`, and `make results` then writes `doc/results.md` from that run.

`make test` runs pytest, characterises the CI sample afresh (`runs/ci.toml`: clkinv_8, o311ai_2 and dfrtp_4 at `tt_025C_1v80`, `ss_n40C_1v28` and `tt_025C_0v90`, and dlygate4sd3_1 at the first and the last), times the CI path case (`tests/cases/paths/ci_path.path`) at `tt_025C_1v80` and `tt_025C_0v90`, failing on any arrival more than 10% from ngspice, any setup or hold slack (per edge, and the worst and least per corner) more than 10% of the SPICE path delay from ngspice's, any slack search that does not finish, or any case not timed, publishes the sample through `signoff/internal.toml`, runs `signoff run signoff/oglit.toml` on the published libraries, and checks that every unmet figure of the run stands in `signoff/pending`. Right after the CI sample, the `sweep` stage runs the tests marked `after_run` on what the sample wrote, while the `pytest` stage leaves those tests out. They check each flop constraint of dfrtp_4 in the sample's results against a direct time sweep of their own, the CI path case's arrivals at `tt_025C_0v90` against an independent path deck of their own, the setup and hold slack of each edge of that case at `tt_025C_0v90` against a direct time sweep of the capture flop's clock in a deck of their own, clkinv_8 A's written capacitance against the lumped load that a clkinv_8 driver sees in a deck of their own, the slew points added above the axis at `tt_025C_0v90`, and the step halving at the ranked worst table points of every CI corner, which takes its FO4, sizing and screening decks from the sample's cache. Mapping with Yosys refuses a design that infers a latch, which no OGLIT library holds, naming the latch, and `oglit check` maps `tests/designs/and_or.v` and the two-module `tests/designs/nested.v` with every written library.

## Tools

| tool | used for |
|---|---|
| Magic | extraction of the kit GDS with its resistor networks, which hold the contacts, while each device's model holds only the diffusion under it, and each coupling capacitance counted once (`make netlists`, `doc/extraction.md`) |
| ngspice | every simulation, one thread a run |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, timing the path cases and mapping a small design |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 with numpy, joblib, liberty-parser and matplotlib | the package itself and its error histograms |

`PDK_ROOT` must point at the folder that holds `sky130A`. The specification names liberty-parser for reading Liberty back; it is served on PyPI and is used as it is.

## Sign-off

`signoff run signoff/oglit.toml` judges the CI sample: OpenSTA and Yosys read each library, ngspice re-simulates each delay and slew table on and off the grid (5% or 2 ps), and at the corners the kit ships, the median error against the kit's tables must be at most 10%. `signoff/library.toml` judges the whole default run with `make library`, outside CI. Only a last line of `SIGNOFF PASS` is signed off. Each configuration that judges published libraries has an internal twin (`signoff/internal.toml`, `signoff/library-internal.toml`) whose verdict on the internal libraries decides what is published. A cell or corner that misses is left out of the published library and stands in `signoff/pending` by name with its measured error.

## Layout

| folder | holds |
|---|---|
| `oglit/` | the package; `decks/` SPICE deck templates, `tcl/` OpenSTA scripts |
| `extract/` | Makefile fragment and Magic Tcl for the netlists |
| `runs/` | run files |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `lib/` | committed Liberty samples of the CI sample (`make samples`) |
| `tests/` | pytest tests; `cases/` own inputs, `faults/` deliberate-bug patches, `designs/` Yosys inputs |
| `doc/` | user guide, extraction study and design review table (`design_review.rst`) |
