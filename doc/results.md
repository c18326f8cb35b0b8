<!-- Written by `oglit results runs/default.toml`; edit its generator, oglit/results.py, rather than this file. -->
# Results of the default run

These are the results of run file `runs/default.toml` at OGLIT commit 8febfd5d841b, simulated with ngspice-45. The file was written by `oglit results runs/default.toml` from the run's results, its publication and the signoff reports of the twin (oglit-library-internal) and the gate (oglit-library).

## Supplies

The worst arc error is the signed error, of largest magnitude, of a delay or slew figure of the twin's `arcs` check against the span that ngspice measured (user guide, section Error histograms).

| corner | supply (V) | FO4 (ps) | slew axis (ns) | added above (ns) | interior points | worst arc error | library |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.80 | 122.98 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 1.02 | none | 3 | -4.08% (fa_2, delay/CIN-SUM@A&B/fall/between) | published |
| tt_025C_1v60 | 1.60 | 150.91 | 0.03436, 0.05399, 0.09326, 0.1693, 0.324, 0.6332, 1.252, 2.474 | 2.474 | 3 | -4.52% (fa_2, delay/CIN-SUM@A&B/fall) | published |
| tt_025C_1v40 | 1.40 | 205.23 | 0.04672, 0.07342, 0.1268, 0.2303, 0.4405, 0.8611, 1.702, 3.365 | 3.365 | 1 | -4.52% (o311ai_2, delay/A1-Y@!A2&!A3&B1&C1/rise) | published |
| tt_025C_1v20 | 1.20 | 342.01 | 0.07787, 0.1224, 0.2114, 0.3838, 0.7342, 1.435, 2.837, 5.607 | 5.607 | 1 | +3.19% (fa_2, delay/B-SUM@!A&CIN/rise/between) | published |
| tt_025C_1v10 | 1.10 | 513.87 | 0.117, 0.1838, 0.3176, 0.5766, 1.103, 2.156, 4.262, 8.425 | 8.425 | 1 | -4.68% (fa_2, delay/CIN-SUM@A&B/fall/between) | published |
| tt_025C_1v00 | 1.00 | 941.51 | 0.2144, 0.3368, 0.5818, 1.056, 2.021, 3.95, 7.809, 15.44 | 15.44 | 3 | -3.96% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v90 | 0.90 | 2397.17 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 10.06, 19.88, 39.3, 77.69 | 39.3, 77.69 | 5 | -4.72% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v80 | 0.80 | 8863.25 | 2.018, 3.171, 5.477, 9.945, 19.03, 37.19, 73.51, 145.3, 287.2 | 145.3, 287.2 | 6 | -4.97% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v70 | 0.70 | 40249.60 | 9.164, 14.4, 24.87, 45.16, 86.4, 168.9, 333.8, 659.9 | 659.9 | 4 | +6.49% (dfrtp_4, slew/RESET_B-Q/fall/bend3) | published |

## Interior points

An interior point was added where the bilinear value between two points missed ngspice by more than half the arc bound. The error is that of the probe arc before the point was added.

