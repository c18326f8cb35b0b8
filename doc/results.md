<!-- Written by `oglit results runs/default.toml`; edit its generator, oglit/results.py, rather than this file. -->
# Results of the default run

These are the results of run file `runs/default.toml` at OGLIT commit ce7cb2e7816c, simulated with ngspice-45. The file was written by `oglit results runs/default.toml` from the run's results, its publication and the signoff reports of the twin (oglit-library-internal) and the gate (oglit-library).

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

Signed error at tt_025C_0v70, table against ngspice, from run file `runs/default.toml` at commit ce7cb2e7816c.

![tt_025C_1v80: tables against the kit](kit_error.png)

Signed error at tt_025C_1v80, tables against the kit, from run file `runs/default.toml` at commit ce7cb2e7816c.

## Path timing

Each path case is timed by OpenSTA on the corner's internal library and simulated as a whole in one ngspice deck. The error is the STA arrival at the capture flop's D against the SPICE arrival, relative to the SPICE arrival, and the bound is 10%. `build/report/paths.csv` holds every stage's delay and slew beside the arrivals.

### tt_025C_1v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | rise | 0.5757 | 0.5669 | +1.55% | yes | 0.5678 |
| hold_short | fall | 0.4707 | 0.4666 | +0.88% | yes | 0.4665 |
| inverter_chain | rise | 0.6768 | 0.6817 | -0.71% | yes | 0.678 |
| inverter_chain | fall | 0.5731 | 0.5815 | -1.45% | yes | 0.5782 |
| mux_select | rise | 1.045 | 1.001 | +4.47% | yes | 1.007 |
| mux_select | fall | 0.6834 | 0.6848 | -0.19% | yes | 0.675 |

### tt_025C_1v60

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | rise | 0.747 | 0.7389 | +1.11% | yes | 0.74 |
| hold_short | fall | 0.6048 | 0.6006 | +0.69% | yes | 0.6009 |
| inverter_chain | rise | 0.8685 | 0.8812 | -1.44% | yes | 0.8731 |
| inverter_chain | fall | 0.7306 | 0.7453 | -1.97% | yes | 0.7392 |
| mux_select | rise | 1.416 | 1.365 | +3.73% | yes | 1.368 |
| mux_select | fall | 0.877 | 0.8794 | -0.28% | yes | 0.8663 |

### tt_025C_1v40

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | fall | 0.8722 | 0.8654 | +0.79% | yes | 0.8658 |
| inverter_chain | rise | 1.254 | 1.283 | -2.26% | yes | 1.262 |
| inverter_chain | fall | 1.045 | 1.07 | -2.34% | yes | 1.056 |
| mux_select | rise | 2.176 | 2.115 | +2.90% | yes | 2.108 |
| mux_select | fall | 1.256 | 1.252 | +0.35% | yes | 1.24 |

### tt_025C_1v20

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | fall | 1.552 | 1.545 | +0.46% | yes | 1.54 |
| inverter_chain | rise | 2.247 | 2.315 | -2.92% | yes | 2.26 |
| inverter_chain | fall | 1.848 | 1.904 | -2.92% | yes | 1.866 |
| mux_select | rise | 4.224 | 4.101 | +2.99% | yes | 4.086 |
| mux_select | fall | 2.203 | 2.207 | -0.15% | yes | 2.178 |

### tt_025C_1v10

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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

### tt_025C_1v00

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | rise | 5.858 | 5.899 | -0.70% | yes | 5.839 |
| hold_short | fall | 4.469 | 4.466 | +0.09% | yes | 4.404 |
| inverter_chain | rise | 6.536 | 6.755 | -3.24% | yes | 6.572 |
| inverter_chain | fall | 5.339 | 5.536 | -3.55% | yes | 5.367 |
| mux_select | rise | 13.43 | 13 | +3.33% | yes | 12.95 |
| mux_select | fall | 6.118 | 6.226 | -1.74% | yes | 6.067 |

### tt_025C_0v90

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | rise | 14.91 | 15.01 | -0.64% | yes | 14.83 |
| hold_short | fall | 11.11 | 11.19 | -0.67% | yes | 10.94 |
| inverter_chain | rise | 16.57 | 17.09 | -3.04% | yes | 16.63 |
| inverter_chain | fall | 13.44 | 14.07 | -4.42% | yes | 13.53 |
| mux_select | rise | 34.83 | 33.63 | +3.58% | yes | 33.51 |
| mux_select | fall | 14.78 | 15.24 | -3.04% | yes | 14.73 |

### tt_025C_0v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | rise | 55.46 | 55.75 | -0.51% | yes | 55.09 |
| hold_short | fall | 39.63 | 40.14 | -1.26% | yes | 38.96 |
| inverter_chain | rise | 61.41 | 63.21 | -2.85% | yes | 61.6 |
| inverter_chain | fall | 48.57 | 51.27 | -5.25% | yes | 48.87 |
| mux_select | rise | 126.7 | 122 | +3.85% | yes | 121.6 |
| mux_select | fall | 51.67 | 53.75 | -3.86% | yes | 51.5 |

### tt_025C_0v70

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit ce7cb2e7816c.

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
| hold_short | fall | 178.9 | 181.2 | -1.26% | yes | 174.7 |
| inverter_chain | rise | 281.5 | 290 | -2.92% | yes | 282.9 |
| inverter_chain | fall | 219.6 | 232.3 | -5.45% | yes | 220 |
| mux_select | rise | 559.2 | 537.4 | +4.06% | yes | 536.5 |
| mux_select | fall | 234.7 | 244.1 | -3.86% | yes | 233.2 |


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
