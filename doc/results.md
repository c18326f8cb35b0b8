<!-- Written by `oglit results runs/default.toml`; edit its generator, oglit/results.py, rather than this file. -->
# Results of the default run

These are the results of run file `runs/default.toml` at OGLIT commit 41b91beb6088, simulated with ngspice-45. The file was written by `oglit results runs/default.toml` from the run's results, its publication and the signoff reports of the twin (oglit-library-internal) and the gate (oglit-library).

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
| tt_025C_1v80 | o311ai_2 | slew | 0.768 ns | 0.516 to 1.02 | Y: C1->Y when A3&B1 | cell_fall | 0.768, 2.086 | 0.1029 | 0.1056 | -2.59% |
| tt_025C_1v80 | mux4_1 | slew | 0.39 ns | 0.264 to 0.516 | X: S1->X when !A1&A3&S0 | fall_transition | 0.39, 3.268 | 0.07564 | 0.07322 | +3.31% |
| tt_025C_1v80 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 1.02, 68.02 | 0.2396 | 0.2463 | -2.70% |
| tt_025C_1v60 | o311ai_2 | slew | 1.863 ns | 1.252 to 2.474 | Y: C1->Y when A3&B1 | cell_fall | 1.863, 2.086 | 0.2046 | 0.211 | -3.02% |
| tt_025C_1v60 | fa_2 | slew | 0.9424 ns | 0.6332 to 1.252 | COUT: CIN->COUT when A&!B | fall_transition | 0.9424, 6.752 | 0.09839 | 0.09471 | +3.89% |
| tt_025C_1v60 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 2.474, 68.02 | 0.4884 | 0.5026 | -2.83% |
| tt_025C_1v40 | mux4_1 | slew | 1.282 ns | 0.8611 to 1.702 | X: S1->X when !A1&A3&S0 | fall_transition | 1.282, 3.268 | 0.1419 | 0.1349 | +5.20% |
| tt_025C_1v20 | fa_2 | slew | 4.222 ns | 2.837 to 5.607 | COUT: CIN->COUT when A&!B | fall_transition | 4.222, 6.752 | 0.2438 | 0.231 | +5.53% |
| tt_025C_1v10 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 8.425, 355.2 | 2.327 | 2.27 | +2.54% |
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
| tt_025C_1v80 | clkinv_8 | 8 | +0.88% | slew/A-Y/rise/between |
| tt_025C_1v80 | dfrtp_4 | 12 | -0.86% | delay/CLK-Q/rise/between |
| tt_025C_1v80 | dlygate4sd3_1 | 8 | -0.48% | delay/A-X/rise/between |
| tt_025C_1v80 | fa_2 | 204 | -4.08% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v80 | mux4_1 | 144 | +1.91% | delay/S0-X/rise/between |
| tt_025C_1v80 | o311ai_2 | 112 | -2.51% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v60 | clkinv_8 | 8 | +1.61% | slew/A-Y/fall/between |
| tt_025C_1v60 | dfrtp_4 | 12 | -1.98% | delay/RESET_B-Q/fall/between |
| tt_025C_1v60 | dlygate4sd3_1 | 8 | -0.57% | slew/A-X/fall/between |
| tt_025C_1v60 | fa_2 | 192 | -4.52% | delay/CIN-SUM@A&B/fall |
| tt_025C_1v60 | mux4_1 | 144 | -1.61% | delay/A2-X@!S0&S1/fall/between |
| tt_025C_1v60 | o311ai_2 | 112 | -4.13% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v40 | clkinv_8 | 8 | +1.99% | slew/A-Y/fall/between |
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
| tt_025C_1v00 | clkinv_8 | 8 | +2.28% | slew/A-Y/fall/between |
| tt_025C_1v00 | dfrtp_4 | 12 | +0.97% | delay/CLK-Q/rise |
| tt_025C_1v00 | dlygate4sd3_1 | 8 | -1.18% | slew/A-X/fall |
| tt_025C_1v00 | fa_2 | 192 | -3.96% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_1v00 | mux4_1 | 144 | -1.42% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v00 | o311ai_2 | 112 | +2.38% | slew/A3-Y@!A1&!A2&B1&C1/rise/between |
| tt_025C_0v90 | clkinv_8 | 8 | +0.85% | slew/A-Y/fall/between |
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
| tt_025C_0v70 | dfrtp_4 | slew/RESET_B-Q/fall/bend3 | 6.492 | 5% or 2 ps | 1 of 30 arcs items failed; worst slew/RESET_B-Q/fall/bend3: the table gives 5.332e+04 ps at slew 9164 ps (a straight ramp), load 357.7 fF; ngspice 5.007e+04 ps (+6.5%, allowed 2.5e+03 ps) from CLK=0 D=0 RESET_B=1 |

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