| corner | cell | axis | point | between | probe arc | table | at slew (ns), load (fF) | table (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | o311ai_2 | slew | 0.768 ns | 0.516 to 1.02 | Y: C1->Y when A3&B1 | cell_fall | 0.768, 2.086 | 0.1029 | 0.1056 | -2.60% |
| tt_025C_1v80 | mux4_1 | slew | 0.39 ns | 0.264 to 0.516 | X: S1->X when !A1&A3&S0 | fall_transition | 0.39, 3.268 | 0.07564 | 0.07322 | +3.31% |
| tt_025C_1v80 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 1.02, 68.02 | 0.2396 | 0.2463 | -2.70% |
| tt_025C_1v60 | o311ai_2 | slew | 1.863 ns | 1.252 to 2.474 | Y: C1->Y when A3&B1 | cell_fall | 1.863, 2.086 | 0.2046 | 0.211 | -3.02% |
| tt_025C_1v60 | fa_2 | slew | 0.9424 ns | 0.6332 to 1.252 | COUT: CIN->COUT when A&!B | fall_transition | 0.9424, 6.752 | 0.09839 | 0.09471 | +3.89% |
| tt_025C_1v60 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 2.474, 68.02 | 0.4884 | 0.5026 | -2.83% |
| tt_025C_1v40 | mux4_1 | slew | 1.282 ns | 0.8611 to 1.702 | X: S1->X when !A1&A3&S0 | fall_transition | 1.282, 3.268 | 0.1419 | 0.1349 | +5.20% |
| tt_025C_1v20 | fa_2 | slew | 4.222 ns | 2.837 to 5.607 | COUT: CIN->COUT when A&!B | fall_transition | 4.222, 6.752 | 0.2438 | 0.231 | +5.53% |
| tt_025C_1v10 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 8.425, 355.2 | 2.327 | 2.27 | +2.53% |
| tt_025C_1v00 | o311ai_2 | slew | 2.986 ns | 2.021 to 3.95 | Y: B1->Y when A3&C1 | rise_transition | 2.986, 2.086 | 0.5958 | 0.5769 | +3.28% |
| tt_025C_1v00 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 15.44, 355.2 | 4.346 | 4.238 | +2.55% |
| tt_025C_1v00 | clkinv_8 | slew | 2.986 ns | 2.021 to 3.95 | Y: A->Y when always | rise_transition | 2.986, 37.79 | 0.6465 | 0.6279 | +2.96% |
| tt_025C_0v90 | o311ai_2 | slew | 7.602 ns | 5.146 to 10.06 | Y: C1->Y when A3&B1 | rise_transition | 7.602, 2.086 | 1.634 | 1.583 | +3.25% |
| tt_025C_0v90 | o311ai_2 | slew | 58.49 ns | 39.3 to 77.69 | Y: C1->Y when A3&B1 | rise_transition | 58.49, 55.07 | 13.86 | 13.48 | +2.84% |
| tt_025C_0v90 | fa_2 | slew | 58.49 ns | 39.3 to 77.69 | COUT: CIN->COUT when !A&B | fall_transition | 58.49, 6.752 | 1.936 | 1.84 | +5.24% |
| tt_025C_0v90 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 77.69, 355.2 | 16.79 | 16.24 | +3.36% |
| tt_025C_0v90 | clkinv_8 | slew | 7.602 ns | 5.146 to 10.06 | Y: A->Y when always | rise_transition | 7.602, 37.79 | 1.72 | 1.67 | +3.02% |
| tt_025C_0v80 | o311ai_2 | slew | 28.11 ns | 19.03 to 37.19 | Y: C1->Y when A3&B1 | rise_transition | 28.11, 2.086 | 6.549 | 6.351 | +3.11% |
| tt_025C_0v80 | o311ai_2 | slew | 216.3 ns | 145.3 to 287.2 | Y: C1->Y when A3&B1 | rise_transition | 216.3, 55.07 | 55.2 | 53.74 | +2.72% |
| tt_025C_0v80 | fa_2 | slew | 216.3 ns | 145.3 to 287.2 | COUT: B->COUT when !A&CIN | fall_transition | 216.3, 6.752 | 7.117 | 6.792 | +4.78% |
| tt_025C_0v80 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 287.2, 355.2 | 66.34 | 64.19 | +3.34% |
| tt_025C_0v80 | clkinv_8 | slew | 7.711 ns | 5.477 to 9.945 | Y: A->Y when always | fall_transition | 7.711, 37.79 | 1.412 | 1.377 | +2.57% |
| tt_025C_0v80 | clkinv_8 | slew | 28.11 ns | 19.03 to 37.19 | Y: A->Y when always | rise_transition | 28.11, 37.79 | 6.878 | 6.684 | +2.90% |
| tt_025C_0v70 | o311ai_2 | slew | 127.6 ns | 86.4 to 168.9 | Y: C1->Y when A3&B1 | rise_transition | 127.6, 2.086 | 30.58 | 29.72 | +2.88% |
| tt_025C_0v70 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | rise_transition | 659.9, 162.5 | 150.5 | 146.2 | +2.96% |
| tt_025C_0v70 | clkinv_8 | slew | 35.02 ns | 24.87 to 45.16 | Y: A->Y when always | fall_transition | 35.02, 37.79 | 6.269 | 6.115 | +2.52% |
| tt_025C_0v70 | clkinv_8 | slew | 127.6 ns | 86.4 to 168.9 | Y: A->Y when always | rise_transition | 127.6, 37.79 | 31.96 | 31.12 | +2.70% |

These cells have a slew axis of their own:

| corner | cell | slew axis (ns) |
|---|---|---|
| tt_025C_1v80 | mux4_1 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.39, 0.516, 1.02 |
| tt_025C_1v80 | o311ai_2 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 0.768, 1.02 |
| tt_025C_1v60 | fa_2 | 0.03436, 0.05399, 0.09326, 0.1693, 0.324, 0.6332, 0.9424, 1.252, 2.474 |
| tt_025C_1v60 | o311ai_2 | 0.03436, 0.05399, 0.09326, 0.1693, 0.324, 0.6332, 1.252, 1.863, 2.474 |
| tt_025C_1v40 | mux4_1 | 0.04672, 0.07342, 0.1268, 0.2303, 0.4405, 0.8611, 1.282, 1.702, 3.365 |
| tt_025C_1v20 | fa_2 | 0.07787, 0.1224, 0.2114, 0.3838, 0.7342, 1.435, 2.837, 4.222, 5.607 |
| tt_025C_1v00 | clkinv_8 | 0.2144, 0.3368, 0.5818, 1.056, 2.021, 2.986, 3.95, 7.809, 15.44 |
| tt_025C_1v00 | o311ai_2 | 0.2144, 0.3368, 0.5818, 1.056, 2.021, 2.986, 3.95, 7.809, 15.44 |
| tt_025C_0v90 | clkinv_8 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 7.602, 10.06, 19.88, 39.3, 77.69 |
| tt_025C_0v90 | fa_2 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 10.06, 19.88, 39.3, 58.49, 77.69 |
| tt_025C_0v90 | o311ai_2 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 7.602, 10.06, 19.88, 39.3, 58.49, 77.69 |
| tt_025C_0v80 | clkinv_8 | 2.018, 3.171, 5.477, 7.711, 9.945, 19.03, 28.11, 37.19, 73.51, 145.3, 287.2 |
| tt_025C_0v80 | fa_2 | 2.018, 3.171, 5.477, 9.945, 19.03, 37.19, 73.51, 145.3, 216.3, 287.2 |
| tt_025C_0v80 | o311ai_2 | 2.018, 3.171, 5.477, 9.945, 19.03, 28.11, 37.19, 73.51, 145.3, 216.3, 287.2 |
| tt_025C_0v70 | clkinv_8 | 9.164, 14.4, 24.87, 35.02, 45.16, 86.4, 127.6, 168.9, 333.8, 659.9 |
| tt_025C_0v70 | o311ai_2 | 9.164, 14.4, 24.87, 45.16, 86.4, 127.6, 168.9, 333.8, 659.9 |

## Arc error by cell

| corner | cell | figures | worst arc error | item |
|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | 8 | +0.91% | slew/A-Y/rise/between |
| tt_025C_1v80 | dfrtp_4 | 12 | -0.86% | delay/CLK-Q/rise/between |
| tt_025C_1v80 | dlygate4sd3_1 | 8 | -0.48% | delay/A-X/rise/between |
| tt_025C_1v80 | fa_2 | 204 | -4.08% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v80 | mux4_1 | 144 | +1.91% | delay/S0-X/rise/between |
| tt_025C_1v80 | o311ai_2 | 112 | -2.51% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v60 | clkinv_8 | 8 | +1.65% | slew/A-Y/fall/between |
| tt_025C_1v60 | dfrtp_4 | 12 | -1.98% | delay/RESET_B-Q/fall/between |
| tt_025C_1v60 | dlygate4sd3_1 | 8 | -0.57% | slew/A-X/fall/between |
| tt_025C_1v60 | fa_2 | 192 | -4.52% | delay/CIN-SUM@A&B/fall |
| tt_025C_1v60 | mux4_1 | 144 | -1.61% | delay/A2-X@!S0&S1/fall/between |
| tt_025C_1v60 | o311ai_2 | 112 | -4.14% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v40 | clkinv_8 | 8 | +2.03% | slew/A-Y/fall/between |
| tt_025C_1v40 | dfrtp_4 | 12 | -1.43% | slew/RESET_B-Q/fall/between |
| tt_025C_1v40 | dlygate4sd3_1 | 8 | -0.90% | slew/A-X/fall/between |
| tt_025C_1v40 | fa_2 | 192 | +3.67% | delay/B-SUM@!A&CIN/rise |
| tt_025C_1v40 | mux4_1 | 144 | +1.97% | delay/S0-X/fall |
| tt_025C_1v40 | o311ai_2 | 112 | -4.52% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v20 | clkinv_8 | 8 | -0.80% | delay/A-Y/rise |
| tt_025C_1v20 | dfrtp_4 | 12 | -0.55% | delay/CLK-Q/fall/between |
| tt_025C_1v20 | dlygate4sd3_1 | 8 | -0.90% | slew/A-X/fall/between |
| tt_025C_1v20 | fa_2 | 192 | +3.19% | delay/B-SUM@!A&CIN/rise/between |
| tt_025C_1v20 | mux4_1 | 144 | +2.65% | slew/S1-X@!A1&A3&S0/fall/between |
| tt_025C_1v20 | o311ai_2 | 112 | -2.37% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v10 | clkinv_8 | 8 | +4.12% | slew/A-Y/rise/between |
| tt_025C_1v10 | dfrtp_4 | 12 | -2.07% | slew/RESET_B-Q/fall/between |
| tt_025C_1v10 | dlygate4sd3_1 | 8 | -0.76% | slew/A-X/fall/between |
| tt_025C_1v10 | fa_2 | 192 | -4.68% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v10 | mux4_1 | 144 | -1.43% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v10 | o311ai_2 | 112 | -3.45% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v00 | clkinv_8 | 8 | +2.29% | slew/A-Y/fall/between |
| tt_025C_1v00 | dfrtp_4 | 12 | +0.97% | delay/CLK-Q/rise |
| tt_025C_1v00 | dlygate4sd3_1 | 8 | -1.18% | slew/A-X/fall |
| tt_025C_1v00 | fa_2 | 192 | -3.96% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_1v00 | mux4_1 | 144 | -1.42% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v00 | o311ai_2 | 112 | +2.38% | slew/A3-Y@!A1&!A2&B1&C1/rise/between |
| tt_025C_0v90 | clkinv_8 | 8 | +0.86% | slew/A-Y/fall/between |
| tt_025C_0v90 | dfrtp_4 | 12 | +1.88% | delay/CLK-Q/rise |
| tt_025C_0v90 | dlygate4sd3_1 | 8 | -1.43% | slew/A-X/fall/between |
| tt_025C_0v90 | fa_2 | 192 | -4.72% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v90 | mux4_1 | 144 | +3.14% | delay/S0-X/fall/between |
| tt_025C_0v90 | o311ai_2 | 112 | +4.47% | slew/C1-Y@A3&B1/rise/between |
| tt_025C_0v80 | clkinv_8 | 8 | -0.99% | slew/A-Y/fall |
| tt_025C_0v80 | dfrtp_4 | 18 | -2.46% | delay/RESET_B-Q/fall/bend3 |
| tt_025C_0v80 | dlygate4sd3_1 | 8 | -1.27% | slew/A-X/fall/between |
| tt_025C_0v80 | fa_2 | 192 | -4.97% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v80 | mux4_1 | 144 | +3.01% | slew/S1-X/fall/between |
| tt_025C_0v80 | o311ai_2 | 112 | +4.17% | delay/B1-Y/fall |
| tt_025C_0v70 | clkinv_8 | 8 | +1.46% | slew/A-Y/rise/between |
| tt_025C_0v70 | dfrtp_4 | 18 | +6.49% | slew/RESET_B-Q/fall/bend3 |
| tt_025C_0v70 | dlygate4sd3_1 | 8 | -1.20% | slew/A-X/fall/between |
| tt_025C_0v70 | fa_2 | 192 | +3.40% | delay/CIN-SUM@!A&B/rise |
| tt_025C_0v70 | mux4_1 | 144 | +3.43% | delay/S0-X/rise |
| tt_025C_0v70 | o311ai_2 | 112 | +4.08% | slew/C1-Y@A1&B1/rise/between |

Capacitance and constraint items, and items without an ngspice value, were set aside: tt_025C_1v80 (28), tt_025C_1v60 (28), tt_025C_1v40 (28), tt_025C_1v20 (28), tt_025C_1v10 (28), tt_025C_1v00 (28), tt_025C_0v90 (28), tt_025C_0v80 (28), tt_025C_0v70 (28).

## Left out

No corner was left out of the published library.

These cells were left out of a published corner:

| corner | cell | figure | measured (%) | bound | reason |
|---|---|---|---|---|---|
| tt_025C_1v40 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.366 fF; charge over swing in ngspice is 1.853 to 1.854 fF |
| tt_025C_1v20 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.321 fF; charge over swing in ngspice is 1.804 fF |
| tt_025C_1v10 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.294 fF; charge over swing in ngspice is 1.773 to 1.774 fF |
| tt_025C_1v00 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.261 fF; charge over swing in ngspice is 1.74 fF |
| tt_025C_0v90 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.23 fF; charge over swing in ngspice is 1.703 fF |
| tt_025C_0v80 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.196 fF; charge over swing in ngspice is 1.665 fF |
| tt_025C_0v70 | dfrtp_4 | slew/RESET_B-Q/fall/bend3 | 6.49 | 5% or 2 ps | 1 of 30 arcs items failed; worst slew/RESET_B-Q/fall/bend3: the table gives 5.332e+04 ps at slew 9164 ps (a straight ramp), load 357.7 fF; ngspice 5.007e+04 ps (+6.5%, allowed 2.5e+03 ps) from CLK=0 D=0 RESET_B=1 |
| tt_025C_0v70 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.165 fF; charge over swing in ngspice is 1.629 to 1.63 fF |

Every cell and arc of the run was characterised.

## Kit comparison

The kit median is the median signed error of the tables against the kit's own, where the kit ships the corner.

| corner | kit median, signoff (extracted) | kit median, histograms |
|---|---|---|
| tt_025C_1v80 | 5.32% | +1.87% |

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

Signed error at tt_025C_0v70, table against ngspice, from run file `runs/default.toml` at commit 8febfd5d841b.

![tt_025C_1v80: tables against the kit](kit_error.png)

Signed error at tt_025C_1v80, tables against the kit, from run file `runs/default.toml` at commit 8febfd5d841b.

## Path timing

Each path case is timed by OpenSTA on the corner's internal library and simulated as a whole in one ngspice deck. The arrival error is the STA arrival at the capture flop's D against the SPICE arrival, relative to the SPICE arrival. The SPICE setup and hold slack are found by bisection on the capture flop's clock edge in the path deck, and the slack error is STA's slack less SPICE's, divided by the SPICE arrival of that edge. The bound is 10% on both. `build/report/paths.csv` holds every stage's delay and slew beside the arrivals and slacks, and `build/report/slack_error_CORNER.png` the slack error histogram of each corner.

![Slack error of every case, edge and kind at each supply](slack_error.png)

### tt_025C_1v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 1.162 | 1.153 | +0.76% | yes | 1.15 |
| adder_carry | fall | 1.462 | 1.44 | +1.58% | yes | 1.439 |
| adder_sum | rise | 1.102 | 1.08 | +2.03% | yes | 1.09 |
| adder_sum | fall | 0.7391 | 0.7336 | +0.76% | yes | 0.7161 |
| ci_path | rise | 1.381 | 1.389 | -0.56% | yes | 1.382 |
| ci_path | fall | 1.284 | 1.288 | -0.36% | yes | 1.279 |
| example | rise | 1.022 | 1.019 | +0.22% | yes | 1.021 |
| example | fall | 1.189 | 1.185 | +0.38% | yes | 1.181 |
| hold_short | rise | 0.5757 | 0.5668 | +1.57% | yes | 0.5678 |
| hold_short | fall | 0.4707 | 0.4666 | +0.88% | yes | 0.4665 |
| inverter_chain | rise | 0.6768 | 0.6817 | -0.71% | yes | 0.678 |
| inverter_chain | fall | 0.5731 | 0.5815 | -1.45% | yes | 0.5782 |
| mux_select | rise | 1.045 | 1.001 | +4.47% | yes | 1.007 |
| mux_select | fall | 0.6834 | 0.6848 | -0.19% | yes | 0.675 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 0.7387 | 0.7463 | -0.66% | 1.208 | 1.216 | -0.70% |
| adder_carry | fall | 0.3979 | 0.4372 | -2.73% | 1.499 | 1.49 | +0.62% |
| adder_sum | rise | 0.2962 | 0.3338 | -3.49% | 1.129 | 1.139 | -0.90% |
| adder_sum | fall | 0.6182 | 0.6327 | -1.98% | 0.77 | 0.7737 | -0.51% |
| ci_path | rise | 0.3674 | 0.3617 | +0.41% | 1.427 | 1.437 | -0.75% |
| ci_path | fall | 0.4243 | 0.4279 | -0.28% | 1.321 | 1.334 | -0.97% |
| example | rise | 0.5662 | 0.5781 | -1.17% | 1.068 | 1.075 | -0.67% |
| example | fall | 0.3354 | 0.3626 | -2.29% | 1.25 | 1.25 | +0.03% |
| hold_short | rise | 0.6138 | 0.6315 | -3.11% | 0.1626 | 0.1699 | -1.29% |
| hold_short | fall | 0.6854 | 0.6932 | -1.67% | 0.04205 | 0.05121 | -1.96% |
| inverter_chain | rise | 0.1885 | 0.1863 | +0.32% | 0.7114 | 0.7323 | -3.06% |
| inverter_chain | fall | 0.2618 | 0.2611 | +0.12% | 0.5891 | 0.6133 | -4.16% |
| mux_select | rise | 0.2842 | 0.311 | -2.68% | 1.084 | 1.075 | +0.95% |
| mux_select | fall | 0.6078 | 0.6079 | -0.01% | 0.7122 | 0.7356 | -3.42% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.1885 | inverter_chain rise | 0.1863 | inverter_chain rise | +0.32% |
| least hold slack | 0.04205 | hold_short fall | 0.05121 | hold_short fall | -1.96% |

### tt_025C_1v60

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 1.552 | 1.542 | +0.66% | yes | 1.538 |
| adder_carry | fall | 1.972 | 1.944 | +1.45% | yes | 1.943 |
| adder_sum | rise | 1.455 | 1.43 | +1.69% | yes | 1.443 |
| adder_sum | fall | 0.9498 | 0.9424 | +0.79% | yes | 0.9237 |
| ci_path | rise | 1.862 | 1.873 | -0.61% | yes | 1.866 |
| ci_path | fall | 1.705 | 1.716 | -0.68% | yes | 1.702 |
| example | rise | 1.338 | 1.35 | -0.90% | yes | 1.339 |
| example | fall | 1.605 | 1.607 | -0.13% | yes | 1.601 |
| hold_short | rise | 0.747 | 0.7387 | +1.13% | yes | 0.74 |
| hold_short | fall | 0.6048 | 0.6008 | +0.67% | yes | 0.6009 |
| inverter_chain | rise | 0.8685 | 0.8812 | -1.44% | yes | 0.8731 |
| inverter_chain | fall | 0.7306 | 0.7453 | -1.97% | yes | 0.7392 |
| mux_select | rise | 1.416 | 1.365 | +3.73% | yes | 1.368 |
| mux_select | fall | 0.877 | 0.8794 | -0.28% | yes | 0.8663 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 1.013 | 1.023 | -0.66% | 1.612 | 1.627 | -0.97% |
| adder_carry | fall | 0.5371 | 0.5904 | -2.74% | 2.025 | 2.012 | +0.66% |
| adder_sum | rise | 0.3907 | 0.4338 | -3.01% | 1.484 | 1.509 | -1.73% |
| adder_sum | fall | 0.84 | 0.8493 | -0.98% | 0.9895 | 0.9939 | -0.47% |
| ci_path | rise | 0.4956 | 0.4876 | +0.43% | 1.921 | 1.939 | -0.96% |
| ci_path | fall | 0.5964 | 0.6007 | -0.25% | 1.758 | 1.777 | -1.08% |
| example | rise | 0.7936 | 0.7968 | -0.24% | 1.397 | 1.424 | -1.95% |
| example | fall | 0.4505 | 0.444 | +0.40% | 1.677 | 1.695 | -1.15% |
| hold_short | rise | 0.6627 | 0.6707 | -1.09% | 0.3416 | 0.3436 | -0.26% |
| hold_short | fall | 0.7598 | 0.7624 | -0.44% | 0.1825 | 0.1954 | -2.14% |
| inverter_chain | rise | 0.2425 | 0.2347 | +0.88% | 0.9111 | 0.9466 | -4.03% |
| inverter_chain | fall | 0.3395 | 0.3156 | +3.20% | 0.7524 | 0.7861 | -4.53% |
| mux_select | rise | 0.3842 | 0.428 | -3.21% | 1.468 | 1.466 | +0.15% |
| mux_select | fall | 0.872 | 0.8491 | +2.61% | 0.9152 | 0.9447 | -3.36% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.2425 | inverter_chain rise | 0.2347 | inverter_chain rise | +0.88% |
| least hold slack | 0.1825 | hold_short fall | 0.1954 | hold_short fall | -2.14% |

### tt_025C_1v40

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 2.39 | 2.379 | +0.47% | yes | 2.371 |
| adder_carry | fall | 3.06 | 3.021 | +1.27% | yes | 3.018 |
| adder_sum | rise | 2.169 | 2.146 | +1.05% | yes | 2.161 |
| adder_sum | fall | 1.373 | 1.353 | +1.50% | yes | 1.338 |
| ci_path | rise | 2.896 | 2.92 | -0.80% | yes | 2.908 |
| ci_path | fall | 2.599 | 2.625 | -0.98% | yes | 2.6 |
| example | rise | 1.979 | 1.983 | -0.18% | yes | 1.984 |
| example | fall | 2.435 | 2.45 | -0.63% | yes | 2.434 |
| hold_short | rise | 1.093 | 1.087 | +0.52% | yes | 1.087 |
| hold_short | fall | 0.8722 | 0.8655 | +0.77% | yes | 0.8657 |
| inverter_chain | rise | 1.254 | 1.283 | -2.26% | yes | 1.262 |
| inverter_chain | fall | 1.045 | 1.07 | -2.34% | yes | 1.056 |
| mux_select | rise | 2.176 | 2.115 | +2.90% | yes | 2.108 |
| mux_select | fall | 1.256 | 1.252 | +0.35% | yes | 1.24 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 1.662 | 1.663 | -0.04% | 2.461 | 2.509 | -2.02% |
| adder_carry | fall | 0.8455 | 0.9229 | -2.56% | 3.134 | 3.128 | +0.20% |
| adder_sum | rise | 0.5793 | 0.5827 | -0.16% | 2.183 | 2.222 | -1.81% |
| adder_sum | fall | 1.232 | 1.269 | -2.78% | 1.411 | 1.426 | -1.15% |
| ci_path | rise | 0.768 | 0.7377 | +1.04% | 2.967 | 3.023 | -1.89% |
| ci_path | fall | 0.9183 | 0.9278 | -0.36% | 2.674 | 2.717 | -1.65% |
| example | rise | 1.305 | 1.29 | +0.71% | 2.05 | 2.091 | -2.08% |
| example | fall | 0.6918 | 0.6646 | +1.11% | 2.52 | 2.584 | -2.59% |
| hold_short | rise | 0.7593 | 0.7562 | +0.28% | 0.6824 | 0.7179 | -3.26% |
| hold_short | fall | 0.8521 | 0.8603 | -0.95% | 0.442 | 0.4629 | -2.41% |
| inverter_chain | rise | 0.3492 | 0.3231 | +2.04% | 1.292 | 1.353 | -4.72% |
| inverter_chain | fall | 0.4355 | 0.4089 | +2.48% | 1.058 | 1.128 | -6.58% |
| mux_select | rise | 0.5873 | 0.6231 | -1.69% | 2.239 | 2.231 | +0.38% |
| mux_select | fall | 1.379 | 1.372 | +0.55% | 1.295 | 1.345 | -3.99% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.3492 | inverter_chain rise | 0.3231 | inverter_chain rise | +2.04% |
| least hold slack | 0.442 | hold_short fall | 0.4629 | hold_short fall | -2.41% |

### tt_025C_1v20

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 5.005 | 4.992 | +0.25% | yes | 4.977 |
| adder_carry | fall | 6.295 | 6.225 | +1.13% | yes | 6.214 |
| adder_sum | rise | 4.033 | 4.019 | +0.35% | yes | 4.029 |
| adder_sum | fall | 2.447 | 2.422 | +1.05% | yes | 2.404 |
| ci_path | rise | 6.086 | 6.143 | -0.93% | yes | 6.103 |
| ci_path | fall | 5.292 | 5.345 | -1.00% | yes | 5.29 |
| example | rise | 3.687 | 3.706 | -0.51% | yes | 3.693 |
| example | fall | 4.608 | 4.654 | -0.99% | yes | 4.611 |
| hold_short | rise | 1.988 | 1.991 | -0.14% | yes | 1.981 |
| hold_short | fall | 1.552 | 1.545 | +0.45% | yes | 1.54 |
| inverter_chain | rise | 2.247 | 2.315 | -2.92% | yes | 2.26 |
| inverter_chain | fall | 1.848 | 1.904 | -2.92% | yes | 1.866 |
| mux_select | rise | 4.224 | 4.101 | +2.99% | yes | 4.086 |
| mux_select | fall | 2.203 | 2.207 | -0.15% | yes | 2.178 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 3.492 | 3.516 | -0.48% | 5.136 | 5.265 | -2.59% |
| adder_carry | fall | 1.764 | 1.915 | -2.42% | 6.491 | 6.443 | +0.77% |
| adder_sum | rise | 1.072 | 1.025 | +1.16% | 4.046 | 4.16 | -2.85% |
| adder_sum | fall | 2.262 | 2.293 | -1.30% | 2.516 | 2.554 | -1.56% |
| ci_path | rise | 1.602 | 1.58 | +0.36% | 6.217 | 6.359 | -2.31% |
| ci_path | fall | 1.959 | 1.998 | -0.74% | 5.489 | 5.638 | -2.77% |
| example | rise | 2.674 | 2.623 | +1.37% | 3.811 | 3.909 | -2.63% |
| example | fall | 1.335 | 1.295 | +0.86% | 4.775 | 4.909 | -2.87% |
| hold_short | rise | 1.01 | 0.9781 | +1.59% | 1.604 | 1.649 | -2.29% |
| hold_short | fall | 1.083 | 1.1 | -1.09% | 1.139 | 1.18 | -2.67% |
| inverter_chain | rise | 0.6245 | 0.5544 | +3.03% | 2.313 | 2.441 | -5.55% |
| inverter_chain | fall | 0.6694 | 0.624 | +2.38% | 1.875 | 1.97 | -5.00% |
| mux_select | rise | 1.134 | 1.184 | -1.21% | 4.338 | 4.325 | +0.31% |
| mux_select | fall | 2.805 | 2.808 | -0.10% | 2.273 | 2.37 | -4.40% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.6245 | inverter_chain rise | 0.5544 | inverter_chain rise | +3.03% |
| least hold slack | 1.139 | hold_short fall | 1.18 | hold_short fall | -2.67% |

### tt_025C_1v10

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 9.391 | 9.369 | +0.23% | yes | 9.354 |
| adder_carry | fall | 11.31 | 11.19 | +1.08% | yes | 11.17 |
| adder_sum | rise | 6.394 | 6.388 | +0.08% | yes | 6.389 |
| adder_sum | fall | 3.803 | 3.792 | +0.29% | yes | 3.752 |
| ci_path | rise | 11.26 | 11.36 | -0.92% | yes | 11.27 |
| ci_path | fall | 9.581 | 9.658 | -0.80% | yes | 9.568 |
| example | rise | 5.908 | 6.031 | -2.05% | yes | 5.918 |
| example | fall | 7.386 | 7.468 | -1.11% | yes | 7.387 |
| hold_short | rise | 3.114 | 3.128 | -0.45% | yes | 3.105 |
| hold_short | fall | 2.403 | 2.401 | +0.11% | yes | 2.383 |
| inverter_chain | rise | 3.496 | 3.609 | -3.14% | yes | 3.515 |
| inverter_chain | fall | 2.86 | 2.959 | -3.34% | yes | 2.886 |
| mux_select | rise | 6.875 | 6.663 | +3.18% | yes | 6.642 |
| mux_select | fall | 3.364 | 3.406 | -1.23% | yes | 3.336 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 5.953 | 5.962 | -0.10% | 9.582 | 9.698 | -1.24% |
| adder_carry | fall | 3.183 | 3.33 | -1.31% | 11.74 | 11.8 | -0.53% |
| adder_sum | rise | 1.709 | 1.659 | +0.79% | 6.365 | 6.613 | -3.89% |
| adder_sum | fall | 3.614 | 3.629 | -0.40% | 3.906 | 3.999 | -2.47% |
| ci_path | rise | 2.957 | 2.893 | +0.57% | 11.45 | 11.76 | -2.75% |
| ci_path | fall | 3.782 | 3.771 | +0.11% | 10.02 | 10.19 | -1.77% |
| example | rise | 4.37 | 4.225 | +2.39% | 6.071 | 6.243 | -2.86% |
| example | fall | 2.164 | 2.07 | +1.26% | 7.654 | 7.877 | -2.99% |
| hold_short | rise | 1.339 | 1.328 | +0.35% | 2.726 | 2.849 | -3.95% |
| hold_short | fall | 1.421 | 1.445 | -1.01% | 2.003 | 2.082 | -3.28% |
| inverter_chain | rise | 0.9846 | 0.8632 | +3.37% | 3.557 | 3.806 | -6.90% |
| inverter_chain | fall | 1.003 | 0.9476 | +1.88% | 2.897 | 3.063 | -5.60% |
| mux_select | rise | 1.855 | 1.986 | -1.96% | 7.029 | 7.028 | +0.02% |
| mux_select | fall | 4.772 | 4.697 | +2.21% | 3.463 | 3.592 | -3.79% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.9846 | inverter_chain rise | 0.8632 | inverter_chain rise | +3.37% |
| least hold slack | 2.003 | hold_short fall | 2.082 | hold_short fall | -3.28% |

### tt_025C_1v00

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 24.59 | 24.49 | +0.41% | yes | 24.53 |
| adder_carry | fall | 27.29 | 27.01 | +1.03% | yes | 26.97 |
| adder_sum | rise | 12.11 | 12.12 | -0.09% | yes | 12.1 |
| adder_sum | fall | 7.135 | 7.119 | +0.22% | yes | 7.04 |
| ci_path | rise | 28.44 | 28.65 | -0.74% | yes | 28.44 |
| ci_path | fall | 23.76 | 23.85 | -0.38% | yes | 23.69 |
| example | rise | 11.5 | 11.78 | -2.37% | yes | 11.5 |
| example | fall | 14.19 | 14.35 | -1.13% | yes | 14.18 |
| hold_short | rise | 5.858 | 5.9 | -0.71% | yes | 5.839 |
| hold_short | fall | 4.469 | 4.465 | +0.10% | yes | 4.403 |
| inverter_chain | rise | 6.536 | 6.755 | -3.24% | yes | 6.572 |
| inverter_chain | fall | 5.339 | 5.536 | -3.55% | yes | 5.367 |
| mux_select | rise | 13.43 | 13 | +3.33% | yes | 12.95 |
| mux_select | fall | 6.118 | 6.226 | -1.74% | yes | 6.067 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 12.7 | 12.83 | -0.53% | 25.06 | 25.36 | -1.18% |
| adder_carry | fall | 7.694 | 8.079 | -1.42% | 28.66 | 28.49 | +0.63% |
| adder_sum | rise | 3.235 | 3.106 | +1.07% | 12.08 | 12.55 | -3.85% |
| adder_sum | fall | 6.714 | 6.719 | -0.07% | 7.329 | 7.509 | -2.52% |
| ci_path | rise | 7.404 | 7.476 | -0.25% | 28.91 | 29.66 | -2.61% |
| ci_path | fall | 9.78 | 9.82 | -0.17% | 25.13 | 25.62 | -2.04% |
| example | rise | 8.478 | 8.137 | +2.90% | 11.85 | 12.19 | -2.94% |
| example | fall | 4.204 | 3.979 | +1.57% | 14.7 | 15.13 | -2.99% |
| hold_short | rise | 2.122 | 2.079 | +0.72% | 5.562 | 5.773 | -3.58% |
| hold_short | fall | 2.142 | 2.112 | +0.69% | 4.106 | 4.259 | -3.43% |
| inverter_chain | rise | 2.025 | 1.791 | +3.47% | 6.689 | 6.992 | -4.49% |
| inverter_chain | fall | 1.878 | 1.692 | +3.36% | 5.401 | 5.73 | -5.94% |
| mux_select | rise | 3.621 | 3.891 | -2.08% | 13.77 | 13.71 | +0.52% |
| mux_select | fall | 9.683 | 9.545 | +2.22% | 6.282 | 6.566 | -4.57% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 1.878 | inverter_chain fall | 1.692 | inverter_chain fall | +3.36% |
| least hold slack | 4.106 | hold_short fall | 4.259 | hold_short fall | -3.43% |

### tt_025C_0v90

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 94.71 | 94.06 | +0.68% | yes | 94.54 |
| adder_carry | fall | 96.85 | 95.84 | +1.06% | yes | 95.76 |
| adder_sum | rise | 30.36 | 30.38 | -0.06% | yes | 30.26 |
| adder_sum | fall | 18.15 | 18.22 | -0.37% | yes | 17.89 |
| ci_path | rise | 104.9 | 105.5 | -0.54% | yes | 104.8 |
| ci_path | fall | 87.51 | 87.36 | +0.16% | yes | 87.05 |
| example | rise | 30.08 | 31 | -2.97% | yes | 30.12 |
| example | fall | 36.23 | 36.58 | -0.96% | yes | 36.15 |
| hold_short | rise | 14.91 | 15.01 | -0.65% | yes | 14.83 |
| hold_short | fall | 11.11 | 11.19 | -0.68% | yes | 10.95 |
| inverter_chain | rise | 16.57 | 17.09 | -3.04% | yes | 16.63 |
| inverter_chain | fall | 13.44 | 14.07 | -4.42% | yes | 13.53 |
| mux_select | rise | 34.83 | 33.63 | +3.58% | yes | 33.51 |
| mux_select | fall | 14.78 | 15.24 | -3.04% | yes | 14.73 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 38.16 | 39.35 | -1.27% | 96.19 | 97.37 | -1.25% |
| adder_carry | fall | 27.27 | 28.53 | -1.31% | 102.1 | 103 | -0.85% |
| adder_sum | rise | 8.099 | 8.21 | -0.37% | 30.04 | 31.45 | -4.65% |
| adder_sum | fall | 15.62 | 15.44 | +0.99% | 18.7 | 19.57 | -4.82% |
| ci_path | rise | 27.11 | 26.73 | +0.35% | 106.4 | 107.2 | -0.70% |
| ci_path | fall | 35.8 | 35.88 | -0.10% | 92.81 | 93.85 | -1.19% |
| example | rise | 21.85 | 20.66 | +3.82% | 30.78 | 32.09 | -4.22% |
| example | fall | 10.91 | 11.13 | -0.59% | 37.52 | 38.58 | -2.89% |
| hold_short | rise | 5.335 | 5.157 | +1.19% | 14.61 | 15.38 | -5.17% |
| hold_short | fall | 4.816 | 4.797 | +0.17% | 10.88 | 11.57 | -6.13% |
| inverter_chain | rise | 6.053 | 5.427 | +3.67% | 16.72 | 17.69 | -5.73% |
| inverter_chain | fall | 4.931 | 4.437 | +3.52% | 13.6 | 14.56 | -6.86% |
| mux_select | rise | 9.391 | 10.17 | -2.33% | 35.58 | 35.46 | +0.35% |
| mux_select | fall | 25.64 | 25.28 | +2.41% | 15.13 | 16.08 | -6.22% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 4.816 | hold_short fall | 4.437 | inverter_chain fall | +2.69% |
| least hold slack | 10.88 | hold_short fall | 11.57 | hold_short fall | -6.13% |

### tt_025C_0v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 481.5 | 477 | +0.96% | yes | 480.9 |
| adder_carry | fall | 473.9 | 468.7 | +1.13% | yes | 468.7 |
| adder_sum | rise | 107.5 | 107.3 | +0.18% | yes | 106.8 |
| adder_sum | fall | 65.83 | 66.78 | -1.42% | yes | 65.02 |
| ci_path | rise | 517.3 | 518.8 | -0.30% | yes | 516 |
| ci_path | fall | 440.5 | 438.2 | +0.53% | yes | 437.6 |
| example | rise | 109.2 | 113.1 | -3.47% | yes | 109.4 |
| example | fall | 130.5 | 131.6 | -0.83% | yes | 130.2 |
| hold_short | rise | 55.46 | 55.76 | -0.54% | yes | 55.11 |
| hold_short | fall | 39.63 | 40.12 | -1.21% | yes | 38.94 |
| inverter_chain | rise | 61.41 | 63.21 | -2.85% | yes | 61.6 |
| inverter_chain | fall | 48.57 | 51.27 | -5.25% | yes | 48.87 |
| mux_select | rise | 126.7 | 122 | +3.85% | yes | 121.6 |
| mux_select | fall | 51.67 | 53.75 | -3.86% | yes | 51.5 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 168.2 | 174.2 | -1.25% | 489.9 | 493.8 | -0.81% |
| adder_carry | fall | 133.2 | 138.8 | -1.20% | 501.5 | 503.4 | -0.42% |
| adder_sum | rise | 28.87 | 28.63 | +0.22% | 106 | 111.1 | -4.81% |
| adder_sum | fall | 52.82 | 51.51 | +1.97% | 67.97 | 71.73 | -5.63% |
| ci_path | rise | 133.4 | 132 | +0.28% | 525.6 | 537 | -2.21% |
| ci_path | fall | 167.5 | 174 | -1.48% | 468.1 | 470.7 | -0.59% |
| example | rise | 78.61 | 74.39 | +3.73% | 111.5 | 117.1 | -4.95% |
| example | fall | 39.63 | 39.78 | -0.11% | 135.1 | 138.8 | -2.85% |
| hold_short | rise | 16.91 | 16.72 | +0.34% | 54.95 | 57.27 | -4.17% |
| hold_short | fall | 16.43 | 15.76 | +1.67% | 40.02 | 42.65 | -6.57% |
| inverter_chain | rise | 21.38 | 19.63 | +2.77% | 61.35 | 65.44 | -6.46% |
| inverter_chain | fall | 18.15 | 15.45 | +5.27% | 49.16 | 53.07 | -7.62% |
| mux_select | rise | 34.37 | 36.51 | -1.75% | 129.3 | 128.7 | +0.56% |
| mux_select | fall | 95.5 | 93.75 | +3.25% | 52.83 | 56.69 | -7.17% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 16.43 | hold_short fall | 15.45 | inverter_chain fall | +1.90% |
| least hold slack | 40.02 | hold_short fall | 42.65 | hold_short fall | -6.57% |

### tt_025C_0v70

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 8febfd5d841b.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 3181 | 3141 | +1.25% | yes | 3174 |
| adder_carry | fall | 3054 | 3015 | +1.28% | yes | 3018 |
| adder_sum | rise | 469.7 | 468.4 | +0.30% | yes | 466.5 |
| adder_sum | fall | 299.3 | 304.4 | -1.67% | yes | 293.6 |
| ci_path | rise | 3297 | 3298 | -0.03% | yes | 3286 |
| ci_path | fall | 2913 | 2887 | +0.89% | yes | 2888 |
| example | rise | 483.3 | 502.6 | -3.85% | yes | 483.9 |
| example | fall | 576.8 | 581.3 | -0.78% | yes | 575.9 |
| hold_short | rise | 254.9 | 256 | -0.44% | yes | 253.6 |
| hold_short | fall | 178.9 | 181.2 | -1.24% | yes | 174.7 |
| inverter_chain | rise | 281.5 | 290 | -2.92% | yes | 282.9 |
| inverter_chain | fall | 219.6 | 232.3 | -5.45% | yes | 220 |
| mux_select | rise | 559.2 | 537.4 | +4.06% | yes | 536.5 |
| mux_select | fall | 234.7 | 244.1 | -3.86% | yes | 233.2 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 1014 | 1103 | -2.83% | 3244 | 3252 | -0.23% |
| adder_carry | fall | 858.7 | 901.7 | -1.43% | 3265 | 3239 | +0.88% |
| adder_sum | rise | 126.7 | 128.3 | -0.36% | 466.6 | 484.8 | -3.89% |
| adder_sum | fall | 218.2 | 210 | +2.70% | 310.3 | 327 | -5.47% |
| ci_path | rise | 849 | 895.2 | -1.40% | 3361 | 3414 | -1.61% |
| ci_path | fall | 950.7 | 996.8 | -1.60% | 3125 | 3101 | +0.80% |
| example | rise | 346.7 | 327.8 | +3.77% | 496.7 | 520.3 | -4.68% |
| example | fall | 175.5 | 178.2 | -0.46% | 597 | 613.1 | -2.76% |
| hold_short | rise | 73.4 | 73.13 | +0.10% | 257.3 | 264.6 | -2.86% |
| hold_short | fall | 77.25 | 73.58 | +2.03% | 183.8 | 194.2 | -5.71% |
| inverter_chain | rise | 91.27 | 83.45 | +2.70% | 284.3 | 300.2 | -5.46% |
| inverter_chain | fall | 81.93 | 72.18 | +4.20% | 224.2 | 240.4 | -7.00% |
| mux_select | rise | 152.3 | 165.2 | -2.41% | 574.5 | 566.7 | +1.45% |
| mux_select | fall | 415.4 | 406.6 | +3.58% | 241.8 | 252.7 | -4.48% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 73.4 | hold_short rise | 72.18 | inverter_chain fall | +0.52% |
| least hold slack | 183.8 | hold_short fall | 194.2 | hold_short fall | -5.71% |


## Signoff gate

The gate `signoff run signoff/library.toml` judged the published libraries, and the verdict field of its report is OPEN. Its last printed line is not stored.

| check | status |
|---|---|
| lock | pass |
| logic | pass |
| liberty | open |
| arcs | pass |
| reference | pass |
| spec | n/a |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

Corners published: tt_025C_1v80, tt_025C_1v60, tt_025C_1v40, tt_025C_1v20, tt_025C_1v10, tt_025C_1v00, tt_025C_0v90, tt_025C_0v80, tt_025C_0v70.

Corners left out: none.

Corners failed: none.
