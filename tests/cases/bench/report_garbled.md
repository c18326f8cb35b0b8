# Bench of run ci

Run file `runs/ci.toml` (clkinv_8, o311ai_2, dfrtp_4, dlygate4sd3_1), ngspice-42, 2 workers.

## Fresh run of the CI sample

Core-seconds are the user and system CPU time of the ngspice children.

| corner | decks run | runs without a result | core-seconds | wall (s) | added slews (ns) | misses |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1200 | 3 | 950.2 | 260.1 | none | 0 |
| ss_n40C_1v28 | 1100 | 0 | 1020.x | 280.4 | 1.5 | 0 |
| tt_025C_0v90 | 1300 | 2 | 1400.0 | 390.0 | none | 1 |
| total | 3600 | 5 | 3370.7 | 930.5 |  |  |

## Cost of a table point

A table point is one deck of the middle slew and load.

| arc | point (s) | bare transient (s) | ratio |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 A->Y when always sides - at tt_025C_1v80 slew 0.32 ns load 12 fF | 0.410 | 0.350 | 1.171 |
| sky130_fd_sc_hd__dfrtp_4 clock-to-Q at tt_025C_1v80 load 10 fF | 0.900 | 0.800 | 1.125 |

## Path cases

| path deck | deck (s) | bare transient (s) | ratio |
|---|---|---|---|
| ci_path at tt_025C_0v90 clock slew 0.53 ns | 11.000 | 10.000 | 1.100 |
