<!-- Written by `oglit results runs/default.toml`; edit its generator, oglit/results.py, rather than this file. -->
# Results of the default run

These are the results of run file `runs/default.toml` at OGLIT commit 50919c13e2a3, simulated with ngspice-45. The file was written by `oglit results runs/default.toml` from the run's results, its publication and the signoff reports of the twin (oglit-library-internal) and the gate (oglit-library).

## Supplies

The worst arc error is the signed error, of largest magnitude, of a delay or slew figure of the twin's `arcs` check against the span that ngspice measured (user guide, section Error histograms).

| corner | supply (V) | FO4 (ps) | slew axis (ns) | added above (ns) | interior points | worst arc error | library |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.80 | 144.86 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 1.02 | none | 2 | -4.26% (fa_2, delay/CIN-SUM@A&B/fall/between) | left out |
| tt_025C_1v60 | 1.60 | 177.71 | 0.03435, 0.05398, 0.09323, 0.1693, 0.3239, 0.633, 1.251, 2.473 | 2.473 | 3 | -4.66% (fa_2, delay/CIN-SUM@A&B/fall) | published |
| tt_025C_1v40 | 1.40 | 241.00 | 0.04658, 0.0732, 0.1264, 0.2296, 0.4392, 0.8584, 1.697, 3.354 | 3.354 | 1 | +4.48% (o311ai_2, delay/C1-Y/fall/between) | published |
| tt_025C_1v20 | 1.20 | 398.77 | 0.07708, 0.1211, 0.2092, 0.3799, 0.7267, 1.42, 2.808, 5.55 | 5.55 | 1 | +3.18% (fa_2, delay/B-SUM@!A&CIN/rise/between) | published |
| tt_025C_1v10 | 1.10 | 595.75 | 0.1151, 0.1809, 0.3125, 0.5675, 1.086, 2.122, 4.195, 8.292 | 8.292 | 2 | -4.75% (fa_2, delay/CIN-SUM@A&B/fall/between) | published |
| tt_025C_1v00 | 1.00 | 1083.32 | 0.2094, 0.329, 0.5683, 1.032, 1.974, 3.859, 7.628, 15.08 | 15.08 | 3 | -3.66% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v90 | 0.90 | 2737.11 | 0.529, 0.8313, 1.436, 2.607, 4.988, 9.749, 19.27, 38.1 | 38.1 | 4 | +4.19% (o311ai_2, delay/C1-Y/fall) | published |
| tt_025C_0v80 | 0.80 | 10088.14 | 1.95, 3.064, 5.293, 9.61, 18.38, 35.93, 71.03, 140.4 | 140.4 | 8 | +4.19% (o311ai_2, delay/B1-Y/fall) | published |
| tt_025C_0v70 | 0.70 | 45874.27 | 8.867, 13.93, 24.07, 43.7, 83.6, 163.4, 323, 638.5 | 638.5 | 9 | +3.90% (o311ai_2, slew/C1-Y@A1&B1/rise/between) | published |

## Interior points

An interior point was added where the bilinear value between two points missed ngspice by more than half the arc bound. The error is that of the probe arc before the point was added.

