<!-- Written by `oglit results runs/default.toml`; edit its generator, oglit/results.py, rather than this file. -->
# Results of the default run

These are the results of run file `runs/default.toml` at OGLIT commit 18bc7efd2182, simulated with ngspice-45. The file was written by `oglit results runs/default.toml` from the run's results, its publication and the signoff reports of the twin (oglit-library-internal) and the gate (oglit-library).

## Supplies

The worst arc error is the signed error, of largest magnitude, of a delay or slew figure of the twin's `arcs` check against the span that ngspice measured (user guide, section Error histograms).

| corner | supply (V) | FO4 (ps) | slew axis (ns) | added above (ns) | interior points | worst arc error | library |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.80 | 143.61 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 1.02 | none | 2 | -4.26% (fa_2, delay/CIN-SUM@A&B/fall/between) | left out |
| tt_025C_1v60 | 1.60 | 176.27 | 0.03437, 0.05401, 0.09328, 0.1694, 0.324, 0.6334, 1.252, 2.475 | 2.475 | 3 | -4.67% (fa_2, delay/CIN-SUM@A&B/fall) | published |
| tt_025C_1v40 | 1.40 | 239.26 | 0.04665, 0.07331, 0.1266, 0.2299, 0.4398, 0.8597, 1.699, 3.359 | 3.359 | 1 | +4.47% (o311ai_2, delay/C1-Y/fall/between) | published |
| tt_025C_1v20 | 1.20 | 396.52 | 0.07731, 0.1215, 0.2098, 0.381, 0.7289, 1.425, 2.816, 5.567 | 5.567 | 1 | +3.16% (fa_2, delay/B-SUM@!A&CIN/rise/between) | published |
| tt_025C_1v10 | 1.10 | 593.07 | 0.1156, 0.1817, 0.3139, 0.5699, 1.09, 2.131, 4.212, 8.327 | 8.327 | 2 | -4.75% (fa_2, delay/CIN-SUM@A&B/fall/between) | published |
| tt_025C_1v00 | 1.00 | 1080.04 | 0.2106, 0.3309, 0.5716, 1.038, 1.986, 3.881, 7.671, 15.16 | 15.16 | 3 | -3.66% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v90 | 0.90 | 2733.12 | 0.5329, 0.8374, 1.446, 2.626, 5.024, 9.821, 19.41, 38.37 | 38.37 | 4 | +4.14% (o311ai_2, delay/C1-Y/fall) | published |
| tt_025C_0v80 | 0.80 | 10083.71 | 1.966, 3.09, 5.337, 9.69, 18.54, 36.23, 71.62, 141.6 | 141.6 | 8 | +4.20% (o311ai_2, delay/B1-Y/fall) | published |
| tt_025C_0v70 | 0.70 | 45869.79 | 8.944, 14.05, 24.28, 44.08, 84.33, 164.8, 325.8, 644 | 644 | 8 | +3.99% (o311ai_2, slew/C1-Y@A1&B1/rise/between) | published |

## Interior points

An interior point was added where the bilinear value between two points missed ngspice by more than half the arc bound. The error is that of the probe arc before the point was added.

