<!-- Written by `oglit results runs/default.toml`; edit its generator, oglit/results.py, rather than this file. -->
# Results of the default run

These are the results of run file `runs/default.toml` at OGLIT commit fc7e10e65a03, simulated with ngspice-45. The file was written by `oglit results runs/default.toml` from the run's results, its publication and the signoff reports of the twin (oglit-library-internal) and the gate (oglit-library).

## Supplies

The worst arc error is the signed error, of largest magnitude, of a delay or slew figure of the twin's `arcs` check against the span that ngspice measured (user guide, section Error histograms).

| corner | supply (V) | FO4 (ps) | slew axis (ns) | added above (ns) | interior points | worst arc error | library |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.80 | 122.98 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 1.02 | none | 6 | -4.08% (fa_2, delay/CIN-SUM@A&B/fall/between) | published |
| tt_025C_1v60 | 1.60 | 150.91 | 0.03436, 0.05399, 0.09326, 0.1693, 0.324, 0.6332, 1.252, 2.474 | 2.474 | 8 | -4.52% (fa_2, delay/CIN-SUM@A&B/fall) | published |
| tt_025C_1v40 | 1.40 | 205.23 | 0.04672, 0.07342, 0.1268, 0.2303, 0.4405, 0.8611, 1.702, 3.365 | 3.365 | 8 | +4.41% (o311ai_2, delay/B1-Y/fall/between) | published |
| tt_025C_1v20 | 1.20 | 342.01 | 0.07787, 0.1224, 0.2114, 0.3838, 0.7342, 1.435, 2.837, 5.607 | 5.607 | 8 | +4.24% (o311ai_2, slew/B1-Y/fall/between) | published |
| tt_025C_1v10 | 1.10 | 513.87 | 0.117, 0.1838, 0.3176, 0.5766, 1.103, 2.156, 4.262, 8.425 | 8.425 | 8 | -4.68% (fa_2, delay/CIN-SUM@A&B/fall/between) | published |
| tt_025C_1v00 | 1.00 | 941.51 | 0.2144, 0.3368, 0.5818, 1.056, 2.021, 3.95, 7.809, 15.44 | 15.44 | 9 | -3.96% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v90 | 0.90 | 2397.17 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 10.06, 19.88, 39.3, 77.69 | 39.3, 77.69 | 14 | -4.72% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v80 | 0.80 | 8863.25 | 2.018, 3.171, 5.477, 9.945, 19.03, 37.19, 73.51, 145.3, 287.2 | 145.3, 287.2 | 17 | -4.97% (fa_2, slew/CIN-COUT@A&!B/fall/between) | published |
| tt_025C_0v70 | 0.70 | 40249.60 | 9.164, 14.4, 24.87, 45.16, 86.4, 168.9, 333.8, 659.9 | 659.9 | 12 | +6.48% (dfrtp_4, slew/RESET_B-Q/fall/bend3) | published |

## Interior points

An interior point was added where the bilinear value between two points missed ngspice by more than half the arc bound. The error is that of the probe arc before the point was added.