| corner | cell | axis | point | between | probe arc | table | at slew (ns), load (fF) | table (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | mux4_1 | slew | 0.39 ns | 0.264 to 0.516 | X: S1->X when A1&!A3&S0 | fall_transition | 0.39, 2.895 | 0.09028 | 0.08793 | +2.67% |
| tt_025C_1v80 | fa_2 | slew | 0.768 ns | 0.516 to 1.02 | SUM: B->SUM when !A&!CIN | fall_transition | 0.768, 6.213 | 0.09909 | 0.09662 | +2.56% |
| tt_025C_1v60 | o311ai_2 | slew | 1.862 ns | 1.251 to 2.473 | Y: C1->Y when A3&B1 | cell_fall | 1.862, 1.856 | 0.2423 | 0.2492 | -2.76% |
| tt_025C_1v60 | fa_2 | slew | 0.9422 ns | 0.633 to 1.251 | COUT: CIN->COUT when A&!B | fall_transition | 0.9422, 6.291 | 0.1037 | 0.09995 | +3.75% |
| tt_025C_1v60 | clkinv_8 | load | 63.75 fF | 35.42 to 92.08 | Y: A->Y when always | cell_fall | 2.473, 63.75 | 0.4941 | 0.5071 | -2.55% |
| tt_025C_1v40 | mux4_1 | slew | 1.278 ns | 0.8584 to 1.697 | X: S1->X when !A0&A2&!S0 | fall_transition | 1.278, 2.895 | 0.1484 | 0.142 | +4.49% |
| tt_025C_1v20 | fa_2 | slew | 4.179 ns | 2.808 to 5.55 | COUT: A->COUT when !B&CIN | fall_transition | 4.179, 6.291 | 0.2341 | 0.2277 | +2.80% |
| tt_025C_1v10 | o311ai_2 | slew | 1.604 ns | 1.086 to 2.122 | Y: B1->Y when A2&C1 | rise_transition | 1.604, 1.856 | 0.3659 | 0.3559 | +2.81% |
| tt_025C_1v10 | clkinv_8 | slew | 1.604 ns | 1.086 to 2.122 | Y: A->Y when always | rise_transition | 1.604, 35.42 | 0.3625 | 0.3535 | +2.54% |
| tt_025C_1v00 | o311ai_2 | slew | 2.916 ns | 1.974 to 3.859 | Y: C1->Y when A3&B1 | rise_transition | 2.916, 1.856 | 0.6607 | 0.6422 | +2.89% |
| tt_025C_1v00 | clkinv_8 | load | 332.9 fF | 212.5 to 453.3 | Y: A->Y when always | rise_transition | 15.08, 332.9 | 4.204 | 4.101 | +2.52% |
| tt_025C_1v00 | clkinv_8 | slew | 2.916 ns | 1.974 to 3.859 | Y: A->Y when always | rise_transition | 2.916, 35.42 | 0.6472 | 0.6289 | +2.91% |
| tt_025C_0v90 | o311ai_2 | slew | 7.369 ns | 4.988 to 9.749 | Y: C1->Y when A3&B1 | rise_transition | 7.369, 1.856 | 1.768 | 1.718 | +2.90% |
| tt_025C_0v90 | o311ai_2 | slew | 14.51 ns | 9.749 to 19.27 | Y: C1->Y when A3&B1 | rise_transition | 14.51, 1.856 | 2.743 | 2.668 | +2.81% |
| tt_025C_0v90 | clkinv_8 | load | 152.3 fF | 92.08 to 212.5 | Y: A->Y when always | rise_transition | 38.1, 152.3 | 7.979 | 7.734 | +3.18% |
| tt_025C_0v90 | clkinv_8 | slew | 7.369 ns | 4.988 to 9.749 | Y: A->Y when always | rise_transition | 7.369, 35.42 | 1.715 | 1.666 | +2.93% |
| tt_025C_0v80 | o311ai_2 | slew | 27.16 ns | 18.38 to 35.93 | Y: C1->Y when A3&B1 | rise_transition | 27.16, 1.856 | 7.075 | 6.883 | +2.79% |
| tt_025C_0v80 | o311ai_2 | slew | 53.48 ns | 35.93 to 71.03 | Y: C1->Y when A3&B1 | rise_transition | 53.48, 1.856 | 10.8 | 10.48 | +3.09% |
| tt_025C_0v80 | dlygate4sd3_1 | slew | 2.507 ns | 1.95 to 3.064 | X: A->X when always | cell_rise | 2.507, 80.07 | 526.6 | 540.4 | -2.55% |
| tt_025C_0v80 | dlygate4sd3_1 | slew | 7.451 ns | 5.293 to 9.61 | X: A->X when always | cell_rise | 7.451, 80.07 | 530.4 | 511.1 | +3.78% |
| tt_025C_0v80 | dlygate4sd3_1 | slew | 27.16 ns | 18.38 to 35.93 | X: A->X when always | cell_fall | 27.16, 80.07 | 472.4 | 460.7 | +2.54% |
| tt_025C_0v80 | clkinv_8 | load | 152.3 fF | 92.08 to 212.5 | Y: A->Y when always | rise_transition | 140.4, 152.3 | 31.39 | 30.39 | +3.30% |
| tt_025C_0v80 | clkinv_8 | slew | 7.451 ns | 5.293 to 9.61 | Y: A->Y when always | fall_transition | 7.451, 35.42 | 1.393 | 1.359 | +2.51% |
| tt_025C_0v80 | clkinv_8 | slew | 27.16 ns | 18.38 to 35.93 | Y: A->Y when always | rise_transition | 27.16, 35.42 | 6.833 | 6.645 | +2.83% |
| tt_025C_0v70 | o311ai_2 | slew | 123.5 ns | 83.6 to 163.4 | Y: C1->Y when A3&B1 | rise_transition | 123.5, 1.856 | 32.93 | 32.09 | +2.61% |
| tt_025C_0v70 | dlygate4sd3_1 | load | 13.04 fF | 7.886 to 18.2 | X: A->X when always | cell_fall | 8.867, 13.04 | 2819 | 2906 | -2.99% |
| tt_025C_0v70 | dlygate4sd3_1 | load | 59.45 fF | 38.82 to 80.07 | X: A->X when always | cell_fall | 8.867, 59.45 | 3095 | 3185 | -2.82% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 33.88 ns | 24.07 to 43.7 | X: A->X when always | cell_rise | 33.88, 3.033 | 2992 | 3121 | -4.14% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 63.65 ns | 43.7 to 83.6 | X: A->X when always | cell_rise | 63.65, 80.07 | 3397 | 3302 | +2.90% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 123.5 ns | 83.6 to 163.4 | X: A->X when always | cell_fall | 123.5, 80.07 | 3200 | 3325 | -3.77% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 480.7 ns | 323 to 638.5 | X: A->X when always | cell_fall | 480.7, 80.07 | 3438 | 3560 | -3.42% |
| tt_025C_0v70 | clkinv_8 | load | 152.3 fF | 92.08 to 212.5 | Y: A->Y when always | rise_transition | 638.5, 152.3 | 145 | 141 | +2.81% |
| tt_025C_0v70 | clkinv_8 | slew | 123.5 ns | 83.6 to 163.4 | Y: A->Y when always | rise_transition | 123.5, 35.42 | 31.72 | 30.91 | +2.65% |

These cells have a slew axis of their own:

| corner | cell | slew axis (ns) |
|---|---|---|
| tt_025C_1v80 | fa_2 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 0.768, 1.02 |
| tt_025C_1v80 | mux4_1 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.39, 0.516, 1.02 |
| tt_025C_1v60 | fa_2 | 0.03435, 0.05398, 0.09323, 0.1693, 0.3239, 0.633, 0.9422, 1.251, 2.473 |
| tt_025C_1v60 | o311ai_2 | 0.03435, 0.05398, 0.09323, 0.1693, 0.3239, 0.633, 1.251, 1.862, 2.473 |
| tt_025C_1v40 | mux4_1 | 0.04658, 0.0732, 0.1264, 0.2296, 0.4392, 0.8584, 1.278, 1.697, 3.354 |
| tt_025C_1v20 | fa_2 | 0.07708, 0.1211, 0.2092, 0.3799, 0.7267, 1.42, 2.808, 4.179, 5.55 |
| tt_025C_1v10 | clkinv_8 | 0.1151, 0.1809, 0.3125, 0.5675, 1.086, 1.604, 2.122, 4.195, 8.292 |
| tt_025C_1v10 | o311ai_2 | 0.1151, 0.1809, 0.3125, 0.5675, 1.086, 1.604, 2.122, 4.195, 8.292 |
| tt_025C_1v00 | clkinv_8 | 0.2094, 0.329, 0.5683, 1.032, 1.974, 2.916, 3.859, 7.628, 15.08 |
| tt_025C_1v00 | o311ai_2 | 0.2094, 0.329, 0.5683, 1.032, 1.974, 2.916, 3.859, 7.628, 15.08 |
| tt_025C_0v90 | clkinv_8 | 0.529, 0.8313, 1.436, 2.607, 4.988, 7.369, 9.749, 19.27, 38.1 |
| tt_025C_0v90 | o311ai_2 | 0.529, 0.8313, 1.436, 2.607, 4.988, 7.369, 9.749, 14.51, 19.27, 38.1 |
| tt_025C_0v80 | clkinv_8 | 1.95, 3.064, 5.293, 7.451, 9.61, 18.38, 27.16, 35.93, 71.03, 140.4 |
| tt_025C_0v80 | dlygate4sd3_1 | 1.95, 2.507, 3.064, 5.293, 7.451, 9.61, 18.38, 27.16, 35.93, 71.03, 140.4 |
| tt_025C_0v80 | o311ai_2 | 1.95, 3.064, 5.293, 9.61, 18.38, 27.16, 35.93, 53.48, 71.03, 140.4 |
| tt_025C_0v70 | clkinv_8 | 8.867, 13.93, 24.07, 43.7, 83.6, 123.5, 163.4, 323, 638.5 |
| tt_025C_0v70 | dlygate4sd3_1 | 8.867, 13.93, 24.07, 33.88, 43.7, 63.65, 83.6, 123.5, 163.4, 323, 480.7, 638.5 |
| tt_025C_0v70 | o311ai_2 | 8.867, 13.93, 24.07, 43.7, 83.6, 123.5, 163.4, 323, 638.5 |

## Arc error by cell

| corner | cell | figures | worst arc error | item |
|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | 8 | +1.97% | slew/A-Y/rise/between |
| tt_025C_1v80 | dfrtp_4 | 12 | -0.83% | delay/CLK-Q/rise/between |
| tt_025C_1v80 | dlygate4sd3_1 | 8 | -0.52% | slew/A-X/fall/between |
| tt_025C_1v80 | fa_2 | 204 | -4.26% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v80 | mux4_1 | 144 | +2.05% | delay/S0-X/rise/between |
| tt_025C_1v80 | o311ai_2 | 112 | -2.46% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v60 | clkinv_8 | 8 | +1.48% | slew/A-Y/fall/between |
| tt_025C_1v60 | dfrtp_4 | 12 | -1.84% | delay/RESET_B-Q/fall/between |
| tt_025C_1v60 | dlygate4sd3_1 | 8 | -0.58% | slew/A-X/fall/between |
| tt_025C_1v60 | fa_2 | 192 | -4.66% | delay/CIN-SUM@A&B/fall |
| tt_025C_1v60 | mux4_1 | 144 | -1.69% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v60 | o311ai_2 | 112 | -3.86% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v40 | clkinv_8 | 8 | +1.76% | slew/A-Y/fall/between |
| tt_025C_1v40 | dfrtp_4 | 12 | -1.06% | slew/RESET_B-Q/fall/between |
| tt_025C_1v40 | dlygate4sd3_1 | 8 | -0.87% | slew/A-X/fall/between |
| tt_025C_1v40 | fa_2 | 192 | +3.55% | delay/B-SUM@!A&CIN/rise |
| tt_025C_1v40 | mux4_1 | 144 | +1.96% | delay/S0-X/fall |
| tt_025C_1v40 | o311ai_2 | 112 | +4.48% | delay/C1-Y/fall/between |
| tt_025C_1v20 | clkinv_8 | 8 | -0.55% | slew/A-Y/fall |
| tt_025C_1v20 | dfrtp_4 | 12 | -0.55% | delay/CLK-Q/fall/between |
| tt_025C_1v20 | dlygate4sd3_1 | 8 | -0.73% | slew/A-X/fall/between |
| tt_025C_1v20 | fa_2 | 192 | +3.18% | delay/B-SUM@!A&CIN/rise/between |
| tt_025C_1v20 | mux4_1 | 144 | +2.99% | slew/S1-X@!A1&A3&S0/fall/between |
| tt_025C_1v20 | o311ai_2 | 112 | -2.43% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v10 | clkinv_8 | 8 | +1.92% | slew/A-Y/rise/between |
| tt_025C_1v10 | dfrtp_4 | 12 | -2.24% | slew/RESET_B-Q/fall/between |
| tt_025C_1v10 | dlygate4sd3_1 | 8 | -0.60% | slew/A-X/fall |
| tt_025C_1v10 | fa_2 | 192 | -4.75% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v10 | mux4_1 | 144 | -1.31% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v10 | o311ai_2 | 112 | -3.73% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v00 | clkinv_8 | 8 | +2.08% | slew/A-Y/fall/between |
| tt_025C_1v00 | dfrtp_4 | 12 | +0.97% | delay/CLK-Q/rise |
| tt_025C_1v00 | dlygate4sd3_1 | 8 | -0.97% | slew/A-X/fall/between |
| tt_025C_1v00 | fa_2 | 192 | -3.66% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_1v00 | mux4_1 | 144 | -1.41% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v00 | o311ai_2 | 112 | +2.17% | slew/A3-Y@!A1&!A2&B1&C1/rise/between |
| tt_025C_0v90 | clkinv_8 | 8 | +0.88% | slew/A-Y/fall/between |
| tt_025C_0v90 | dfrtp_4 | 12 | +1.22% | delay/CLK-Q/rise |
| tt_025C_0v90 | dlygate4sd3_1 | 8 | -1.32% | slew/A-X/fall/between |
| tt_025C_0v90 | fa_2 | 192 | -3.94% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v90 | mux4_1 | 144 | +2.31% | delay/S0-X/fall |
| tt_025C_0v90 | o311ai_2 | 112 | +4.19% | delay/C1-Y/fall |
| tt_025C_0v80 | clkinv_8 | 8 | -0.79% | slew/A-Y/fall |
| tt_025C_0v80 | dfrtp_4 | 12 | +2.13% | delay/CLK-Q/rise |
| tt_025C_0v80 | dlygate4sd3_1 | 8 | -1.18% | slew/A-X/fall/between |
| tt_025C_0v80 | fa_2 | 192 | +3.67% | delay/CIN-SUM/rise/between |
| tt_025C_0v80 | mux4_1 | 144 | -1.90% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_0v80 | o311ai_2 | 112 | +4.19% | delay/B1-Y/fall |
| tt_025C_0v70 | clkinv_8 | 8 | +2.66% | slew/A-Y/rise/between |
| tt_025C_0v70 | dfrtp_4 | 12 | +1.16% | delay/CLK-Q/rise |
| tt_025C_0v70 | dlygate4sd3_1 | 8 | +2.53% | delay/A-X/rise/between |
| tt_025C_0v70 | fa_2 | 192 | -3.52% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v70 | mux4_1 | 144 | +3.47% | delay/S0-X/rise |
| tt_025C_0v70 | o311ai_2 | 112 | +3.90% | slew/C1-Y@A1&B1/rise/between |

Capacitance and constraint items, and items without an ngspice value, were set aside: tt_025C_1v80 (28), tt_025C_1v60 (28), tt_025C_1v40 (28), tt_025C_1v20 (28), tt_025C_1v10 (28), tt_025C_1v00 (28), tt_025C_0v90 (28), tt_025C_0v80 (28), tt_025C_0v70 (28).

## Left out

These corners were left out of the published library:

| corner | figure | measured | bound | reason |
|---|---|---|---|---|
| tt_025C_1v80 | kit_median_error_tt_025C_1v80_extracted_pct | 11.61 | 10% | 11.614 % (at most 10), the median of 9170 entries; sky130_fd_sc_hd__mux4_1 is furthest, at 17.8%; signed median against the kit by table: clkinv_8 cell_fall -0.8%, cell_rise -0.5%, fall_transition +0.2%, rise_transition +0.8%; dfrtp_4 cell_fall +9.0%, cell_rise +8.3%, fall_transition +10.1%, rise_transition +12.8%; dlygate4sd3_1 cell_fall +12.7%, cell_rise +15.8%, fall_transition +11.7%, rise_transition +30.8%; fa_2 cell_fall +4.4%, cell_rise +10.1%, fall_transition +10.5%, rise_transition +18.1%; mux4_1 cell_fall +11.7%, cell_rise +19.8%, fall_transition +14.5%, rise_transition +39.7%; o311ai_2 cell_fall +0.3%, cell_rise +7.9%, fall_transition +0.9%, rise_transition +9.3% |

No cell was left out of a published corner.

Every cell and arc of the run was characterised.

## Kit comparison

The kit median is the median signed error of the tables against the kit's own, where the kit ships the corner.

| corner | kit median, signoff (extracted) | kit median, histograms |
|---|---|---|
| tt_025C_1v80 | 11.61% | +10.98% |

These corners were not compared with the kit:

- tt_025C_1v60: the kit ships none of its cells at tt, 1.6 V, 25 C
- tt_025C_1v40: the kit ships none of its cells at tt, 1.4 V, 25 C
- tt_025C_1v20: the kit ships none of its cells at tt, 1.2 V, 25 C
- tt_025C_1v10: the kit ships none of its cells at tt, 1.1 V, 25 C
- tt_025C_1v00: the kit ships none of its cells at tt, 1 V, 25 C
- tt_025C_0v90: the kit ships none of its cells at tt, 0.9 V, 25 C
- tt_025C_0v80: the kit ships none of its cells at tt, 0.8 V, 25 C
- tt_025C_0v70: the kit ships none of its cells at tt, 0.7 V, 25 C

![tt_025C_0v70: table against ngspice](arc_error.png)

Signed error at tt_025C_0v70, table against ngspice, from run file `runs/default.toml` at commit 50919c13e2a3.

![tt_025C_1v80: tables against the kit](kit_error.png)

Signed error at tt_025C_1v80, tables against the kit, from run file `runs/default.toml` at commit 50919c13e2a3.

## Signoff gate

The gate `signoff run signoff/library.toml` judged the published libraries, and the verdict field of its report is OPEN. Its last printed line is not stored.

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | open |
| arcs | pass |
| reference | n/a |
| spec | n/a |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

Corners published: tt_025C_1v60, tt_025C_1v40, tt_025C_1v20, tt_025C_1v10, tt_025C_1v00, tt_025C_0v90, tt_025C_0v80, tt_025C_0v70.

Corners left out: tt_025C_1v80.

Corners failed: none.