Signed error at tt_025C_0v70, table against ngspice, from run file `runs/default.toml` at commit 41b91beb6088.

![tt_025C_1v80: tables against the kit](kit_error.png)

Signed error at tt_025C_1v80, tables against the kit, from run file `runs/default.toml` at commit 41b91beb6088.

## Path timing

Each path case is timed by OpenSTA on the corner's internal library and simulated as a whole in one ngspice deck. The error is the STA arrival at the capture flop's D against the SPICE arrival, relative to the SPICE arrival, and the bound is 10%. `build/report/paths.csv` holds every stage's delay and slew beside the arrivals.

### tt_025C_1v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 1.169 | 1.153 | +1.36% | yes | 1.156 |
| adder_carry | fall | 1.47 | 1.44 | +2.09% | yes | 1.446 |
| adder_sum | rise | 1.119 | 1.08 | +3.60% | yes | 1.099 |
| adder_sum | fall | 0.7535 | 0.7336 | +2.71% | yes | 0.7297 |
| ci_path | rise | 1.397 | 1.389 | +0.61% | yes | 1.391 |
| ci_path | fall | 1.3 | 1.289 | +0.90% | yes | 1.285 |
| example | rise | 1.034 | 1.019 | +1.47% | yes | 1.027 |
| example | fall | 1.205 | 1.185 | +1.69% | yes | 1.188 |
| hold_short | rise | 0.5857 | 0.5669 | +3.32% | yes | 0.5683 |
| hold_short | fall | 0.4782 | 0.4666 | +2.49% | yes | 0.467 |
| inverter_chain | rise | 0.6946 | 0.6817 | +1.89% | yes | 0.6836 |
| inverter_chain | fall | 0.5886 | 0.5815 | +1.22% | yes | 0.5841 |
| mux_select | rise | 1.057 | 1.001 | +5.67% | yes | 1.017 |
| mux_select | fall | 0.6957 | 0.6848 | +1.59% | yes | 0.684 |

### tt_025C_1v60

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 1.561 | 1.542 | +1.23% | yes | 1.545 |
| adder_carry | fall | 1.981 | 1.944 | +1.91% | yes | 1.951 |
| adder_sum | rise | 1.477 | 1.431 | +3.22% | yes | 1.455 |
| adder_sum | fall | 0.9691 | 0.9424 | +2.83% | yes | 0.9409 |
| ci_path | rise | 1.884 | 1.873 | +0.55% | yes | 1.878 |
| ci_path | fall | 1.725 | 1.716 | +0.49% | yes | 1.709 |
| example | rise | 1.354 | 1.35 | +0.33% | yes | 1.347 |
| example | fall | 1.624 | 1.607 | +1.02% | yes | 1.607 |
| hold_short | rise | 0.7594 | 0.7389 | +2.78% | yes | 0.7406 |
| hold_short | fall | 0.6148 | 0.6006 | +2.36% | yes | 0.6014 |
| inverter_chain | rise | 0.8901 | 0.8813 | +1.00% | yes | 0.8795 |
| inverter_chain | fall | 0.7505 | 0.7453 | +0.69% | yes | 0.7461 |
| mux_select | rise | 1.429 | 1.365 | +4.72% | yes | 1.378 |
| mux_select | fall | 0.8922 | 0.8794 | +1.45% | yes | 0.877 |

