# Bench of run ci

## Fresh run of the CI sample

| corner | decks run | runs without a result | core-seconds | wall (s) | added slews (ns) | misses |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 400 | 1 | 700.0 | 200.0 | none | 0 |
| tt_025C_0v90 | 450 | 0 | 1000.5 | 290.0 | none | 0 |
| total | 850 | 1 | 1700.5 | 490.0 |  |  |

## Cost of a table point

| deck | points | deck (s) | bare transient (s) | ratio | per point (s) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 A->Y when always sides - at tt_025C_1v80 slew 0.32 ns loads 5 | 5 | 1.250 | 1.000 | 1.250 | 0.250 |

## Path cases

| path deck | deck (s) | bare transient (s) | ratio |
|---|---|---|---|
| ci_path at tt_025C_0v90 clock slew 0.53 ns | 11.000 | 10.000 | 1.100 |