| corner | cell | axis | point | between | probe arc | table | at slew (ns), load (fF) | table (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | mux4_1 | slew | 0.39 ns | 0.264 to 0.516 | X: S1->X when A1&!A3&S0 | fall_transition | 0.39, 3.076 | 0.09062 | 0.08829 | +2.65% |
| tt_025C_1v80 | fa_2 | slew | 0.768 ns | 0.516 to 1.02 | SUM: B->SUM when !A&!CIN | fall_transition | 0.768, 6.257 | 0.09859 | 0.09616 | +2.52% |
| tt_025C_1v60 | o311ai_2 | slew | 1.863 ns | 1.252 to 2.475 | Y: C1->Y when A3&B1 | cell_fall | 1.863, 1.863 | 0.242 | 0.2489 | -2.76% |
| tt_025C_1v60 | fa_2 | slew | 0.9427 ns | 0.6334 to 1.252 | COUT: CIN->COUT when A&!B | fall_transition | 0.9427, 6.342 | 0.1032 | 0.09943 | +3.75% |
| tt_025C_1v60 | clkinv_8 | load | 64.15 fF | 35.64 to 92.66 | Y: A->Y when always | cell_fall | 2.475, 64.15 | 0.494 | 0.507 | -2.56% |
| tt_025C_1v40 | mux4_1 | slew | 1.28 ns | 0.8597 to 1.699 | X: S1->X when !A1&A3&S0 | fall_transition | 1.28, 3.076 | 0.1492 | 0.1428 | +4.43% |
| tt_025C_1v20 | fa_2 | slew | 4.192 ns | 2.816 to 5.567 | COUT: A->COUT when !B&CIN | fall_transition | 4.192, 6.342 | 0.2334 | 0.2271 | +2.78% |
| tt_025C_1v10 | o311ai_2 | slew | 1.611 ns | 1.09 to 2.131 | Y: B1->Y when A2&C1 | rise_transition | 1.611, 1.863 | 0.3657 | 0.3557 | +2.81% |
| tt_025C_1v10 | clkinv_8 | slew | 1.611 ns | 1.09 to 2.131 | Y: A->Y when always | rise_transition | 1.611, 35.64 | 0.3638 | 0.3548 | +2.54% |
| tt_025C_1v00 | o311ai_2 | slew | 2.933 ns | 1.986 to 3.881 | Y: C1->Y when A3&B1 | rise_transition | 2.933, 1.863 | 0.6622 | 0.6435 | +2.90% |
| tt_025C_1v00 | clkinv_8 | load | 335 fF | 213.8 to 456.2 | Y: A->Y when always | rise_transition | 15.16, 335 | 4.225 | 4.121 | +2.52% |
| tt_025C_1v00 | clkinv_8 | slew | 2.933 ns | 1.986 to 3.881 | Y: A->Y when always | rise_transition | 2.933, 35.64 | 0.6501 | 0.6317 | +2.91% |
| tt_025C_0v90 | o311ai_2 | slew | 7.423 ns | 5.024 to 9.821 | Y: C1->Y when A3&B1 | rise_transition | 7.423, 1.863 | 1.773 | 1.723 | +2.90% |
| tt_025C_0v90 | o311ai_2 | slew | 14.62 ns | 9.821 to 19.41 | Y: C1->Y when A3&B1 | rise_transition | 14.62, 1.863 | 2.76 | 2.686 | +2.75% |
| tt_025C_0v90 | clkinv_8 | load | 153.2 fF | 92.66 to 213.8 | Y: A->Y when always | rise_transition | 38.37, 153.2 | 8.034 | 7.787 | +3.17% |
| tt_025C_0v90 | clkinv_8 | slew | 7.423 ns | 5.024 to 9.821 | Y: A->Y when always | rise_transition | 7.423, 35.64 | 1.724 | 1.675 | +2.93% |
| tt_025C_0v80 | o311ai_2 | slew | 27.39 ns | 18.54 to 36.23 | Y: C1->Y when A3&B1 | rise_transition | 27.39, 1.863 | 7.099 | 6.906 | +2.80% |
| tt_025C_0v80 | o311ai_2 | slew | 53.93 ns | 36.23 to 71.62 | Y: C1->Y when A3&B1 | rise_transition | 53.93, 1.863 | 10.88 | 10.56 | +3.04% |
| tt_025C_0v80 | dlygate4sd3_1 | slew | 2.528 ns | 1.966 to 3.09 | X: A->X when always | cell_rise | 2.528, 81.48 | 527.7 | 541.8 | -2.60% |
| tt_025C_0v80 | dlygate4sd3_1 | slew | 7.513 ns | 5.337 to 9.69 | X: A->X when always | cell_rise | 7.513, 81.48 | 531.7 | 512.7 | +3.72% |
| tt_025C_0v80 | dlygate4sd3_1 | slew | 27.39 ns | 18.54 to 36.23 | X: A->X when always | cell_fall | 27.39, 81.48 | 473.1 | 460.9 | +2.63% |
| tt_025C_0v80 | clkinv_8 | load | 153.2 fF | 92.66 to 213.8 | Y: A->Y when always | rise_transition | 141.6, 153.2 | 31.63 | 30.62 | +3.30% |
| tt_025C_0v80 | clkinv_8 | slew | 7.513 ns | 5.337 to 9.69 | Y: A->Y when always | fall_transition | 7.513, 35.64 | 1.402 | 1.368 | +2.54% |
| tt_025C_0v80 | clkinv_8 | slew | 27.39 ns | 18.54 to 36.23 | Y: A->Y when always | rise_transition | 27.39, 35.64 | 6.876 | 6.686 | +2.83% |
| tt_025C_0v70 | o311ai_2 | slew | 124.6 ns | 84.33 to 164.8 | Y: C1->Y when A3&B1 | rise_transition | 124.6, 1.863 | 33.06 | 32.21 | +2.62% |
| tt_025C_0v70 | dlygate4sd3_1 | load | 60.49 fF | 39.5 to 81.48 | X: A->X when always | cell_fall | 8.944, 60.49 | 3098 | 3188 | -2.83% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 34.18 ns | 24.28 to 44.08 | X: A->X when always | cell_rise | 34.18, 3.086 | 3003 | 3116 | -3.60% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 64.2 ns | 44.08 to 84.33 | X: A->X when always | cell_rise | 64.2, 81.48 | 3402 | 3308 | +2.84% |
| tt_025C_0v70 | dlygate4sd3_1 | slew | 124.6 ns | 84.33 to 164.8 | X: A->X when always | cell_fall | 124.6, 3.086 | 2736 | 2827 | -3.21% |
| tt_025C_0v70 | clkinv_8 | load | 153.2 fF | 92.66 to 213.8 | Y: A->Y when always | rise_transition | 644, 153.2 | 146.1 | 142.1 | +2.81% |
| tt_025C_0v70 | clkinv_8 | slew | 34.18 ns | 24.28 to 44.08 | Y: A->Y when always | fall_transition | 34.18, 35.64 | 6.229 | 6.077 | +2.51% |
| tt_025C_0v70 | clkinv_8 | slew | 124.6 ns | 84.33 to 164.8 | Y: A->Y when always | rise_transition | 124.6, 35.64 | 31.93 | 31.11 | +2.65% |

These cells have a slew axis of their own:

| corner | cell | slew axis (ns) |
|---|---|---|
| tt_025C_1v80 | fa_2 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 0.768, 1.02 |
| tt_025C_1v80 | mux4_1 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.39, 0.516, 1.02 |
| tt_025C_1v60 | fa_2 | 0.03437, 0.05401, 0.09328, 0.1694, 0.324, 0.6334, 0.9427, 1.252, 2.475 |
| tt_025C_1v60 | o311ai_2 | 0.03437, 0.05401, 0.09328, 0.1694, 0.324, 0.6334, 1.252, 1.863, 2.475 |
| tt_025C_1v40 | mux4_1 | 0.04665, 0.07331, 0.1266, 0.2299, 0.4398, 0.8597, 1.28, 1.699, 3.359 |
| tt_025C_1v20 | fa_2 | 0.07731, 0.1215, 0.2098, 0.381, 0.7289, 1.425, 2.816, 4.192, 5.567 |
| tt_025C_1v10 | clkinv_8 | 0.1156, 0.1817, 0.3139, 0.5699, 1.09, 1.611, 2.131, 4.212, 8.327 |
| tt_025C_1v10 | o311ai_2 | 0.1156, 0.1817, 0.3139, 0.5699, 1.09, 1.611, 2.131, 4.212, 8.327 |
| tt_025C_1v00 | clkinv_8 | 0.2106, 0.3309, 0.5716, 1.038, 1.986, 2.933, 3.881, 7.671, 15.16 |
| tt_025C_1v00 | o311ai_2 | 0.2106, 0.3309, 0.5716, 1.038, 1.986, 2.933, 3.881, 7.671, 15.16 |
| tt_025C_0v90 | clkinv_8 | 0.5329, 0.8374, 1.446, 2.626, 5.024, 7.423, 9.821, 19.41, 38.37 |
| tt_025C_0v90 | o311ai_2 | 0.5329, 0.8374, 1.446, 2.626, 5.024, 7.423, 9.821, 14.62, 19.41, 38.37 |
| tt_025C_0v80 | clkinv_8 | 1.966, 3.09, 5.337, 7.513, 9.69, 18.54, 27.39, 36.23, 71.62, 141.6 |
| tt_025C_0v80 | dlygate4sd3_1 | 1.966, 2.528, 3.09, 5.337, 7.513, 9.69, 18.54, 27.39, 36.23, 71.62, 141.6 |
| tt_025C_0v80 | o311ai_2 | 1.966, 3.09, 5.337, 9.69, 18.54, 27.39, 36.23, 53.93, 71.62, 141.6 |
| tt_025C_0v70 | clkinv_8 | 8.944, 14.05, 24.28, 34.18, 44.08, 84.33, 124.6, 164.8, 325.8, 644 |
| tt_025C_0v70 | dlygate4sd3_1 | 8.944, 14.05, 24.28, 34.18, 44.08, 64.2, 84.33, 124.6, 164.8, 325.8, 644 |
| tt_025C_0v70 | o311ai_2 | 8.944, 14.05, 24.28, 44.08, 84.33, 124.6, 164.8, 325.8, 644 |

## Arc error by cell

| corner | cell | figures | worst arc error | item |
|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | 8 | +1.97% | slew/A-Y/rise/between |
| tt_025C_1v80 | dfrtp_4 | 12 | -0.83% | delay/CLK-Q/rise/between |
| tt_025C_1v80 | dlygate4sd3_1 | 8 | -0.52% | slew/A-X/fall/between |
| tt_025C_1v80 | fa_2 | 204 | -4.26% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v80 | mux4_1 | 144 | +2.04% | delay/S0-X/rise/between |
| tt_025C_1v80 | o311ai_2 | 112 | -2.46% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v60 | clkinv_8 | 8 | +1.40% | slew/A-Y/fall/between |
| tt_025C_1v60 | dfrtp_4 | 12 | -1.79% | delay/RESET_B-Q/fall/between |
| tt_025C_1v60 | dlygate4sd3_1 | 8 | -0.58% | slew/A-X/fall/between |
| tt_025C_1v60 | fa_2 | 192 | -4.67% | delay/CIN-SUM@A&B/fall |
| tt_025C_1v60 | mux4_1 | 144 | -1.63% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v60 | o311ai_2 | 112 | -3.86% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v40 | clkinv_8 | 8 | +1.78% | slew/A-Y/fall/between |
| tt_025C_1v40 | dfrtp_4 | 12 | -1.00% | slew/RESET_B-Q/fall/between |
| tt_025C_1v40 | dlygate4sd3_1 | 8 | -0.95% | slew/A-X/fall/between |
| tt_025C_1v40 | fa_2 | 192 | +3.52% | delay/B-SUM@!A&CIN/rise |
| tt_025C_1v40 | mux4_1 | 144 | +1.95% | delay/S0-X/fall |
| tt_025C_1v40 | o311ai_2 | 112 | +4.47% | delay/C1-Y/fall/between |
| tt_025C_1v20 | clkinv_8 | 8 | -0.82% | delay/A-Y/rise |
| tt_025C_1v20 | dfrtp_4 | 12 | -0.56% | delay/CLK-Q/fall/between |
| tt_025C_1v20 | dlygate4sd3_1 | 8 | -0.91% | slew/A-X/fall/between |
| tt_025C_1v20 | fa_2 | 192 | +3.16% | delay/B-SUM@!A&CIN/rise/between |
| tt_025C_1v20 | mux4_1 | 144 | +2.82% | slew/S1-X@!A1&A3&S0/fall/between |
| tt_025C_1v20 | o311ai_2 | 112 | -2.41% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v10 | clkinv_8 | 8 | +1.91% | slew/A-Y/rise/between |
| tt_025C_1v10 | dfrtp_4 | 12 | -2.25% | slew/RESET_B-Q/fall/between |
| tt_025C_1v10 | dlygate4sd3_1 | 8 | -0.63% | slew/A-X/fall/between |
| tt_025C_1v10 | fa_2 | 192 | -4.75% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v10 | mux4_1 | 144 | -1.29% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v10 | o311ai_2 | 112 | -3.72% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v00 | clkinv_8 | 8 | +1.97% | slew/A-Y/fall/between |
| tt_025C_1v00 | dfrtp_4 | 12 | +0.97% | delay/CLK-Q/rise |
| tt_025C_1v00 | dlygate4sd3_1 | 8 | -0.99% | slew/A-X/fall/between |
| tt_025C_1v00 | fa_2 | 192 | -3.66% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_1v00 | mux4_1 | 144 | -1.37% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v00 | o311ai_2 | 112 | +2.18% | slew/A3-Y@!A1&!A2&B1&C1/rise/between |
| tt_025C_0v90 | clkinv_8 | 8 | +0.90% | slew/A-Y/fall/between |
| tt_025C_0v90 | dfrtp_4 | 12 | +1.21% | delay/CLK-Q/rise |
| tt_025C_0v90 | dlygate4sd3_1 | 8 | -1.31% | slew/A-X/fall/between |
| tt_025C_0v90 | fa_2 | 192 | -3.97% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v90 | mux4_1 | 144 | +2.30% | delay/S0-X/fall |
| tt_025C_0v90 | o311ai_2 | 112 | +4.14% | delay/C1-Y/fall |
| tt_025C_0v80 | clkinv_8 | 8 | -0.80% | slew/A-Y/fall |
| tt_025C_0v80 | dfrtp_4 | 12 | +2.12% | delay/CLK-Q/rise |
| tt_025C_0v80 | dlygate4sd3_1 | 8 | +1.41% | delay/A-X/rise/between |
| tt_025C_0v80 | fa_2 | 192 | +3.68% | delay/CIN-SUM/rise/between |
| tt_025C_0v80 | mux4_1 | 144 | -1.73% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_0v80 | o311ai_2 | 112 | +4.20% | delay/B1-Y/fall |
| tt_025C_0v70 | clkinv_8 | 8 | +1.58% | slew/A-Y/rise/between |
| tt_025C_0v70 | dfrtp_4 | 12 | +1.10% | delay/CLK-Q/rise |
| tt_025C_0v70 | dlygate4sd3_1 | 8 | +2.67% | delay/A-X/rise/between |
| tt_025C_0v70 | fa_2 | 192 | -3.49% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v70 | mux4_1 | 144 | +3.36% | delay/S0-X/rise |
| tt_025C_0v70 | o311ai_2 | 112 | +3.99% | slew/C1-Y@A1&B1/rise/between |

Capacitance and constraint items, and items without an ngspice value, were set aside: tt_025C_1v80 (28), tt_025C_1v60 (28), tt_025C_1v40 (28), tt_025C_1v20 (28), tt_025C_1v10 (28), tt_025C_1v00 (28), tt_025C_0v90 (28), tt_025C_0v80 (28), tt_025C_0v70 (28).

## Left out

These corners were left out of the published library:

| corner | figure | measured | bound | reason |
|---|---|---|---|---|
| tt_025C_1v80 | kit_median_error_tt_025C_1v80_extracted_pct | 10.54 | 10% | 10.544 % (at most 10), the median of 9170 entries; sky130_fd_sc_hd__mux4_1 is furthest, at 15.6%; signed median against the kit by table: clkinv_8 cell_fall -1.6%, cell_rise -0.8%, fall_transition -1.0%, rise_transition +0.3%; dfrtp_4 cell_fall +8.2%, cell_rise +7.2%, fall_transition +8.8%, rise_transition +12.0%; dlygate4sd3_1 cell_fall +12.2%, cell_rise +15.2%, fall_transition +10.5%, rise_transition +28.7%; fa_2 cell_fall +3.9%, cell_rise +9.6%, fall_transition +8.7%, rise_transition +17.2%; mux4_1 cell_fall +10.8%, cell_rise +17.5%, fall_transition +12.2%, rise_transition +32.5%; o311ai_2 cell_fall -0.1%, cell_rise +7.4%, fall_transition +0.3%, rise_transition +8.6% |

No cell was left out of a published corner.

Every cell and arc of the run was characterised.

## Kit comparison

The kit median is the median signed error of the tables against the kit's own, where the kit ships the corner.

| corner | kit median, signoff (extracted) | kit median, histograms |
|---|---|---|
| tt_025C_1v80 | 10.54% | +9.73% |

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

Signed error at tt_025C_0v70, table against ngspice, from run file `runs/default.toml` at commit 18bc7efd2182.

![tt_025C_1v80: tables against the kit](kit_error.png)

Signed error at tt_025C_1v80, tables against the kit, from run file `runs/default.toml` at commit 18bc7efd2182.

## Path timing

Each path case is timed by OpenSTA on the corner's internal library and simulated as a whole in one ngspice deck. The error is the STA arrival at the capture flop's D against the SPICE arrival, relative to the SPICE arrival, and the bound is 10%. `build/report/paths.csv` holds every stage's delay and slew beside the arrivals.

### tt_025C_1v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 1.263 | 1.253 | +0.81% | yes | 1.255 |
| adder_carry | fall | 1.577 | 1.556 | +1.37% | yes | 1.562 |
| adder_sum | rise | 1.219 | 1.183 | +3.06% | yes | 1.204 |
| adder_sum | fall | 0.8395 | 0.8176 | +2.67% | yes | 0.817 |
| ci_path | rise | 1.531 | 1.524 | +0.46% | yes | 1.526 |
| ci_path | fall | 1.407 | 1.399 | +0.58% | yes | 1.394 |
| example | rise | 1.166 | 1.151 | +1.30% | yes | 1.16 |
| example | fall | 1.327 | 1.312 | +1.15% | yes | 1.314 |
| hold_short | rise | 0.6347 | 0.6159 | +3.06% | yes | 0.6175 |
| hold_short | fall | 0.5281 | 0.5156 | +2.42% | yes | 0.5168 |
| inverter_chain | rise | 0.7606 | 0.7492 | +1.52% | yes | 0.7499 |
| inverter_chain | fall | 0.6563 | 0.6505 | +0.89% | yes | 0.6521 |
| mux_select | rise | 1.158 | 1.105 | +4.75% | yes | 1.118 |
| mux_select | fall | 0.7782 | 0.7626 | +2.04% | yes | 0.767 |

### tt_025C_1v60

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 1.675 | 1.663 | +0.72% | yes | 1.664 |
| adder_carry | fall | 2.109 | 2.084 | +1.22% | yes | 2.091 |
| adder_sum | rise | 1.594 | 1.553 | +2.61% | yes | 1.578 |
| adder_sum | fall | 1.07 | 1.05 | +1.98% | yes | 1.048 |
| ci_path | rise | 2.049 | 2.041 | +0.40% | yes | 2.046 |
| ci_path | fall | 1.853 | 1.85 | +0.17% | yes | 1.84 |
| example | rise | 1.518 | 1.515 | +0.17% | yes | 1.514 |
| example | fall | 1.773 | 1.762 | +0.61% | yes | 1.761 |
| hold_short | rise | 0.8176 | 0.7978 | +2.49% | yes | 0.7995 |
| hold_short | fall | 0.6732 | 0.6595 | +2.07% | yes | 0.6612 |
| inverter_chain | rise | 0.9691 | 0.9631 | +0.63% | yes | 0.9591 |
| inverter_chain | fall | 0.8311 | 0.8286 | +0.30% | yes | 0.8278 |
| mux_select | rise | 1.552 | 1.488 | +4.27% | yes | 1.501 |
| mux_select | fall | 0.9913 | 0.9817 | +0.97% | yes | 0.9782 |

### tt_025C_1v40

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 2.549 | 2.535 | +0.56% | yes | 2.536 |
| adder_carry | fall | 3.234 | 3.201 | +1.03% | yes | 3.208 |
| adder_sum | rise | 2.346 | 2.301 | +1.97% | yes | 2.33 |
| adder_sum | fall | 1.537 | 1.495 | +2.85% | yes | 1.505 |
| ci_path | rise | 3.155 | 3.148 | +0.25% | yes | 3.154 |
| ci_path | fall | 2.788 | 2.797 | -0.30% | yes | 2.776 |
| example | rise | 2.229 | 2.209 | +0.91% | yes | 2.223 |
| example | fall | 2.649 | 2.649 | +0.01% | yes | 2.64 |
| hold_short | rise | 1.182 | 1.162 | +1.76% | yes | 1.162 |
| hold_short | fall | 0.9625 | 0.9408 | +2.31% | yes | 0.9421 |
| inverter_chain | rise | 1.383 | 1.388 | -0.36% | yes | 1.371 |
| inverter_chain | fall | 1.177 | 1.178 | -0.07% | yes | 1.171 |
| mux_select | rise | 2.351 | 2.276 | +3.31% | yes | 2.281 |
| mux_select | fall | 1.405 | 1.383 | +1.55% | yes | 1.384 |

### tt_025C_1v20

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 5.245 | 5.228 | +0.32% | yes | 5.223 |
| adder_carry | fall | 6.544 | 6.49 | +0.84% | yes | 6.499 |
| adder_sum | rise | 4.282 | 4.235 | +1.11% | yes | 4.267 |
| adder_sum | fall | 2.717 | 2.646 | +2.69% | yes | 2.671 |
| ci_path | rise | 6.525 | 6.52 | +0.07% | yes | 6.513 |
| ci_path | fall | 5.569 | 5.603 | -0.60% | yes | 5.556 |
| example | rise | 4.11 | 4.085 | +0.61% | yes | 4.09 |
| example | fall | 4.915 | 4.942 | -0.54% | yes | 4.906 |
| hold_short | rise | 2.115 | 2.095 | +0.91% | yes | 2.087 |
| hold_short | fall | 1.691 | 1.656 | +2.09% | yes | 1.65 |
| inverter_chain | rise | 2.437 | 2.469 | -1.27% | yes | 2.421 |
| inverter_chain | fall | 2.054 | 2.067 | -0.64% | yes | 2.038 |
| mux_select | rise | 4.475 | 4.334 | +3.25% | yes | 4.34 |
| mux_select | fall | 2.428 | 2.403 | +1.06% | yes | 2.394 |

### tt_025C_1v10

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 9.713 | 9.695 | +0.19% | yes | 9.682 |
| adder_carry | fall | 11.64 | 11.56 | +0.73% | yes | 11.57 |
| adder_sum | rise | 6.709 | 6.664 | +0.68% | yes | 6.696 |
| adder_sum | fall | 4.202 | 4.099 | +2.52% | yes | 4.129 |
| ci_path | rise | 11.92 | 11.92 | -0.04% | yes | 11.89 |
| ci_path | fall | 9.961 | 10.02 | -0.59% | yes | 9.942 |
| example | rise | 6.548 | 6.545 | +0.05% | yes | 6.513 |
| example | fall | 7.786 | 7.846 | -0.76% | yes | 7.775 |
| hold_short | rise | 3.279 | 3.263 | +0.50% | yes | 3.241 |
| hold_short | fall | 2.598 | 2.547 | +1.98% | yes | 2.527 |
| inverter_chain | rise | 3.753 | 3.814 | -1.62% | yes | 3.733 |
| inverter_chain | fall | 3.152 | 3.181 | -0.92% | yes | 3.121 |
| mux_select | rise | 7.205 | 6.974 | +3.31% | yes | 6.982 |
| mux_select | fall | 3.677 | 3.652 | +0.69% | yes | 3.624 |

### tt_025C_1v00

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 25.09 | 25.02 | +0.29% | yes | 25.05 |
| adder_carry | fall | 27.81 | 27.65 | +0.59% | yes | 27.66 |
| adder_sum | rise | 12.55 | 12.51 | +0.32% | yes | 12.54 |
| adder_sum | fall | 7.844 | 7.683 | +2.10% | yes | 7.694 |
| ci_path | rise | 29.62 | 29.66 | -0.12% | yes | 29.55 |
| ci_path | fall | 24.37 | 24.48 | -0.43% | yes | 24.34 |
| example | rise | 12.68 | 12.83 | -1.12% | yes | 12.6 |
| example | fall | 14.77 | 14.9 | -0.90% | yes | 14.75 |
| hold_short | rise | 6.1 | 6.092 | +0.13% | yes | 6.039 |
| hold_short | fall | 4.795 | 4.706 | +1.89% | yes | 4.639 |
| inverter_chain | rise | 6.94 | 7.071 | -1.85% | yes | 6.914 |
| inverter_chain | fall | 5.838 | 5.91 | -1.22% | yes | 5.762 |
| mux_select | rise | 13.91 | 13.45 | +3.43% | yes | 13.47 |
| mux_select | fall | 6.637 | 6.664 | -0.40% | yes | 6.547 |

### tt_025C_0v90

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 97.42 | 95.22 | +2.31% | yes | 96.97 |
| adder_carry | fall | 98.04 | 97.5 | +0.56% | yes | 97.51 |
| adder_sum | rise | 31.11 | 31.06 | +0.14% | yes | 31.05 |
| adder_sum | fall | 19.92 | 19.6 | +1.62% | yes | 19.46 |
| ci_path | rise | 107.8 | 108 | -0.22% | yes | 107.6 |
| ci_path | fall | 88.83 | 89.04 | -0.24% | yes | 88.8 |
| example | rise | 33.12 | 33.66 | -1.60% | yes | 32.89 |
| example | fall | 37.26 | 37.58 | -0.85% | yes | 37.2 |
| hold_short | rise | 15.34 | 15.35 | -0.03% | yes | 15.2 |
| hold_short | fall | 11.9 | 11.71 | +1.58% | yes | 11.45 |
| inverter_chain | rise | 17.4 | 17.73 | -1.87% | yes | 17.34 |
| inverter_chain | fall | 14.65 | 14.92 | -1.82% | yes | 14.43 |
| mux_select | rise | 35.71 | 34.48 | +3.55% | yes | 34.52 |
| mux_select | fall | 15.99 | 16.22 | -1.38% | yes | 15.79 |

### tt_025C_0v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 492.7 | 481.3 | +2.35% | yes | 488 |
| adder_carry | fall | 478.4 | 476.1 | +0.50% | yes | 478.9 |
| adder_sum | rise | 109.4 | 109.1 | +0.25% | yes | 109 |
| adder_sum | fall | 72.34 | 71.77 | +0.79% | yes | 70.59 |
| ci_path | rise | 527 | 528.2 | -0.23% | yes | 526.2 |
| ci_path | fall | 448.3 | 445.7 | +0.59% | yes | 444.3 |
| example | rise | 120.3 | 122.8 | -2.03% | yes | 119.4 |
| example | fall | 133.2 | 134.3 | -0.81% | yes | 133 |
| hold_short | rise | 56.56 | 56.63 | -0.11% | yes | 56.09 |
| hold_short | fall | 42.39 | 41.87 | +1.25% | yes | 40.57 |
| inverter_chain | rise | 63.92 | 65.16 | -1.91% | yes | 63.81 |
| inverter_chain | fall | 52.85 | 54.22 | -2.53% | yes | 51.95 |
| mux_select | rise | 129 | 124.4 | +3.72% | yes | 124.6 |
| mux_select | fall | 56.12 | 57.08 | -1.68% | yes | 55.05 |

### tt_025C_0v70

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 18bc7efd2182.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 3359 | 3164 | +6.16% | yes | 3269 |
| adder_carry | fall | 3054 | 3067 | -0.45% | yes | 3074 |
| adder_sum | rise | 477.3 | 475.3 | +0.40% | yes | 475 |
| adder_sum | fall | 327.8 | 327.4 | +0.14% | yes | 318.9 |
| ci_path | rise | 3337 | 3343 | -0.18% | yes | 3338 |
| ci_path | fall | 2931 | 2940 | -0.32% | yes | 2985 |
| example | rise | 531.1 | 545.4 | -2.64% | yes | 527.9 |
| example | fall | 588 | 591.9 | -0.67% | yes | 587 |
| hold_short | rise | 259.9 | 259.5 | +0.17% | yes | 257.5 |
| hold_short | fall | 190.1 | 189.1 | +0.54% | yes | 182.1 |
| inverter_chain | rise | 293 | 298.3 | -1.79% | yes | 292.4 |
| inverter_chain | fall | 237.9 | 245.8 | -3.24% | yes | 234 |
| mux_select | rise | 569 | 547.3 | +3.97% | yes | 548.6 |
| mux_select | fall | 252.9 | 258.9 | -2.32% | yes | 248.7 |


## Signoff gate

The gate `signoff run signoff/library.toml` judged the published libraries, and the verdict field of its report is OPEN. Its last printed line is not stored.

| check | status |
|---|---|
| lock | n/a |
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