### tt_025C_1v40

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 2.403 | 2.379 | +1.01% | yes | 2.382 |
| adder_carry | fall | 3.072 | 3.021 | +1.66% | yes | 3.029 |
| adder_sum | rise | 2.199 | 2.146 | +2.45% | yes | 2.176 |
| adder_sum | fall | 1.403 | 1.353 | +3.72% | yes | 1.362 |
| ci_path | rise | 2.93 | 2.92 | +0.34% | yes | 2.925 |
| ci_path | fall | 2.626 | 2.625 | +0.04% | yes | 2.609 |
| example | rise | 2.004 | 1.983 | +1.07% | yes | 1.995 |
| example | fall | 2.458 | 2.45 | +0.35% | yes | 2.442 |
| hold_short | rise | 1.109 | 1.087 | +2.01% | yes | 1.087 |
| hold_short | fall | 0.8875 | 0.8654 | +2.55% | yes | 0.8666 |
| inverter_chain | rise | 1.282 | 1.283 | -0.02% | yes | 1.27 |
| inverter_chain | fall | 1.073 | 1.07 | +0.31% | yes | 1.065 |
| mux_select | rise | 2.194 | 2.115 | +3.71% | yes | 2.121 |
| mux_select | fall | 1.277 | 1.252 | +2.04% | yes | 1.254 |

### tt_025C_1v20

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 5.027 | 4.992 | +0.71% | yes | 4.995 |
| adder_carry | fall | 6.315 | 6.225 | +1.44% | yes | 6.235 |
| adder_sum | rise | 4.078 | 4.019 | +1.48% | yes | 4.052 |
| adder_sum | fall | 2.506 | 2.422 | +3.49% | yes | 2.448 |
| ci_path | rise | 6.152 | 6.143 | +0.14% | yes | 6.136 |
| ci_path | fall | 5.334 | 5.345 | -0.21% | yes | 5.307 |
| example | rise | 3.733 | 3.706 | +0.73% | yes | 3.71 |
| example | fall | 4.644 | 4.654 | -0.21% | yes | 4.623 |
| hold_short | rise | 2.013 | 1.99 | +1.11% | yes | 1.982 |
| hold_short | fall | 1.581 | 1.545 | +2.31% | yes | 1.541 |
| inverter_chain | rise | 2.292 | 2.315 | -0.98% | yes | 2.273 |
| inverter_chain | fall | 1.898 | 1.904 | -0.30% | yes | 1.88 |
| mux_select | rise | 4.25 | 4.101 | +3.62% | yes | 4.106 |
| mux_select | fall | 2.239 | 2.207 | +1.49% | yes | 2.201 |

### tt_025C_1v10

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 9.425 | 9.369 | +0.60% | yes | 9.381 |
| adder_carry | fall | 11.34 | 11.19 | +1.36% | yes | 11.2 |
| adder_sum | rise | 6.455 | 6.389 | +1.03% | yes | 6.422 |
| adder_sum | fall | 3.901 | 3.792 | +2.88% | yes | 3.823 |
| ci_path | rise | 11.37 | 11.36 | +0.03% | yes | 11.33 |
| ci_path | fall | 9.645 | 9.658 | -0.14% | yes | 9.597 |
| example | rise | 5.982 | 6.031 | -0.83% | yes | 5.945 |
| example | fall | 7.437 | 7.468 | -0.42% | yes | 7.405 |
| hold_short | rise | 3.149 | 3.128 | +0.66% | yes | 3.106 |
| hold_short | fall | 2.45 | 2.401 | +2.03% | yes | 2.384 |
| inverter_chain | rise | 3.559 | 3.609 | -1.37% | yes | 3.534 |
| inverter_chain | fall | 2.938 | 2.958 | -0.71% | yes | 2.906 |
| mux_select | rise | 6.911 | 6.663 | +3.72% | yes | 6.672 |
| mux_select | fall | 3.42 | 3.406 | +0.41% | yes | 3.369 |

### tt_025C_1v00

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 24.65 | 24.49 | +0.64% | yes | 24.58 |
| adder_carry | fall | 27.36 | 27.01 | +1.28% | yes | 27.06 |
| adder_sum | rise | 12.2 | 12.12 | +0.68% | yes | 12.15 |
| adder_sum | fall | 7.333 | 7.119 | +3.00% | yes | 7.177 |
| ci_path | rise | 28.65 | 28.65 | -0.01% | yes | 28.55 |
| ci_path | fall | 23.88 | 23.85 | +0.13% | yes | 23.76 |
| example | rise | 11.64 | 11.78 | -1.14% | yes | 11.56 |
| example | fall | 14.27 | 14.35 | -0.55% | yes | 14.21 |
| hold_short | rise | 5.916 | 5.899 | +0.28% | yes | 5.841 |
| hold_short | fall | 4.561 | 4.466 | +2.13% | yes | 4.406 |
| inverter_chain | rise | 6.644 | 6.755 | -1.64% | yes | 6.606 |
| inverter_chain | fall | 5.486 | 5.535 | -0.89% | yes | 5.403 |
| mux_select | rise | 13.49 | 13 | +3.78% | yes | 13 |
| mux_select | fall | 6.225 | 6.226 | -0.02% | yes | 6.127 |