| corner | cell | axis | point | between | probe arc | table | at slew (ns), load (fF) | table (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | o311ai_2 | slew | 0.39 ns | 0.264 to 0.516 | Y: C1->Y when A3&B1 | cell_fall | 0.39, 19.61 | 0.2054 | 0.2114 | -2.80% |
| tt_025C_1v80 | o311ai_2 | slew | 0.768 ns | 0.516 to 1.02 | Y: C1->Y when A3&B1 | cell_fall | 0.768, 8.969 | 0.1758 | 0.1819 | -3.32% |
| tt_025C_1v80 | mux4_1 | slew | 0.39 ns | 0.264 to 0.516 | X: S1->X when !A1&A3&S0 | fall_transition | 0.39, 3.268 | 0.07564 | 0.07322 | +3.31% |
| tt_025C_1v80 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 0.39, 68.02 | 0.1676 | 0.1744 | -3.91% |
| tt_025C_1v80 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | cell_fall | 0.768, 162.5 | 0.3452 | 0.3589 | -3.80% |
| tt_025C_1v80 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | cell_fall | 0.768, 355.2 | 0.527 | 0.5422 | -2.81% |
| tt_025C_1v60 | o311ai_2 | slew | 0.4786 ns | 0.324 to 0.6332 | Y: C1->Y when A3&B1 | cell_fall | 0.4786, 19.61 | 0.2785 | 0.2857 | -2.52% |
| tt_025C_1v60 | o311ai_2 | slew | 0.9424 ns | 0.6332 to 1.252 | Y: C1->Y when A3&B1 | cell_fall | 0.9424, 8.969 | 0.2724 | 0.2806 | -2.94% |
| tt_025C_1v60 | o311ai_2 | slew | 1.863 ns | 1.252 to 2.474 | Y: C1->Y when A3&B1 | cell_fall | 1.863, 19.61 | 0.4898 | 0.507 | -3.40% |
| tt_025C_1v60 | fa_2 | slew | 0.9424 ns | 0.6332 to 1.252 | COUT: CIN->COUT when A&!B | fall_transition | 0.9424, 6.752 | 0.09839 | 0.09471 | +3.89% |
| tt_025C_1v60 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 0.9424, 68.02 | 0.3171 | 0.33 | -3.91% |
| tt_025C_1v60 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | cell_fall | 1.863, 162.5 | 0.6541 | 0.6794 | -3.73% |
| tt_025C_1v60 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | cell_fall | 1.863, 355.2 | 0.9521 | 0.9835 | -3.20% |
| tt_025C_1v60 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | rise_transition | 1.863, 740.6 | 1.047 | 1.019 | +2.80% |
| tt_025C_1v40 | o311ai_2 | slew | 0.6508 ns | 0.4405 to 0.8611 | Y: C1->Y when A3&B1 | rise_transition | 0.6508, 19.61 | 0.2886 | 0.2806 | +2.82% |
| tt_025C_1v40 | o311ai_2 | slew | 1.282 ns | 0.8611 to 1.702 | Y: C1->Y when A3&B1 | rise_transition | 1.282, 40.88 | 0.5505 | 0.5341 | +3.06% |
| tt_025C_1v40 | o311ai_2 | slew | 2.533 ns | 1.702 to 3.365 | Y: C1->Y when A3&B1 | cell_fall | 2.533, 8.969 | 0.6571 | 0.6757 | -2.76% |
| tt_025C_1v40 | mux4_1 | slew | 1.282 ns | 0.8611 to 1.702 | X: S1->X when !A1&A3&S0 | fall_transition | 1.282, 3.268 | 0.1419 | 0.1349 | +5.20% |
| tt_025C_1v40 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | cell_fall | 2.533, 68.02 | 0.7779 | 0.8068 | -3.58% |
| tt_025C_1v40 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | rise_transition | 0.6508, 162.5 | 0.3306 | 0.32 | +3.31% |
| tt_025C_1v40 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 1.282, 355.2 | 0.6904 | 0.67 | +3.04% |
| tt_025C_1v40 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | rise_transition | 2.533, 740.6 | 1.409 | 1.369 | +2.89% |
| tt_025C_1v20 | o311ai_2 | slew | 1.085 ns | 0.7342 to 1.435 | Y: C1->Y when A3&B1 | rise_transition | 1.085, 8.969 | 0.3277 | 0.3177 | +3.15% |
| tt_025C_1v20 | o311ai_2 | slew | 2.136 ns | 1.435 to 2.837 | Y: C1->Y when A3&B1 | rise_transition | 2.136, 19.61 | 0.6153 | 0.5968 | +3.09% |
| tt_025C_1v20 | o311ai_2 | slew | 4.222 ns | 2.837 to 5.607 | Y: C1->Y when A3&B1 | rise_transition | 4.222, 40.88 | 1.192 | 1.159 | +2.90% |
| tt_025C_1v20 | fa_2 | slew | 4.222 ns | 2.837 to 5.607 | COUT: CIN->COUT when A&!B | fall_transition | 4.222, 6.752 | 0.2438 | 0.231 | +5.53% |
| tt_025C_1v20 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | rise_transition | 1.085, 68.02 | 0.3169 | 0.3054 | +3.75% |
| tt_025C_1v20 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | rise_transition | 2.136, 162.5 | 0.6777 | 0.6517 | +3.99% |
| tt_025C_1v20 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 4.222, 355.2 | 1.404 | 1.351 | +3.90% |
| tt_025C_1v20 | clkinv_8 | slew | 4.222 ns | 2.837 to 5.607 | Y: A->Y when always | fall_transition | 4.222, 740.6 | 1.71 | 1.659 | +3.07% |
| tt_025C_1v10 | o311ai_2 | slew | 1.63 ns | 1.103 to 2.156 | Y: C1->Y when A3&B1 | rise_transition | 1.63, 5.423 | 0.4087 | 0.3986 | +2.54% |
| tt_025C_1v10 | o311ai_2 | slew | 3.209 ns | 2.156 to 4.262 | Y: C1->Y when A3&B1 | rise_transition | 3.209, 12.51 | 0.7637 | 0.7443 | +2.60% |
| tt_025C_1v10 | o311ai_2 | slew | 6.343 ns | 4.262 to 8.425 | Y: C1->Y when A3&B1 | rise_transition | 6.343, 40.88 | 1.771 | 1.703 | +3.97% |
| tt_025C_1v10 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | fall_transition | 0.8398, 68.02 | 0.2523 | 0.2451 | +2.93% |
| tt_025C_1v10 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | fall_transition | 1.63, 162.5 | 0.5391 | 0.5216 | +3.37% |
| tt_025C_1v10 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | fall_transition | 3.209, 355.2 | 1.119 | 1.081 | +3.44% |
| tt_025C_1v10 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | fall_transition | 6.343, 740.6 | 2.274 | 2.198 | +3.44% |
| tt_025C_1v10 | clkinv_8 | slew | 3.209 ns | 2.156 to 4.262 | Y: A->Y when always | rise_transition | 3.209, 98.24 | 0.7741 | 0.7549 | +2.54% |
| tt_025C_1v00 | o311ai_2 | slew | 2.986 ns | 2.021 to 3.95 | Y: B1->Y when A3&C1 | rise_transition | 2.986, 2.086 | 0.5958 | 0.5769 | +3.28% |
| tt_025C_1v00 | o311ai_2 | slew | 5.88 ns | 3.95 to 7.809 | Y: B1->Y when A3&C1 | rise_transition | 5.88, 5.423 | 1.083 | 1.052 | +2.94% |
| tt_025C_1v00 | o311ai_2 | slew | 11.62 ns | 7.809 to 15.44 | Y: B1->Y when A3&C1 | rise_transition | 11.62, 26.7 | 2.614 | 2.542 | +2.84% |
| tt_025C_1v00 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | fall_transition | 1.539, 68.02 | 0.3945 | 0.382 | +3.27% |
| tt_025C_1v00 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | fall_transition | 2.986, 162.5 | 0.8402 | 0.8096 | +3.79% |
| tt_025C_1v00 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | fall_transition | 5.88, 355.2 | 1.74 | 1.675 | +3.88% |
| tt_025C_1v00 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | fall_transition | 11.62, 740.6 | 3.532 | 3.399 | +3.90% |
| tt_025C_1v00 | clkinv_8 | slew | 2.986 ns | 2.021 to 3.95 | Y: A->Y when always | rise_transition | 2.986, 37.79 | 0.6465 | 0.6279 | +2.96% |
| tt_025C_1v00 | clkinv_8 | slew | 5.88 ns | 3.95 to 7.809 | Y: A->Y when always | rise_transition | 5.88, 98.24 | 1.405 | 1.368 | +2.70% |
| tt_025C_0v90 | o311ai_2 | slew | 3.918 ns | 2.69 to 5.146 | Y: C1->Y when A3&B1 | fall_transition | 3.918, 8.969 | 1.089 | 1.062 | +2.55% |
| tt_025C_0v90 | o311ai_2 | slew | 7.602 ns | 5.146 to 10.06 | Y: C1->Y when A3&B1 | rise_transition | 7.602, 2.086 | 1.634 | 1.583 | +3.25% |
| tt_025C_0v90 | o311ai_2 | slew | 14.97 ns | 10.06 to 19.88 | Y: C1->Y when A3&B1 | rise_transition | 14.97, 5.423 | 2.977 | 2.875 | +3.55% |
| tt_025C_0v90 | o311ai_2 | slew | 29.59 ns | 19.88 to 39.3 | Y: C1->Y when A3&B1 | rise_transition | 29.59, 26.7 | 7.103 | 6.907 | +2.83% |
| tt_025C_0v90 | o311ai_2 | slew | 58.49 ns | 39.3 to 77.69 | Y: C1->Y when A3&B1 | rise_transition | 58.49, 55.07 | 13.86 | 13.48 | +2.84% |
| tt_025C_0v90 | fa_2 | slew | 58.49 ns | 39.3 to 77.69 | COUT: CIN->COUT when !A&B | fall_transition | 58.49, 40.51 | 2.549 | 2.386 | +6.81% |
| tt_025C_0v90 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | rise_transition | 10.06, 68.02 | 2.639 | 2.561 | +3.04% |
| tt_025C_0v90 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | rise_transition | 39.3, 162.5 | 8.251 | 7.985 | +3.34% |
| tt_025C_0v90 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | fall_transition | 14.97, 355.2 | 3.62 | 3.474 | +4.18% |
| tt_025C_0v90 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | fall_transition | 29.59, 740.6 | 7.328 | 7.029 | +4.25% |
| tt_025C_0v90 | clkinv_8 | slew | 7.602 ns | 5.146 to 10.06 | Y: A->Y when always | rise_transition | 7.602, 37.79 | 1.72 | 1.67 | +3.02% |
| tt_025C_0v90 | clkinv_8 | slew | 14.97 ns | 10.06 to 19.88 | Y: A->Y when always | fall_transition | 14.97, 740.6 | 5.724 | 5.537 | +3.38% |
| tt_025C_0v90 | clkinv_8 | slew | 29.59 ns | 19.88 to 39.3 | Y: A->Y when always | rise_transition | 29.59, 98.24 | 5.917 | 5.773 | +2.50% |
| tt_025C_0v90 | clkinv_8 | slew | 58.49 ns | 39.3 to 77.69 | Y: A->Y when always | rise_transition | 58.49, 740.6 | 23.41 | 22.7 | +3.13% |
| tt_025C_0v80 | o311ai_2 | slew | 7.711 ns | 5.477 to 9.945 | Y: C1->Y when A3&B1 | fall_transition | 7.711, 3.754 | 1.95 | 1.902 | +2.51% |
| tt_025C_0v80 | o311ai_2 | slew | 14.49 ns | 9.945 to 19.03 | Y: C1->Y when A3&B1 | fall_transition | 14.49, 19.61 | 4.898 | 4.758 | +2.94% |
| tt_025C_0v80 | o311ai_2 | slew | 28.11 ns | 19.03 to 37.19 | Y: C1->Y when A3&B1 | fall_transition | 28.11, 40.88 | 9.333 | 9.027 | +3.39% |
| tt_025C_0v80 | o311ai_2 | slew | 55.35 ns | 37.19 to 73.51 | Y: C1->Y when A3&B1 | rise_transition | 55.35, 5.423 | 11.78 | 11.4 | +3.37% |
| tt_025C_0v80 | o311ai_2 | slew | 109.4 ns | 73.51 to 145.3 | Y: C1->Y when A3&B1 | rise_transition | 109.4, 12.51 | 23.09 | 22.46 | +2.79% |
| tt_025C_0v80 | o311ai_2 | slew | 216.3 ns | 145.3 to 287.2 | Y: C1->Y when A3&B1 | rise_transition | 216.3, 55.07 | 55.2 | 53.74 | +2.72% |
| tt_025C_0v80 | fa_2 | slew | 216.3 ns | 145.3 to 287.2 | COUT: B->COUT when !A&CIN | fall_transition | 216.3, 40.51 | 8.824 | 8.206 | +7.53% |
| tt_025C_0v80 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | fall_transition | 9.945, 68.02 | 2.068 | 2.006 | +3.09% |
| tt_025C_0v80 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | rise_transition | 145.3, 162.5 | 32.61 | 31.51 | +3.46% |
| tt_025C_0v80 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 287.2, 355.2 | 66.34 | 64.19 | +3.34% |
| tt_025C_0v80 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | fall_transition | 73.51, 740.6 | 18.27 | 17.82 | +2.53% |
| tt_025C_0v80 | clkinv_8 | slew | 7.711 ns | 5.477 to 9.945 | Y: A->Y when always | fall_transition | 7.711, 37.79 | 1.412 | 1.377 | +2.57% |
| tt_025C_0v80 | clkinv_8 | slew | 14.49 ns | 9.945 to 19.03 | Y: A->Y when always | fall_transition | 14.49, 98.24 | 2.982 | 2.906 | +2.61% |
| tt_025C_0v80 | clkinv_8 | slew | 28.11 ns | 19.03 to 37.19 | Y: A->Y when always | rise_transition | 28.11, 37.79 | 6.878 | 6.684 | +2.90% |
| tt_025C_0v80 | clkinv_8 | slew | 55.35 ns | 37.19 to 73.51 | Y: A->Y when always | rise_transition | 55.35, 98.24 | 15.13 | 14.74 | +2.61% |
| tt_025C_0v80 | clkinv_8 | slew | 109.4 ns | 73.51 to 145.3 | Y: A->Y when always | rise_transition | 109.4, 98.24 | 23.3 | 22.67 | +2.76% |
| tt_025C_0v80 | clkinv_8 | slew | 216.3 ns | 145.3 to 287.2 | Y: A->Y when always | rise_transition | 216.3, 226.7 | 47.8 | 46.41 | +3.00% |
| tt_025C_0v70 | o311ai_2 | slew | 35.02 ns | 24.87 to 45.16 | Y: C1->Y when A3&B1 | fall_transition | 35.02, 3.754 | 8.957 | 8.728 | +2.63% |
| tt_025C_0v70 | o311ai_2 | slew | 65.78 ns | 45.16 to 86.4 | Y: C1->Y when A3&B1 | fall_transition | 65.78, 19.61 | 22.64 | 22.02 | +2.86% |
| tt_025C_0v70 | o311ai_2 | slew | 127.6 ns | 86.4 to 168.9 | Y: C1->Y when A3&B1 | fall_transition | 127.6, 40.88 | 43.03 | 41.61 | +3.40% |
| tt_025C_0v70 | o311ai_2 | slew | 251.3 ns | 168.9 to 333.8 | Y: C1->Y when A3&B1 | rise_transition | 251.3, 5.423 | 54.84 | 53.21 | +3.07% |
| tt_025C_0v70 | o311ai_2 | slew | 496.9 ns | 333.8 to 659.9 | Y: C1->Y when A3&B1 | rise_transition | 496.9, 26.7 | 131.5 | 128.2 | +2.54% |
| tt_025C_0v70 | clkinv_8 | load | 68.02 fF | 37.79 to 98.24 | Y: A->Y when always | fall_transition | 45.16, 68.02 | 9.298 | 9.023 | +3.05% |
| tt_025C_0v70 | clkinv_8 | load | 162.5 fF | 98.24 to 226.7 | Y: A->Y when always | rise_transition | 659.9, 162.5 | 150.5 | 146.2 | +2.96% |
| tt_025C_0v70 | clkinv_8 | load | 355.2 fF | 226.7 to 483.7 | Y: A->Y when always | rise_transition | 496.9, 355.2 | 212.4 | 205.8 | +3.21% |
| tt_025C_0v70 | clkinv_8 | load | 740.6 fF | 483.7 to 997.6 | Y: A->Y when always | fall_transition | 496.9, 740.6 | 103.3 | 98.25 | +5.12% |
| tt_025C_0v70 | clkinv_8 | slew | 35.02 ns | 24.87 to 45.16 | Y: A->Y when always | fall_transition | 35.02, 37.79 | 6.269 | 6.115 | +2.52% |
| tt_025C_0v70 | clkinv_8 | slew | 65.78 ns | 45.16 to 86.4 | Y: A->Y when always | fall_transition | 65.78, 98.24 | 13.34 | 13.01 | +2.55% |
| tt_025C_0v70 | clkinv_8 | slew | 127.6 ns | 86.4 to 168.9 | Y: A->Y when always | rise_transition | 127.6, 37.79 | 31.96 | 31.12 | +2.70% |

These cells have a slew axis of their own:

| corner | cell | slew axis (ns) |
|---|---|---|
| tt_025C_1v80 | mux4_1 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.39, 0.516, 1.02 |
| tt_025C_1v80 | o311ai_2 | 0.028, 0.044, 0.076, 0.138, 0.264, 0.39, 0.516, 0.768, 1.02 |
| tt_025C_1v60 | fa_2 | 0.03436, 0.05399, 0.09326, 0.1693, 0.324, 0.6332, 0.9424, 1.252, 2.474 |
| tt_025C_1v60 | o311ai_2 | 0.03436, 0.05399, 0.09326, 0.1693, 0.324, 0.4786, 0.6332, 0.9424, 1.252, 1.863, 2.474 |
| tt_025C_1v40 | mux4_1 | 0.04672, 0.07342, 0.1268, 0.2303, 0.4405, 0.8611, 1.282, 1.702, 3.365 |
| tt_025C_1v40 | o311ai_2 | 0.04672, 0.07342, 0.1268, 0.2303, 0.4405, 0.6508, 0.8611, 1.282, 1.702, 2.533, 3.365 |
| tt_025C_1v20 | clkinv_8 | 0.07787, 0.1224, 0.2114, 0.3838, 0.7342, 1.435, 2.837, 4.222, 5.607 |
| tt_025C_1v20 | fa_2 | 0.07787, 0.1224, 0.2114, 0.3838, 0.7342, 1.435, 2.837, 4.222, 5.607 |
| tt_025C_1v20 | o311ai_2 | 0.07787, 0.1224, 0.2114, 0.3838, 0.7342, 1.085, 1.435, 2.136, 2.837, 4.222, 5.607 |
| tt_025C_1v10 | clkinv_8 | 0.117, 0.1838, 0.3176, 0.5766, 1.103, 2.156, 3.209, 4.262, 8.425 |
| tt_025C_1v10 | o311ai_2 | 0.117, 0.1838, 0.3176, 0.5766, 1.103, 1.63, 2.156, 3.209, 4.262, 6.343, 8.425 |
| tt_025C_1v00 | clkinv_8 | 0.2144, 0.3368, 0.5818, 1.056, 2.021, 2.986, 3.95, 5.88, 7.809, 15.44 |
| tt_025C_1v00 | o311ai_2 | 0.2144, 0.3368, 0.5818, 1.056, 2.021, 2.986, 3.95, 5.88, 7.809, 11.62, 15.44 |
| tt_025C_0v90 | clkinv_8 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 7.602, 10.06, 14.97, 19.88, 29.59, 39.3, 58.49, 77.69 |
| tt_025C_0v90 | fa_2 | 0.5458, 0.8576, 1.481, 2.69, 5.146, 10.06, 19.88, 39.3, 58.49, 77.69 |
| tt_025C_0v90 | o311ai_2 | 0.5458, 0.8576, 1.481, 2.69, 3.918, 5.146, 7.602, 10.06, 14.97, 19.88, 29.59, 39.3, 58.49, 77.69 |
| tt_025C_0v80 | clkinv_8 | 2.018, 3.171, 5.477, 7.711, 9.945, 14.49, 19.03, 28.11, 37.19, 55.35, 73.51, 109.4, 145.3, 216.3, 287.2 |
| tt_025C_0v80 | fa_2 | 2.018, 3.171, 5.477, 9.945, 19.03, 37.19, 73.51, 145.3, 216.3, 287.2 |
| tt_025C_0v80 | o311ai_2 | 2.018, 3.171, 5.477, 7.711, 9.945, 14.49, 19.03, 28.11, 37.19, 55.35, 73.51, 109.4, 145.3, 216.3, 287.2 |
| tt_025C_0v70 | clkinv_8 | 9.164, 14.4, 24.87, 35.02, 45.16, 65.78, 86.4, 127.6, 168.9, 333.8, 659.9 |
| tt_025C_0v70 | o311ai_2 | 9.164, 14.4, 24.87, 35.02, 45.16, 65.78, 86.4, 127.6, 168.9, 251.3, 333.8, 496.9, 659.9 |

## Arc error by cell

| corner | cell | figures | worst arc error | item |
|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | 8 | +0.91% | slew/A-Y/rise/between |
| tt_025C_1v80 | dfrtp_4 | 12 | -0.86% | delay/CLK-Q/rise/between |
| tt_025C_1v80 | dlygate4sd3_1 | 8 | -0.48% | delay/A-X/rise/between |
| tt_025C_1v80 | fa_2 | 204 | -4.08% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v80 | mux4_1 | 144 | +1.91% | delay/S0-X/rise/between |
| tt_025C_1v80 | o311ai_2 | 112 | -3.51% | delay/A1-Y@!A2&!A3&B1&C1/rise |
| tt_025C_1v60 | clkinv_8 | 8 | -0.49% | slew/A-Y/rise |
| tt_025C_1v60 | dfrtp_4 | 12 | -1.98% | delay/RESET_B-Q/fall/between |
| tt_025C_1v60 | dlygate4sd3_1 | 8 | -0.57% | slew/A-X/fall/between |
| tt_025C_1v60 | fa_2 | 192 | -4.52% | delay/CIN-SUM@A&B/fall |
| tt_025C_1v60 | mux4_1 | 144 | -1.61% | delay/A2-X@!S0&S1/fall/between |
| tt_025C_1v60 | o311ai_2 | 112 | -4.14% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v40 | clkinv_8 | 8 | -1.67% | delay/A-Y/fall/between |
| tt_025C_1v40 | dfrtp_4 | 12 | -1.43% | slew/RESET_B-Q/fall/between |
| tt_025C_1v40 | dlygate4sd3_1 | 8 | -0.90% | slew/A-X/fall/between |
| tt_025C_1v40 | fa_2 | 192 | +3.67% | delay/B-SUM@!A&CIN/rise |
| tt_025C_1v40 | mux4_1 | 144 | +1.97% | delay/S0-X/fall |
| tt_025C_1v40 | o311ai_2 | 112 | +4.41% | delay/B1-Y/fall/between |
| tt_025C_1v20 | clkinv_8 | 8 | +1.84% | slew/A-Y/rise/between |
| tt_025C_1v20 | dfrtp_4 | 12 | -0.55% | delay/CLK-Q/fall/between |
| tt_025C_1v20 | dlygate4sd3_1 | 8 | -0.90% | slew/A-X/fall/between |
| tt_025C_1v20 | fa_2 | 192 | +3.19% | delay/B-SUM@!A&CIN/rise/between |
| tt_025C_1v20 | mux4_1 | 144 | +2.65% | slew/S1-X@!A1&A3&S0/fall/between |
| tt_025C_1v20 | o311ai_2 | 112 | +4.24% | slew/B1-Y/fall/between |
| tt_025C_1v10 | clkinv_8 | 8 | +0.77% | slew/A-Y/fall/between |
| tt_025C_1v10 | dfrtp_4 | 12 | -2.07% | slew/RESET_B-Q/fall/between |
| tt_025C_1v10 | dlygate4sd3_1 | 8 | -0.76% | slew/A-X/fall/between |
| tt_025C_1v10 | fa_2 | 192 | -4.68% | delay/CIN-SUM@A&B/fall/between |
| tt_025C_1v10 | mux4_1 | 144 | -1.43% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v10 | o311ai_2 | 112 | -3.81% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_1v00 | clkinv_8 | 8 | +2.84% | slew/A-Y/rise/between |
| tt_025C_1v00 | dfrtp_4 | 12 | +0.97% | delay/CLK-Q/rise |
| tt_025C_1v00 | dlygate4sd3_1 | 8 | -1.18% | slew/A-X/fall |
| tt_025C_1v00 | fa_2 | 192 | -3.96% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_1v00 | mux4_1 | 144 | -1.42% | slew/S0-X@!A2&A3&S1/fall/between |
| tt_025C_1v00 | o311ai_2 | 112 | -2.49% | delay/A1-Y@!A2&!A3&B1&C1/rise/between |
| tt_025C_0v90 | clkinv_8 | 8 | -2.25% | slew/A-Y/fall/between |
| tt_025C_0v90 | dfrtp_4 | 12 | +1.88% | delay/CLK-Q/rise |
| tt_025C_0v90 | dlygate4sd3_1 | 8 | -1.43% | slew/A-X/fall/between |
| tt_025C_0v90 | fa_2 | 192 | -4.72% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v90 | mux4_1 | 144 | +3.14% | delay/S0-X/fall/between |
| tt_025C_0v90 | o311ai_2 | 112 | +4.28% | delay/C1-Y/fall |
| tt_025C_0v80 | clkinv_8 | 8 | -0.45% | slew/A-Y/fall |
| tt_025C_0v80 | dfrtp_4 | 18 | -2.46% | delay/RESET_B-Q/fall/bend3 |
| tt_025C_0v80 | dlygate4sd3_1 | 8 | -1.27% | slew/A-X/fall/between |
| tt_025C_0v80 | fa_2 | 192 | -4.97% | slew/CIN-COUT@A&!B/fall/between |
| tt_025C_0v80 | mux4_1 | 144 | +3.01% | slew/S1-X/fall/between |
| tt_025C_0v80 | o311ai_2 | 112 | +4.17% | delay/B1-Y/fall |
| tt_025C_0v70 | clkinv_8 | 8 | +0.82% | slew/A-Y/rise/between |
| tt_025C_0v70 | dfrtp_4 | 18 | +6.48% | slew/RESET_B-Q/fall/bend3 |
| tt_025C_0v70 | dlygate4sd3_1 | 8 | -1.20% | slew/A-X/fall/between |
| tt_025C_0v70 | fa_2 | 192 | +3.40% | delay/CIN-SUM@!A&B/rise |
| tt_025C_0v70 | mux4_1 | 144 | +3.43% | delay/S0-X/rise |
| tt_025C_0v70 | o311ai_2 | 112 | -3.46% | delay/A1-Y@!A2&!A3&B1&C1/rise |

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
| tt_025C_0v70 | dfrtp_4 | slew/RESET_B-Q/fall/bend3 | 6.484 | 5% or 2 ps | 1 of 30 arcs items failed; worst slew/RESET_B-Q/fall/bend3: the table gives 5.332e+04 ps at slew 9164 ps (a straight ramp), load 357.7 fF; ngspice 5.007e+04 ps (+6.5%, allowed 2.5e+03 ps) from CLK=0 D=0 RESET_B=1 |
| tt_025C_0v70 | dlygate4sd3_1 | capacitance/A |  | 5% or 2 ps | 1 of 9 arcs items failed; worst capacitance/A: fall_capacitance is 1.165 fF; charge over swing in ngspice is 1.629 to 1.63 fF |

Every cell and arc of the run was characterised.

## Kit comparison

The kit median is the median signed error of the tables against the kit's own, where the kit ships the corner.

| corner | kit median, signoff (extracted) | kit median, histograms |
|---|---|---|
| tt_025C_1v80 | 5.32% | +1.60% |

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

Signed error at tt_025C_0v70, table against ngspice, from run file `runs/default.toml` at commit fc7e10e65a03.

![tt_025C_1v80: tables against the kit](kit_error.png)

Signed error at tt_025C_1v80, tables against the kit, from run file `runs/default.toml` at commit fc7e10e65a03.

## Path timing

Each path case is timed by OpenSTA on the corner's internal library and simulated as a whole in one ngspice deck. The arrival error is the STA arrival at the capture flop's D against the SPICE arrival, relative to the SPICE arrival. The SPICE setup and hold slack are found by bisection on the capture flop's clock edge in the path deck, and the slack error is STA's slack less SPICE's, divided by the SPICE arrival of that edge. The bound is 10% on both. `build/report/paths.csv` holds every stage's delay and slew beside the arrivals and slacks, and `build/report/slack_error_CORNER.png` the slack error histogram of each corner.

![Slack error of every case, edge and kind at each supply](slack_error.png)

### tt_025C_1v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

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

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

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

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 2.39 | 2.379 | +0.47% | yes | 2.371 |
| adder_carry | fall | 3.06 | 3.021 | +1.27% | yes | 3.018 |
| adder_sum | rise | 2.169 | 2.146 | +1.04% | yes | 2.161 |
| adder_sum | fall | 1.369 | 1.353 | +1.22% | yes | 1.338 |
| ci_path | rise | 2.897 | 2.92 | -0.79% | yes | 2.908 |
| ci_path | fall | 2.6 | 2.625 | -0.98% | yes | 2.599 |
| example | rise | 1.979 | 1.983 | -0.17% | yes | 1.984 |
| example | fall | 2.435 | 2.45 | -0.63% | yes | 2.434 |
| hold_short | rise | 1.093 | 1.087 | +0.50% | yes | 1.087 |
| hold_short | fall | 0.8715 | 0.8655 | +0.69% | yes | 0.8657 |
| inverter_chain | rise | 1.253 | 1.283 | -2.27% | yes | 1.262 |
| inverter_chain | fall | 1.045 | 1.07 | -2.35% | yes | 1.056 |
| mux_select | rise | 2.176 | 2.115 | +2.90% | yes | 2.108 |
| mux_select | fall | 1.256 | 1.252 | +0.35% | yes | 1.24 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 1.662 | 1.663 | -0.04% | 2.461 | 2.509 | -2.02% |
| adder_carry | fall | 0.8455 | 0.9229 | -2.56% | 3.134 | 3.128 | +0.20% |
| adder_sum | rise | 0.5796 | 0.5839 | -0.20% | 2.183 | 2.222 | -1.80% |
| adder_sum | fall | 1.237 | 1.271 | -2.52% | 1.408 | 1.426 | -1.38% |
| ci_path | rise | 0.7681 | 0.738 | +1.03% | 2.968 | 3.023 | -1.88% |
| ci_path | fall | 0.9185 | 0.9281 | -0.37% | 2.674 | 2.717 | -1.65% |
| example | rise | 1.304 | 1.291 | +0.70% | 2.05 | 2.091 | -2.07% |
| example | fall | 0.6918 | 0.6645 | +1.12% | 2.52 | 2.584 | -2.59% |
| hold_short | rise | 0.7593 | 0.7562 | +0.28% | 0.6824 | 0.7179 | -3.26% |
| hold_short | fall | 0.8519 | 0.8603 | -0.97% | 0.4423 | 0.4629 | -2.38% |
| inverter_chain | rise | 0.3491 | 0.3228 | +2.06% | 1.292 | 1.353 | -4.74% |
| inverter_chain | fall | 0.4352 | 0.4086 | +2.48% | 1.058 | 1.128 | -6.58% |
| mux_select | rise | 0.5873 | 0.6231 | -1.69% | 2.239 | 2.231 | +0.38% |
| mux_select | fall | 1.379 | 1.372 | +0.55% | 1.295 | 1.345 | -3.99% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.3491 | inverter_chain rise | 0.3228 | inverter_chain rise | +2.06% |
| least hold slack | 0.4423 | hold_short fall | 0.4629 | hold_short fall | -2.38% |

### tt_025C_1v20

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 5.005 | 4.992 | +0.25% | yes | 4.977 |
| adder_carry | fall | 6.295 | 6.225 | +1.13% | yes | 6.214 |
| adder_sum | rise | 4.033 | 4.019 | +0.34% | yes | 4.029 |
| adder_sum | fall | 2.441 | 2.422 | +0.82% | yes | 2.404 |
| ci_path | rise | 6.087 | 6.143 | -0.92% | yes | 6.103 |
| ci_path | fall | 5.291 | 5.345 | -1.01% | yes | 5.29 |
| example | rise | 3.688 | 3.706 | -0.50% | yes | 3.693 |
| example | fall | 4.608 | 4.654 | -0.99% | yes | 4.611 |
| hold_short | rise | 1.987 | 1.991 | -0.16% | yes | 1.981 |
| hold_short | fall | 1.551 | 1.545 | +0.40% | yes | 1.54 |
| inverter_chain | rise | 2.247 | 2.315 | -2.93% | yes | 2.26 |
| inverter_chain | fall | 1.848 | 1.904 | -2.91% | yes | 1.866 |
| mux_select | rise | 4.224 | 4.101 | +2.99% | yes | 4.086 |
| mux_select | fall | 2.203 | 2.207 | -0.15% | yes | 2.178 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 3.492 | 3.516 | -0.48% | 5.136 | 5.265 | -2.59% |
| adder_carry | fall | 1.764 | 1.915 | -2.42% | 6.491 | 6.443 | +0.77% |
| adder_sum | rise | 1.072 | 1.026 | +1.13% | 4.046 | 4.16 | -2.85% |
| adder_sum | fall | 2.268 | 2.294 | -1.09% | 2.512 | 2.554 | -1.75% |
| ci_path | rise | 1.603 | 1.581 | +0.35% | 6.218 | 6.359 | -2.30% |
| ci_path | fall | 1.96 | 1.999 | -0.74% | 5.489 | 5.638 | -2.78% |
| example | rise | 2.673 | 2.623 | +1.36% | 3.812 | 3.909 | -2.62% |
| example | fall | 1.335 | 1.295 | +0.87% | 4.775 | 4.909 | -2.88% |
| hold_short | rise | 1.01 | 0.9779 | +1.59% | 1.604 | 1.649 | -2.29% |
| hold_short | fall | 1.082 | 1.1 | -1.13% | 1.139 | 1.18 | -2.62% |
| inverter_chain | rise | 0.6244 | 0.5539 | +3.04% | 2.313 | 2.441 | -5.56% |
| inverter_chain | fall | 0.6686 | 0.6235 | +2.37% | 1.876 | 1.97 | -4.99% |
| mux_select | rise | 1.134 | 1.184 | -1.21% | 4.338 | 4.325 | +0.31% |
| mux_select | fall | 2.805 | 2.808 | -0.10% | 2.273 | 2.37 | -4.40% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.6244 | inverter_chain rise | 0.5539 | inverter_chain rise | +3.04% |
| least hold slack | 1.139 | hold_short fall | 1.18 | hold_short fall | -2.62% |

### tt_025C_1v10

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 9.391 | 9.369 | +0.23% | yes | 9.354 |
| adder_carry | fall | 11.31 | 11.19 | +1.08% | yes | 11.17 |
| adder_sum | rise | 6.393 | 6.388 | +0.07% | yes | 6.389 |
| adder_sum | fall | 3.794 | 3.792 | +0.06% | yes | 3.752 |
| ci_path | rise | 11.26 | 11.36 | -0.91% | yes | 11.27 |
| ci_path | fall | 9.581 | 9.658 | -0.80% | yes | 9.568 |
| example | rise | 5.909 | 6.031 | -2.03% | yes | 5.918 |
| example | fall | 7.386 | 7.468 | -1.11% | yes | 7.387 |
| hold_short | rise | 3.114 | 3.128 | -0.47% | yes | 3.105 |
| hold_short | fall | 2.402 | 2.401 | +0.07% | yes | 2.383 |
| inverter_chain | rise | 3.495 | 3.609 | -3.15% | yes | 3.515 |
| inverter_chain | fall | 2.86 | 2.958 | -3.32% | yes | 2.886 |
| mux_select | rise | 6.875 | 6.663 | +3.18% | yes | 6.642 |
| mux_select | fall | 3.364 | 3.406 | -1.23% | yes | 3.336 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 5.953 | 5.962 | -0.10% | 9.582 | 9.698 | -1.24% |
| adder_carry | fall | 3.183 | 3.33 | -1.31% | 11.74 | 11.8 | -0.53% |
| adder_sum | rise | 1.709 | 1.659 | +0.79% | 6.364 | 6.613 | -3.89% |
| adder_sum | fall | 3.621 | 3.629 | -0.20% | 3.899 | 3.999 | -2.65% |
| ci_path | rise | 2.958 | 2.894 | +0.56% | 11.45 | 11.76 | -2.74% |
| ci_path | fall | 3.783 | 3.772 | +0.11% | 10.02 | 10.19 | -1.77% |
| example | rise | 4.368 | 4.225 | +2.38% | 6.072 | 6.243 | -2.84% |
| example | fall | 2.164 | 2.07 | +1.27% | 7.654 | 7.877 | -2.99% |
| hold_short | rise | 1.339 | 1.328 | +0.36% | 2.725 | 2.849 | -3.96% |
| hold_short | fall | 1.419 | 1.445 | -1.05% | 2.005 | 2.082 | -3.23% |
| inverter_chain | rise | 0.9845 | 0.8625 | +3.38% | 3.557 | 3.806 | -6.92% |
| inverter_chain | fall | 1.002 | 0.9469 | +1.85% | 2.898 | 3.063 | -5.57% |
| mux_select | rise | 1.855 | 1.986 | -1.96% | 7.029 | 7.028 | +0.02% |
| mux_select | fall | 4.772 | 4.697 | +2.21% | 3.463 | 3.592 | -3.79% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 0.9845 | inverter_chain rise | 0.8625 | inverter_chain rise | +3.38% |
| least hold slack | 2.005 | hold_short fall | 2.082 | hold_short fall | -3.23% |

### tt_025C_1v00

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 24.59 | 24.49 | +0.41% | yes | 24.53 |
| adder_carry | fall | 27.29 | 27.01 | +1.03% | yes | 26.97 |
| adder_sum | rise | 12.11 | 12.12 | -0.09% | yes | 12.1 |
| adder_sum | fall | 7.118 | 7.119 | -0.01% | yes | 7.04 |
| ci_path | rise | 28.44 | 28.65 | -0.73% | yes | 28.44 |
| ci_path | fall | 23.76 | 23.85 | -0.37% | yes | 23.68 |
| example | rise | 11.5 | 11.78 | -2.36% | yes | 11.5 |
| example | fall | 14.19 | 14.35 | -1.14% | yes | 14.18 |
| hold_short | rise | 5.858 | 5.9 | -0.72% | yes | 5.839 |
| hold_short | fall | 4.468 | 4.465 | +0.06% | yes | 4.403 |
| inverter_chain | rise | 6.535 | 6.755 | -3.25% | yes | 6.572 |
| inverter_chain | fall | 5.34 | 5.536 | -3.54% | yes | 5.367 |
| mux_select | rise | 13.43 | 13 | +3.33% | yes | 12.95 |
| mux_select | fall | 6.118 | 6.226 | -1.74% | yes | 6.067 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 12.7 | 12.83 | -0.53% | 25.06 | 25.36 | -1.18% |
| adder_carry | fall | 7.694 | 8.079 | -1.42% | 28.66 | 28.49 | +0.63% |
| adder_sum | rise | 3.235 | 3.105 | +1.07% | 12.08 | 12.55 | -3.85% |
| adder_sum | fall | 6.729 | 6.718 | +0.15% | 7.314 | 7.509 | -2.73% |
| ci_path | rise | 7.405 | 7.477 | -0.25% | 28.91 | 29.66 | -2.61% |
| ci_path | fall | 9.783 | 9.824 | -0.17% | 25.13 | 25.62 | -2.04% |
| example | rise | 8.476 | 8.136 | +2.88% | 11.85 | 12.19 | -2.92% |
| example | fall | 4.204 | 3.977 | +1.58% | 14.7 | 15.13 | -3.00% |
| hold_short | rise | 2.122 | 2.078 | +0.74% | 5.561 | 5.773 | -3.59% |
| hold_short | fall | 2.139 | 2.111 | +0.64% | 4.108 | 4.259 | -3.38% |
| inverter_chain | rise | 2.029 | 1.794 | +3.48% | 6.688 | 6.992 | -4.50% |
| inverter_chain | fall | 1.879 | 1.695 | +3.32% | 5.404 | 5.73 | -5.90% |
| mux_select | rise | 3.621 | 3.891 | -2.08% | 13.77 | 13.71 | +0.52% |
| mux_select | fall | 9.683 | 9.545 | +2.22% | 6.282 | 6.566 | -4.57% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 1.879 | inverter_chain fall | 1.695 | inverter_chain fall | +3.32% |
| least hold slack | 4.108 | hold_short fall | 4.259 | hold_short fall | -3.38% |

### tt_025C_0v90

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 94.71 | 94.06 | +0.68% | yes | 94.54 |
| adder_carry | fall | 96.85 | 95.84 | +1.06% | yes | 95.76 |
| adder_sum | rise | 30.36 | 30.38 | -0.07% | yes | 30.26 |
| adder_sum | fall | 18.1 | 18.22 | -0.63% | yes | 17.89 |
| ci_path | rise | 104.9 | 105.5 | -0.53% | yes | 104.8 |
| ci_path | fall | 87.51 | 87.36 | +0.16% | yes | 87.05 |
| example | rise | 30.08 | 31 | -2.97% | yes | 30.12 |
| example | fall | 36.22 | 36.58 | -0.97% | yes | 36.15 |
| hold_short | rise | 14.91 | 15.01 | -0.66% | yes | 14.83 |
| hold_short | fall | 11.1 | 11.19 | -0.75% | yes | 10.95 |
| inverter_chain | rise | 16.57 | 17.09 | -3.06% | yes | 16.63 |
| inverter_chain | fall | 13.45 | 14.07 | -4.41% | yes | 13.53 |
| mux_select | rise | 34.83 | 33.63 | +3.58% | yes | 33.51 |
| mux_select | fall | 14.78 | 15.24 | -3.04% | yes | 14.73 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 38.16 | 39.35 | -1.27% | 96.19 | 97.37 | -1.25% |
| adder_carry | fall | 27.27 | 28.53 | -1.31% | 102.1 | 103 | -0.85% |
| adder_sum | rise | 8.098 | 8.208 | -0.36% | 30.04 | 31.45 | -4.65% |
| adder_sum | fall | 15.67 | 15.44 | +1.27% | 18.64 | 19.57 | -5.10% |
| ci_path | rise | 27.11 | 26.74 | +0.35% | 106.4 | 107.2 | -0.69% |
| ci_path | fall | 35.8 | 35.89 | -0.10% | 92.81 | 93.85 | -1.19% |
| example | rise | 21.84 | 20.66 | +3.82% | 30.78 | 32.09 | -4.21% |
| example | fall | 10.91 | 11.13 | -0.59% | 37.52 | 38.58 | -2.89% |
| hold_short | rise | 5.339 | 5.16 | +1.20% | 14.6 | 15.38 | -5.18% |
| hold_short | fall | 4.816 | 4.8 | +0.15% | 10.89 | 11.57 | -6.10% |
| inverter_chain | rise | 6.065 | 5.436 | +3.68% | 16.71 | 17.69 | -5.74% |
| inverter_chain | fall | 4.933 | 4.445 | +3.47% | 13.6 | 14.56 | -6.81% |
| mux_select | rise | 9.391 | 10.17 | -2.33% | 35.58 | 35.46 | +0.35% |
| mux_select | fall | 25.64 | 25.28 | +2.41% | 15.13 | 16.08 | -6.22% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 4.816 | hold_short fall | 4.445 | inverter_chain fall | +2.64% |
| least hold slack | 10.89 | hold_short fall | 11.57 | hold_short fall | -6.10% |

### tt_025C_0v80

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 481.5 | 477 | +0.96% | yes | 480.9 |
| adder_carry | fall | 473.9 | 468.7 | +1.13% | yes | 468.7 |
| adder_sum | rise | 107.5 | 107.3 | +0.18% | yes | 106.8 |
| adder_sum | fall | 65.65 | 66.78 | -1.68% | yes | 65.02 |
| ci_path | rise | 517.3 | 518.8 | -0.29% | yes | 516 |
| ci_path | fall | 440.5 | 438.2 | +0.53% | yes | 437.6 |
| example | rise | 109.2 | 113.1 | -3.45% | yes | 109.4 |
| example | fall | 130.5 | 131.6 | -0.83% | yes | 130.2 |
| hold_short | rise | 55.46 | 55.76 | -0.55% | yes | 55.11 |
| hold_short | fall | 39.61 | 40.12 | -1.27% | yes | 38.93 |
| inverter_chain | rise | 61.4 | 63.21 | -2.86% | yes | 61.6 |
| inverter_chain | fall | 48.58 | 51.27 | -5.23% | yes | 48.87 |
| mux_select | rise | 126.7 | 122 | +3.87% | yes | 121.6 |
| mux_select | fall | 51.68 | 53.77 | -3.89% | yes | 51.52 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 168.2 | 174.2 | -1.25% | 489.9 | 493.8 | -0.81% |
| adder_carry | fall | 133.2 | 138.8 | -1.20% | 501.5 | 503.4 | -0.42% |
| adder_sum | rise | 28.87 | 28.63 | +0.23% | 106 | 111.1 | -4.82% |
| adder_sum | fall | 53.03 | 51.5 | +2.28% | 67.77 | 71.73 | -5.94% |
| ci_path | rise | 133.4 | 132 | +0.27% | 525.6 | 537 | -2.21% |
| ci_path | fall | 167.5 | 174 | -1.48% | 468.1 | 470.7 | -0.59% |
| example | rise | 78.59 | 74.38 | +3.72% | 111.5 | 117.1 | -4.94% |
| example | fall | 39.63 | 39.77 | -0.11% | 135.1 | 138.8 | -2.85% |
| hold_short | rise | 16.94 | 16.74 | +0.35% | 54.95 | 57.27 | -4.17% |
| hold_short | fall | 16.43 | 15.78 | +1.63% | 40.03 | 42.65 | -6.53% |
| inverter_chain | rise | 21.43 | 19.68 | +2.78% | 61.34 | 65.44 | -6.48% |
| inverter_chain | fall | 18.16 | 15.49 | +5.20% | 49.2 | 53.07 | -7.55% |
| mux_select | rise | 34.37 | 36.53 | -1.77% | 129.3 | 128.7 | +0.57% |
| mux_select | fall | 95.5 | 93.71 | +3.33% | 52.82 | 55.66 | -5.29% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 16.43 | hold_short fall | 15.49 | inverter_chain fall | +1.83% |
| least hold slack | 40.03 | hold_short fall | 42.65 | hold_short fall | -6.53% |

### tt_025C_0v70

Arrivals at the capture flop's D from `oglit paths runs/default.toml` at OGLIT commit fc7e10e65a03.

| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |
|---|---|---|---|---|---|---|
| adder_carry | rise | 3181 | 3141 | +1.25% | yes | 3174 |
| adder_carry | fall | 3054 | 3015 | +1.28% | yes | 3018 |
| adder_sum | rise | 469.7 | 468.4 | +0.29% | yes | 466.5 |
| adder_sum | fall | 298.5 | 304.4 | -1.93% | yes | 293.6 |
| ci_path | rise | 3297 | 3298 | -0.02% | yes | 3287 |
| ci_path | fall | 2913 | 2887 | +0.89% | yes | 2888 |
| example | rise | 483.4 | 502.6 | -3.82% | yes | 483.9 |
| example | fall | 576.7 | 581.3 | -0.78% | yes | 575.9 |
| hold_short | rise | 254.9 | 256 | -0.45% | yes | 253.6 |
| hold_short | fall | 178.9 | 181.2 | -1.26% | yes | 174.7 |
| inverter_chain | rise | 281.5 | 290 | -2.93% | yes | 282.9 |
| inverter_chain | fall | 219.7 | 232.3 | -5.41% | yes | 220 |
| mux_select | rise | 559.2 | 537.4 | +4.06% | yes | 536.5 |
| mux_select | fall | 234.7 | 244.1 | -3.86% | yes | 233.2 |

Setup and hold slack in ns, with the error in percent of the SPICE path delay.

| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |
|---|---|---|---|---|---|---|---|
| adder_carry | rise | 1014 | 1103 | -2.83% | 3244 | 3252 | -0.23% |
| adder_carry | fall | 858.7 | 901.7 | -1.43% | 3265 | 3239 | +0.88% |
| adder_sum | rise | 126.7 | 128.3 | -0.35% | 466.6 | 484.8 | -3.90% |
| adder_sum | fall | 219 | 210 | +2.96% | 309.5 | 327 | -5.72% |
| ci_path | rise | 849 | 895.4 | -1.41% | 3361 | 3414 | -1.60% |
| ci_path | fall | 950.9 | 997 | -1.60% | 3125 | 3101 | +0.80% |
| example | rise | 346.6 | 327.8 | +3.74% | 496.9 | 520.3 | -4.66% |
| example | fall | 175.5 | 178.1 | -0.46% | 597 | 613.1 | -2.76% |
| hold_short | rise | 73.39 | 73.11 | +0.11% | 257.3 | 264.6 | -2.86% |
| hold_short | fall | 77.1 | 73.56 | +1.96% | 183.9 | 194.2 | -5.65% |
| inverter_chain | rise | 91.56 | 83.7 | +2.71% | 284.3 | 300.2 | -5.47% |
| inverter_chain | fall | 81.99 | 72.43 | +4.11% | 224.4 | 240.4 | -6.91% |
| mux_select | rise | 152.3 | 165.2 | -2.41% | 574.5 | 566.7 | +1.45% |
| mux_select | fall | 415.5 | 406.6 | +3.62% | 241.7 | 252.7 | -4.51% |

| corner figure | STA (ns) | from | SPICE (ns) | from | error |
|---|---|---|---|---|---|
| worst setup slack | 73.39 | hold_short rise | 72.43 | inverter_chain fall | +0.41% |
| least hold slack | 183.9 | hold_short fall | 194.2 | hold_short fall | -5.65% |


## Signoff gate

The gate `signoff run signoff/library.toml` judged the published libraries, and the verdict field of its report is OPEN. Its last printed line is not stored.

| check | status |
|---|---|
| lock | n/a |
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