### tt_025C_0v90

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 94.82 | 94.06 | +0.81% | yes | 94.69 |
| adder_carry | fall | 97.07 | 95.84 | +1.29% | yes | 96.06 |
| adder_sum | rise | 30.56 | 30.38 | +0.56% | yes | 30.36 |
| adder_sum | fall | 18.66 | 18.22 | +2.42% | yes | 18.25 |
| ci_path | rise | 105.4 | 105.5 | -0.13% | yes | 105.1 |
| ci_path | fall | 87.84 | 87.36 | +0.54% | yes | 87.31 |
| example | rise | 30.45 | 31 | -1.77% | yes | 30.25 |
| example | fall | 36.41 | 36.58 | -0.45% | yes | 36.23 |
| hold_short | rise | 15.04 | 15.01 | +0.21% | yes | 14.83 |
| hold_short | fall | 11.35 | 11.19 | +1.45% | yes | 10.95 |
| inverter_chain | rise | 16.82 | 17.09 | -1.62% | yes | 16.71 |
| inverter_chain | fall | 13.81 | 14.07 | -1.80% | yes | 13.61 |
| mux_select | rise | 34.96 | 33.63 | +3.96% | yes | 33.63 |
| mux_select | fall | 15.06 | 15.24 | -1.21% | yes | 14.88 |

### tt_025C_0v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 481.9 | 477 | +1.03% | yes | 481.6 |
| adder_carry | fall | 475 | 468.7 | +1.36% | yes | 470.2 |
| adder_sum | rise | 108.1 | 107.3 | +0.73% | yes | 107.2 |
| adder_sum | fall | 67.69 | 66.78 | +1.36% | yes | 66.33 |
| ci_path | rise | 518.7 | 518.8 | -0.02% | yes | 517.3 |
| ci_path | fall | 442 | 438.2 | +0.87% | yes | 439 |
| example | rise | 110.5 | 113.1 | -2.31% | yes | 109.9 |
| example | fall | 131.2 | 131.6 | -0.36% | yes | 130.5 |
| hold_short | rise | 55.89 | 55.75 | +0.24% | yes | 55.11 |
| hold_short | fall | 40.46 | 40.14 | +0.80% | yes | 38.97 |
| inverter_chain | rise | 62.23 | 63.22 | -1.57% | yes | 61.88 |
| inverter_chain | fall | 49.85 | 51.25 | -2.72% | yes | 49.15 |
| mux_select | rise | 127.1 | 122 | +4.22% | yes | 122 |
| mux_select | fall | 52.89 | 53.75 | -1.62% | yes | 52.04 |

### tt_025C_0v70

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit 41b91beb6088.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 3182 | 3141 | +1.30% | yes | 3178 |
| adder_carry | fall | 3061 | 3015 | +1.54% | yes | 3030 |
| adder_sum | rise | 472.1 | 468.4 | +0.81% | yes | 467.9 |
| adder_sum | fall | 308.5 | 304.4 | +1.34% | yes | 299.5 |
| ci_path | rise | 3304 | 3298 | +0.19% | yes | 3293 |
| ci_path | fall | 2922 | 2887 | +1.22% | yes | 2899 |
| example | rise | 489.6 | 502.6 | -2.58% | yes | 485.9 |
| example | fall | 579.4 | 581.3 | -0.32% | yes | 576.9 |
| hold_short | rise | 256.7 | 256 | +0.27% | yes | 253.7 |
| hold_short | fall | 183.2 | 181.2 | +1.08% | yes | 174.7 |
| inverter_chain | rise | 285.2 | 290 | -1.64% | yes | 284.2 |
| inverter_chain | fall | 226 | 232.2 | -2.70% | yes | 221.3 |
| mux_select | rise | 561.1 | 537.4 | +4.40% | yes | 538.3 |
| mux_select | fall | 240.1 | 244.1 | -1.63% | yes | 235.5 |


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
