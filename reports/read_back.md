# SPEF and SDF read back by OpenSTA

Made by `ustrip read-back --liberty build/lib/tt/ustrip_tt.lib --report reports`, commit 231578a, 2026-12-20 21:14 UTC. Both sessions read our Liberty. The SDF session reads the SDF, and its arrival at every driver pin and sink is held to our figure within 0.1 ps: the worst of 785 is +0.0009 ps at clkinv_2_A_Y_cg_trunk_16_r13/CLK (clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps). The SPEF session reads the SPEF with OpenSTA's default calculator, dmp_ceff_elmore, and its wire delay (sink arrival less driver-pin arrival) is held to ours (our solver's far-end crossing less its driver-pin crossing) within 25 % or 1.0 ps, whichever is larger: the worst of 593 is 0.733 times that, at dfrtp_4_CLK_Q_m2_min_2000_shielded_r0/A (dfrtp_4 CLK to Q rise on m2_min_2000_shielded at 82.1 ps).

The 62 sinks behind a latch's D to Q are printed with no figure and not judged: OpenSTA 3.1.0 takes a latch output's slew and wire delays only from the enable arc, so it gives them 0 there (pending row `opensta:latch-d-to-q`).

| stage | sink | ours (ps) | OpenSTA (ps) | figure |
|---|---|---|---|---|
| clkinv_2 A to Y fall on m1_min_2000_shielded at 104.3 ps | clkinv_2_A_Y_m1_min_2000_shielded_r0/A | 480.97 | 409.40 | -0.595 |
| clkinv_2 A to Y rise on m1_min_2000_shielded at 104.3 ps | clkinv_2_A_Y_m1_min_2000_shielded_r0/A | 479.46 | 405.62 | -0.616 |
| dfrtp_4 CLK to Q rise on m2_min_2000_shielded at 82.1 ps | dfrtp_4_CLK_Q_m2_min_2000_shielded_r0/A | 493.39 | 402.98 | -0.733 |
| dfrtp_4 CLK to Q fall on m2_min_2000_shielded at 82.1 ps | dfrtp_4_CLK_Q_m2_min_2000_shielded_r0/A | 441.31 | 396.87 | -0.403 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r0/CLK | 7.41 | 7.24 | -0.094 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r1/CLK | 9.85 | 9.63 | -0.090 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r2/CLK | 12.12 | 11.86 | -0.087 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r3/CLK | 14.22 | 13.92 | -0.084 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r4/CLK | 16.14 | 15.81 | -0.081 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r5/CLK | 17.90 | 17.55 | -0.079 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r6/CLK | 19.49 | 19.11 | -0.076 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r7/CLK | 20.90 | 20.52 | -0.074 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r8/CLK | 22.16 | 21.76 | -0.073 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r9/CLK | 23.24 | 22.83 | -0.071 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r10/CLK | 24.17 | 23.74 | -0.070 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r11/CLK | 24.92 | 24.49 | -0.069 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r12/CLK | 25.51 | 25.08 | -0.068 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r13/CLK | 25.94 | 25.50 | -0.067 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r14/CLK | 26.20 | 25.76 | -0.067 |
| clkinv_2 A to Y fall on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r15/CLK | 26.29 | 25.86 | -0.067 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r0/CLK | 7.41 | 7.24 | -0.090 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r1/CLK | 9.85 | 9.63 | -0.086 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r2/CLK | 12.11 | 11.86 | -0.083 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r3/CLK | 14.21 | 13.92 | -0.080 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r4/CLK | 16.13 | 15.82 | -0.077 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r5/CLK | 17.89 | 17.55 | -0.075 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r6/CLK | 19.47 | 19.12 | -0.073 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r7/CLK | 20.89 | 20.52 | -0.071 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r8/CLK | 22.15 | 21.76 | -0.069 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r9/CLK | 23.23 | 22.84 | -0.068 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r10/CLK | 24.15 | 23.75 | -0.066 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r11/CLK | 24.91 | 24.50 | -0.065 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r12/CLK | 25.50 | 25.09 | -0.065 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r13/CLK | 25.92 | 25.51 | -0.064 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r14/CLK | 26.19 | 25.77 | -0.064 |
| clkinv_2 A to Y rise on cg_trunk_16 at 104.3 ps | clkinv_2_A_Y_cg_trunk_16_r15/CLK | 26.28 | 25.87 | -0.063 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r0/CLK | 7.46 | 7.24 | -0.119 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r1/CLK | 9.91 | 9.63 | -0.114 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r2/CLK | 12.19 | 11.85 | -0.110 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r3/CLK | 14.29 | 13.91 | -0.106 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r4/CLK | 16.22 | 15.81 | -0.103 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r5/CLK | 17.98 | 17.54 | -0.099 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r6/CLK | 19.58 | 19.10 | -0.096 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r7/CLK | 21.00 | 20.50 | -0.094 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r8/CLK | 22.25 | 21.74 | -0.092 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r9/CLK | 23.34 | 22.82 | -0.090 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r10/CLK | 24.26 | 23.73 | -0.088 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r11/CLK | 25.02 | 24.48 | -0.087 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r12/CLK | 25.61 | 25.06 | -0.086 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r13/CLK | 26.03 | 25.48 | -0.085 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r14/CLK | 26.29 | 25.74 | -0.084 |
| clkbuf_4 A to X rise on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r15/CLK | 26.39 | 25.84 | -0.084 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r0/CLK | 7.58 | 7.23 | -0.185 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r1/CLK | 10.07 | 9.62 | -0.178 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r2/CLK | 12.37 | 11.84 | -0.171 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r3/CLK | 14.49 | 13.89 | -0.165 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r4/CLK | 16.43 | 15.78 | -0.160 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r5/CLK | 18.21 | 17.50 | -0.155 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r6/CLK | 19.80 | 19.06 | -0.151 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r7/CLK | 21.23 | 20.45 | -0.148 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r8/CLK | 22.49 | 21.68 | -0.144 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r9/CLK | 23.58 | 22.75 | -0.141 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r10/CLK | 24.50 | 23.65 | -0.139 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r11/CLK | 25.26 | 24.39 | -0.137 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r12/CLK | 25.85 | 24.98 | -0.136 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r13/CLK | 26.28 | 25.39 | -0.135 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r14/CLK | 26.54 | 25.65 | -0.134 |
| clkbuf_4 A to X fall on cg_trunk_16 at 82.1 ps | clkbuf_4_A_X_cg_trunk_16_r15/CLK | 26.64 | 25.75 | -0.134 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r0/CLK | 7.32 | 7.24 | -0.041 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r1/CLK | 9.74 | 9.64 | -0.040 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r2/CLK | 11.99 | 11.87 | -0.039 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r3/CLK | 14.07 | 13.93 | -0.038 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r4/CLK | 15.98 | 15.83 | -0.037 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r5/CLK | 17.73 | 17.57 | -0.036 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r6/CLK | 19.31 | 19.14 | -0.035 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r7/CLK | 20.72 | 20.55 | -0.034 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r8/CLK | 21.97 | 21.79 | -0.033 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r9/CLK | 23.06 | 22.87 | -0.032 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r10/CLK | 23.98 | 23.79 | -0.032 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r11/CLK | 24.73 | 24.54 | -0.031 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r12/CLK | 25.32 | 25.13 | -0.031 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r13/CLK | 25.75 | 25.55 | -0.030 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r14/CLK | 26.01 | 25.81 | -0.030 |
| nand2_1 A to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r15/CLK | 26.11 | 25.91 | -0.030 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r0/CLK | 7.29 | 7.25 | -0.024 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r1/CLK | 9.70 | 9.64 | -0.024 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r2/CLK | 11.94 | 11.87 | -0.024 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r3/CLK | 14.02 | 13.94 | -0.023 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r4/CLK | 15.93 | 15.84 | -0.023 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r5/CLK | 17.68 | 17.58 | -0.022 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r6/CLK | 19.26 | 19.15 | -0.022 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r7/CLK | 20.67 | 20.56 | -0.021 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r8/CLK | 21.92 | 21.81 | -0.021 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r9/CLK | 23.00 | 22.89 | -0.020 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r10/CLK | 23.92 | 23.80 | -0.020 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r11/CLK | 24.68 | 24.56 | -0.020 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r12/CLK | 25.27 | 25.14 | -0.019 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r13/CLK | 25.69 | 25.57 | -0.019 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r14/CLK | 25.95 | 25.83 | -0.019 |
| nand2_1 A to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_A_Y_cg_trunk_16_r15/CLK | 26.05 | 25.93 | -0.019 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r0/CLK | 7.32 | 7.24 | -0.041 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r1/CLK | 9.74 | 9.64 | -0.040 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r2/CLK | 11.99 | 11.87 | -0.039 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r3/CLK | 14.07 | 13.93 | -0.038 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r4/CLK | 15.98 | 15.83 | -0.037 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r5/CLK | 17.73 | 17.57 | -0.036 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r6/CLK | 19.31 | 19.14 | -0.035 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r7/CLK | 20.72 | 20.55 | -0.034 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r8/CLK | 21.97 | 21.79 | -0.033 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r9/CLK | 23.06 | 22.87 | -0.032 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r10/CLK | 23.98 | 23.79 | -0.032 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r11/CLK | 24.73 | 24.54 | -0.031 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r12/CLK | 25.32 | 25.13 | -0.031 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r13/CLK | 25.75 | 25.55 | -0.030 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r14/CLK | 26.01 | 25.81 | -0.030 |
| nand2_1 B to Y fall on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r15/CLK | 26.11 | 25.91 | -0.030 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r0/CLK | 7.30 | 7.25 | -0.030 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r1/CLK | 9.71 | 9.64 | -0.029 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r2/CLK | 11.95 | 11.87 | -0.027 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r3/CLK | 14.03 | 13.94 | -0.026 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r4/CLK | 15.94 | 15.84 | -0.026 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r5/CLK | 17.69 | 17.58 | -0.025 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r6/CLK | 19.27 | 19.15 | -0.024 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r7/CLK | 20.68 | 20.56 | -0.023 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r8/CLK | 21.93 | 21.81 | -0.023 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r9/CLK | 23.01 | 22.89 | -0.022 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r10/CLK | 23.93 | 23.80 | -0.022 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r11/CLK | 24.69 | 24.56 | -0.021 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r12/CLK | 25.28 | 25.14 | -0.021 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r13/CLK | 25.70 | 25.57 | -0.021 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r14/CLK | 25.97 | 25.83 | -0.021 |
| nand2_1 B to Y rise on cg_trunk_16 at 104.3 ps | nand2_1_B_Y_cg_trunk_16_r15/CLK | 26.06 | 25.93 | -0.021 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r0/CLK | 7.35 | 7.24 | -0.058 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r1/CLK | 9.77 | 9.64 | -0.056 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r2/CLK | 12.03 | 11.87 | -0.054 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r3/CLK | 14.12 | 13.93 | -0.052 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r4/CLK | 16.03 | 15.83 | -0.051 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r5/CLK | 17.78 | 17.57 | -0.049 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r6/CLK | 19.37 | 19.14 | -0.048 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r7/CLK | 20.78 | 20.54 | -0.046 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r8/CLK | 22.03 | 21.79 | -0.045 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r9/CLK | 23.12 | 22.86 | -0.044 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r10/CLK | 24.04 | 23.78 | -0.043 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r11/CLK | 24.79 | 24.53 | -0.043 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r12/CLK | 25.38 | 25.12 | -0.042 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r13/CLK | 25.81 | 25.54 | -0.042 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r14/CLK | 26.07 | 25.80 | -0.041 |
| dlclkp_2 CLK to GCLK rise on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r15/CLK | 26.17 | 25.90 | -0.041 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r0/CLK | 7.52 | 7.24 | -0.149 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r1/CLK | 9.98 | 9.62 | -0.143 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r2/CLK | 12.27 | 11.84 | -0.138 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r3/CLK | 14.38 | 13.90 | -0.133 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r4/CLK | 16.32 | 15.79 | -0.129 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r5/CLK | 18.08 | 17.52 | -0.125 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r6/CLK | 19.68 | 19.08 | -0.122 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r7/CLK | 21.10 | 20.48 | -0.119 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r8/CLK | 22.36 | 21.71 | -0.116 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r9/CLK | 23.45 | 22.78 | -0.114 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r10/CLK | 24.37 | 23.69 | -0.112 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r11/CLK | 25.13 | 24.43 | -0.110 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r12/CLK | 25.72 | 25.02 | -0.109 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r13/CLK | 26.14 | 25.44 | -0.108 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r14/CLK | 26.40 | 25.69 | -0.107 |
| dlclkp_2 CLK to GCLK fall on cg_trunk_16 at 82.1 ps | dlclkp_2_CLK_GCLK_cg_trunk_16_r15/CLK | 26.50 | 25.79 | -0.107 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r0/CLK | 7.46 | 7.24 | -0.119 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r1/CLK | 9.91 | 9.63 | -0.114 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r2/CLK | 12.19 | 11.85 | -0.110 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r3/CLK | 14.29 | 13.91 | -0.106 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r4/CLK | 16.22 | 15.81 | -0.102 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r5/CLK | 17.98 | 17.54 | -0.099 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r6/CLK | 19.58 | 19.10 | -0.096 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r7/CLK | 21.00 | 20.51 | -0.094 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r8/CLK | 22.25 | 21.74 | -0.091 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r9/CLK | 23.34 | 22.82 | -0.089 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r10/CLK | 24.26 | 23.73 | -0.088 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r11/CLK | 25.02 | 24.48 | -0.086 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r12/CLK | 25.61 | 25.06 | -0.085 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r13/CLK | 26.03 | 25.48 | -0.084 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r14/CLK | 26.30 | 25.74 | -0.084 |
| dfrtp_4 CLK to Q rise on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r15/CLK | 26.39 | 25.84 | -0.084 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r0/CLK | 7.12 | 7.23 | +0.058 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r1/CLK | 9.49 | 9.61 | +0.050 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r2/CLK | 11.70 | 11.82 | +0.042 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r3/CLK | 13.75 | 13.87 | +0.035 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r4/CLK | 15.64 | 15.75 | +0.029 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r5/CLK | 17.36 | 17.46 | +0.023 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r6/CLK | 18.93 | 19.02 | +0.018 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r7/CLK | 20.34 | 20.40 | +0.013 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r8/CLK | 21.58 | 21.63 | +0.009 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r9/CLK | 22.66 | 22.69 | +0.005 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r10/CLK | 23.58 | 23.59 | +0.002 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r11/CLK | 24.33 | 24.33 | -0.001 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r12/CLK | 24.92 | 24.90 | -0.003 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r13/CLK | 25.34 | 25.32 | -0.004 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r14/CLK | 25.61 | 25.57 | -0.005 |
| dfrtp_4 CLK to Q fall on cg_trunk_16 at 82.1 ps | dfrtp_4_CLK_Q_cg_trunk_16_r15/CLK | 25.70 | 25.67 | -0.005 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r0/CLK | 7.09 | 7.22 | +0.075 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r1/CLK | 9.45 | 9.60 | +0.065 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r2/CLK | 11.65 | 11.82 | +0.056 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r3/CLK | 13.70 | 13.86 | +0.048 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r4/CLK | 15.59 | 15.74 | +0.038 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r5/CLK | 17.34 | 17.45 | +0.026 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r6/CLK | 18.93 | 19.00 | +0.015 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r7/CLK | 20.35 | 20.38 | +0.006 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r8/CLK | 21.61 | 21.60 | -0.002 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r9/CLK | 22.70 | 22.66 | -0.007 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r10/CLK | 23.63 | 23.56 | -0.012 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r11/CLK | 24.39 | 24.30 | -0.015 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r12/CLK | 24.98 | 24.87 | -0.017 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r13/CLK | 25.40 | 25.29 | -0.019 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r14/CLK | 25.67 | 25.54 | -0.020 |
| dfrtp_4 RESET_B to Q fall on cg_trunk_16 at 104.3 ps | dfrtp_4_RESET_B_Q_cg_trunk_16_r15/CLK | 25.76 | 25.63 | -0.020 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r0/CLK | 7.29 | 7.25 | -0.024 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r1/CLK | 9.70 | 9.64 | -0.025 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r2/CLK | 11.94 | 11.87 | -0.024 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r3/CLK | 14.02 | 13.94 | -0.024 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r4/CLK | 15.93 | 15.84 | -0.023 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r5/CLK | 17.68 | 17.58 | -0.023 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r6/CLK | 19.26 | 19.15 | -0.022 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r7/CLK | 20.67 | 20.56 | -0.021 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r8/CLK | 21.92 | 21.81 | -0.021 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r9/CLK | 23.00 | 22.89 | -0.020 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r10/CLK | 23.92 | 23.80 | -0.020 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r11/CLK | 24.68 | 24.56 | -0.020 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r12/CLK | 25.27 | 25.14 | -0.020 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r13/CLK | 25.69 | 25.57 | -0.019 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r14/CLK | 25.96 | 25.83 | -0.019 |
| sdfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r15/CLK | 26.05 | 25.93 | -0.019 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r0/CLK | 7.38 | 7.24 | -0.076 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r1/CLK | 9.81 | 9.63 | -0.073 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r2/CLK | 12.07 | 11.86 | -0.070 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r3/CLK | 14.16 | 13.92 | -0.067 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r4/CLK | 16.08 | 15.82 | -0.065 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r5/CLK | 17.84 | 17.56 | -0.063 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r6/CLK | 19.42 | 19.12 | -0.061 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r7/CLK | 20.84 | 20.53 | -0.060 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r8/CLK | 22.09 | 21.77 | -0.058 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r9/CLK | 23.18 | 22.85 | -0.057 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r10/CLK | 24.10 | 23.76 | -0.056 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r11/CLK | 24.85 | 24.51 | -0.055 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r12/CLK | 25.44 | 25.10 | -0.054 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r13/CLK | 25.87 | 25.52 | -0.054 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r14/CLK | 26.13 | 25.78 | -0.054 |
| sdfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | sdfxtp_1_CLK_Q_cg_trunk_16_r15/CLK | 26.23 | 25.88 | -0.054 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r0/CLK | 7.29 | 7.25 | -0.027 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r1/CLK | 9.71 | 9.64 | -0.026 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r2/CLK | 11.95 | 11.87 | -0.026 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r3/CLK | 14.03 | 13.94 | -0.025 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r4/CLK | 15.94 | 15.84 | -0.024 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r5/CLK | 17.68 | 17.58 | -0.024 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r6/CLK | 19.26 | 19.15 | -0.023 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r7/CLK | 20.68 | 20.56 | -0.022 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r8/CLK | 21.93 | 21.81 | -0.022 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r9/CLK | 23.01 | 22.89 | -0.021 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r10/CLK | 23.93 | 23.80 | -0.021 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r11/CLK | 24.68 | 24.56 | -0.021 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r12/CLK | 25.27 | 25.14 | -0.020 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r13/CLK | 25.70 | 25.57 | -0.020 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r14/CLK | 25.96 | 25.83 | -0.020 |
| edfxtp_1 CLK to Q rise on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r15/CLK | 26.06 | 25.93 | -0.020 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r0/CLK | 7.38 | 7.24 | -0.074 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r1/CLK | 9.81 | 9.63 | -0.072 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r2/CLK | 12.07 | 11.86 | -0.069 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r3/CLK | 14.16 | 13.92 | -0.067 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r4/CLK | 16.08 | 15.82 | -0.065 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r5/CLK | 17.84 | 17.56 | -0.063 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r6/CLK | 19.42 | 19.12 | -0.061 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r7/CLK | 20.84 | 20.53 | -0.060 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r8/CLK | 22.09 | 21.77 | -0.058 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r9/CLK | 23.18 | 22.85 | -0.057 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r10/CLK | 24.10 | 23.76 | -0.056 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r11/CLK | 24.85 | 24.51 | -0.055 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r12/CLK | 25.44 | 25.10 | -0.054 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r13/CLK | 25.87 | 25.52 | -0.054 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r14/CLK | 26.13 | 25.78 | -0.054 |
| edfxtp_1 CLK to Q fall on cg_trunk_16 at 82.1 ps | edfxtp_1_CLK_Q_cg_trunk_16_r15/CLK | 26.23 | 25.88 | -0.054 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r0/CLK | 7.29 | 7.25 | -0.025 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r1/CLK | 9.70 | 9.64 | -0.025 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r2/CLK | 11.95 | 11.87 | -0.025 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r3/CLK | 14.02 | 13.94 | -0.024 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r4/CLK | 15.93 | 15.84 | -0.023 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r5/CLK | 17.68 | 17.58 | -0.023 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r6/CLK | 19.26 | 19.15 | -0.022 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r7/CLK | 20.67 | 20.56 | -0.022 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r8/CLK | 21.92 | 21.81 | -0.021 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r9/CLK | 23.01 | 22.89 | -0.021 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r10/CLK | 23.92 | 23.80 | -0.020 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r11/CLK | 24.68 | 24.56 | -0.020 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r12/CLK | 25.27 | 25.14 | -0.020 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r13/CLK | 25.70 | 25.57 | -0.020 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r14/CLK | 25.96 | 25.83 | -0.019 |
| dlxtp_1 GATE to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r15/CLK | 26.05 | 25.93 | -0.019 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r0/CLK | 7.38 | 7.24 | -0.074 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r1/CLK | 9.81 | 9.63 | -0.071 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r2/CLK | 12.07 | 11.86 | -0.069 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r3/CLK | 14.16 | 13.92 | -0.067 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r4/CLK | 16.08 | 15.82 | -0.064 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r5/CLK | 17.83 | 17.56 | -0.062 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r6/CLK | 19.42 | 19.12 | -0.061 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r7/CLK | 20.84 | 20.53 | -0.059 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r8/CLK | 22.09 | 21.77 | -0.058 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r9/CLK | 23.17 | 22.85 | -0.057 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r10/CLK | 24.10 | 23.76 | -0.055 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r11/CLK | 24.85 | 24.51 | -0.055 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r12/CLK | 25.44 | 25.10 | -0.054 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r13/CLK | 25.87 | 25.52 | -0.054 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r14/CLK | 26.13 | 25.78 | -0.053 |
| dlxtp_1 GATE to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_GATE_Q_cg_trunk_16_r15/CLK | 26.22 | 25.88 | -0.053 |
| clkinv_2 A to Y fall on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| clkinv_2 A to Y fall on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| clkinv_2 A to Y fall on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| clkinv_2 A to Y fall on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| clkinv_2 A to Y rise on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| clkinv_2 A to Y rise on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| clkinv_2 A to Y rise on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| clkinv_2 A to Y rise on clk_tree_4 at 104.3 ps | clkinv_2_A_Y_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| clkbuf_4 A to X rise on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| clkbuf_4 A to X rise on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| clkbuf_4 A to X rise on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| clkbuf_4 A to X rise on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| clkbuf_4 A to X fall on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| clkbuf_4 A to X fall on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| clkbuf_4 A to X fall on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| clkbuf_4 A to X fall on clk_tree_4 at 82.1 ps | clkbuf_4_A_X_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| nand2_1 A to Y fall on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r0/A | 0.53 | 0.53 | -0.000 |
| nand2_1 A to Y fall on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| nand2_1 A to Y fall on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| nand2_1 A to Y fall on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| nand2_1 A to Y rise on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| nand2_1 A to Y rise on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| nand2_1 A to Y rise on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| nand2_1 A to Y rise on clk_tree_4 at 104.3 ps | nand2_1_A_Y_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| nand2_1 B to Y fall on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r0/A | 0.53 | 0.53 | -0.000 |
| nand2_1 B to Y fall on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| nand2_1 B to Y fall on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| nand2_1 B to Y fall on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| nand2_1 B to Y rise on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r0/A | 0.53 | 0.53 | +0.001 |
| nand2_1 B to Y rise on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r1/A | 0.59 | 0.59 | +0.001 |
| nand2_1 B to Y rise on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r2/A | 0.63 | 0.63 | +0.001 |
| nand2_1 B to Y rise on clk_tree_4 at 104.3 ps | nand2_1_B_Y_clk_tree_4_r3/A | 0.65 | 0.65 | +0.001 |
| dlclkp_2 CLK to GCLK rise on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| dlclkp_2 CLK to GCLK rise on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| dlclkp_2 CLK to GCLK rise on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| dlclkp_2 CLK to GCLK rise on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| dlclkp_2 CLK to GCLK fall on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| dlclkp_2 CLK to GCLK fall on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| dlclkp_2 CLK to GCLK fall on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| dlclkp_2 CLK to GCLK fall on clk_tree_4 at 82.1 ps | dlclkp_2_CLK_GCLK_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| dfrtp_4 CLK to Q rise on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| dfrtp_4 CLK to Q rise on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| dfrtp_4 CLK to Q rise on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| dfrtp_4 CLK to Q rise on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| dfrtp_4 CLK to Q fall on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r0/A | 0.53 | 0.53 | -0.000 |
| dfrtp_4 CLK to Q fall on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| dfrtp_4 CLK to Q fall on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| dfrtp_4 CLK to Q fall on clk_tree_4 at 82.1 ps | dfrtp_4_CLK_Q_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| dfrtp_4 RESET_B to Q fall on clk_tree_4 at 104.3 ps | dfrtp_4_RESET_B_Q_clk_tree_4_r0/A | 0.53 | 0.53 | -0.000 |
| dfrtp_4 RESET_B to Q fall on clk_tree_4 at 104.3 ps | dfrtp_4_RESET_B_Q_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| dfrtp_4 RESET_B to Q fall on clk_tree_4 at 104.3 ps | dfrtp_4_RESET_B_Q_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| dfrtp_4 RESET_B to Q fall on clk_tree_4 at 104.3 ps | dfrtp_4_RESET_B_Q_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| sdfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.001 |
| sdfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r1/A | 0.59 | 0.59 | +0.001 |
| sdfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r2/A | 0.63 | 0.63 | +0.001 |
| sdfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r3/A | 0.65 | 0.65 | +0.001 |
| sdfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| sdfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| sdfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| sdfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | sdfxtp_1_CLK_Q_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| edfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.001 |
| edfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r1/A | 0.59 | 0.59 | +0.001 |
| edfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r2/A | 0.63 | 0.63 | +0.001 |
| edfxtp_1 CLK to Q rise on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r3/A | 0.65 | 0.65 | +0.001 |
| edfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| edfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r1/A | 0.59 | 0.59 | -0.000 |
| edfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r2/A | 0.63 | 0.63 | -0.000 |
| edfxtp_1 CLK to Q fall on clk_tree_4 at 82.1 ps | edfxtp_1_CLK_Q_clk_tree_4_r3/A | 0.65 | 0.65 | -0.000 |
| dlxtp_1 GATE to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.001 |
| dlxtp_1 GATE to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r1/A | 0.59 | 0.59 | +0.001 |
| dlxtp_1 GATE to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r2/A | 0.63 | 0.63 | +0.001 |
| dlxtp_1 GATE to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r3/A | 0.65 | 0.65 | +0.001 |
| dlxtp_1 GATE to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r0/A | 0.53 | 0.53 | +0.000 |
| dlxtp_1 GATE to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r1/A | 0.59 | 0.59 | +0.000 |
| dlxtp_1 GATE to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r2/A | 0.63 | 0.63 | +0.000 |
| dlxtp_1 GATE to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_GATE_Q_clk_tree_4_r3/A | 0.65 | 0.65 | +0.000 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r0/A | 4.51 | 4.45 | -0.052 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r1/A | 5.84 | 5.77 | -0.049 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r2/A | 6.97 | 6.88 | -0.046 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r3/A | 7.89 | 7.80 | -0.044 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r4/A | 8.62 | 8.53 | -0.042 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r5/A | 9.15 | 9.05 | -0.041 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r6/A | 9.47 | 9.38 | -0.040 |
| clkinv_2 A to Y fall on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r7/A | 9.60 | 9.51 | -0.040 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r0/A | 4.51 | 4.45 | -0.051 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r1/A | 5.84 | 5.77 | -0.048 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r2/A | 6.96 | 6.89 | -0.045 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r3/A | 7.89 | 7.81 | -0.043 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r4/A | 8.62 | 8.53 | -0.041 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r5/A | 9.14 | 9.05 | -0.040 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r6/A | 9.47 | 9.38 | -0.039 |
| clkinv_2 A to Y rise on ring_fan_8 at 104.3 ps | clkinv_2_A_Y_ring_fan_8_r7/A | 9.60 | 9.51 | -0.039 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r0/A | 4.53 | 4.45 | -0.068 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r1/A | 5.86 | 5.77 | -0.064 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r2/A | 6.99 | 6.88 | -0.060 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r3/A | 7.92 | 7.80 | -0.057 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r4/A | 8.64 | 8.52 | -0.055 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r5/A | 9.17 | 9.05 | -0.053 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r6/A | 9.50 | 9.38 | -0.052 |
| clkbuf_4 A to X rise on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r7/A | 9.63 | 9.50 | -0.052 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r0/A | 4.57 | 4.45 | -0.107 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r1/A | 5.91 | 5.76 | -0.100 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r2/A | 7.04 | 6.87 | -0.095 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r3/A | 7.97 | 7.79 | -0.091 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r4/A | 8.70 | 8.51 | -0.087 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r5/A | 9.23 | 9.03 | -0.085 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r6/A | 9.56 | 9.36 | -0.083 |
| clkbuf_4 A to X fall on ring_fan_8 at 82.1 ps | clkbuf_4_A_X_ring_fan_8_r7/A | 9.69 | 9.49 | -0.082 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r0/A | 4.48 | 4.45 | -0.021 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r1/A | 5.80 | 5.77 | -0.020 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r2/A | 6.92 | 6.89 | -0.019 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r3/A | 7.85 | 7.81 | -0.019 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r4/A | 8.57 | 8.54 | -0.018 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r5/A | 9.10 | 9.06 | -0.017 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r6/A | 9.43 | 9.39 | -0.017 |
| nand2_1 A to Y fall on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r7/A | 9.56 | 9.52 | -0.017 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r0/A | 4.46 | 4.45 | -0.009 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r1/A | 5.79 | 5.77 | -0.010 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r2/A | 6.91 | 6.89 | -0.010 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r3/A | 7.83 | 7.81 | -0.010 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r4/A | 8.56 | 8.54 | -0.009 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r5/A | 9.09 | 9.06 | -0.009 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r6/A | 9.41 | 9.39 | -0.009 |
| nand2_1 A to Y rise on ring_fan_8 at 104.3 ps | nand2_1_A_Y_ring_fan_8_r7/A | 9.54 | 9.52 | -0.009 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r0/A | 4.48 | 4.45 | -0.020 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r1/A | 5.80 | 5.77 | -0.020 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r2/A | 6.92 | 6.89 | -0.019 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r3/A | 7.85 | 7.81 | -0.019 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r4/A | 8.57 | 8.54 | -0.018 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r5/A | 9.10 | 9.06 | -0.017 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r6/A | 9.43 | 9.39 | -0.017 |
| nand2_1 B to Y fall on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r7/A | 9.56 | 9.52 | -0.017 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r0/A | 4.46 | 4.45 | -0.008 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r1/A | 5.79 | 5.77 | -0.009 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r2/A | 6.91 | 6.89 | -0.009 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r3/A | 7.83 | 7.81 | -0.009 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r4/A | 8.56 | 8.54 | -0.009 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r5/A | 9.08 | 9.07 | -0.009 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r6/A | 9.41 | 9.39 | -0.008 |
| nand2_1 B to Y rise on ring_fan_8 at 104.3 ps | nand2_1_B_Y_ring_fan_8_r7/A | 9.54 | 9.52 | -0.008 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r0/A | 4.49 | 4.45 | -0.031 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r1/A | 5.81 | 5.77 | -0.030 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r2/A | 6.94 | 6.89 | -0.028 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r3/A | 7.86 | 7.81 | -0.027 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r4/A | 8.59 | 8.53 | -0.026 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r5/A | 9.12 | 9.06 | -0.025 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r6/A | 9.45 | 9.39 | -0.025 |
| dlclkp_2 CLK to GCLK rise on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r7/A | 9.58 | 9.52 | -0.024 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r0/A | 4.54 | 4.45 | -0.083 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r1/A | 5.88 | 5.76 | -0.079 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r2/A | 7.01 | 6.88 | -0.074 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r3/A | 7.94 | 7.80 | -0.071 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r4/A | 8.66 | 8.52 | -0.068 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r5/A | 9.19 | 9.04 | -0.066 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r6/A | 9.52 | 9.37 | -0.065 |
| dlclkp_2 CLK to GCLK fall on ring_fan_8 at 82.1 ps | dlclkp_2_CLK_GCLK_ring_fan_8_r7/A | 9.65 | 9.50 | -0.065 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r0/A | 4.53 | 4.45 | -0.067 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r1/A | 5.86 | 5.77 | -0.063 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r2/A | 6.99 | 6.88 | -0.060 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r3/A | 7.91 | 7.80 | -0.057 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r4/A | 8.64 | 8.52 | -0.054 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r5/A | 9.17 | 9.05 | -0.053 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r6/A | 9.50 | 9.38 | -0.052 |
| dfrtp_4 CLK to Q rise on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r7/A | 9.63 | 9.51 | -0.051 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r0/A | 4.43 | 4.44 | +0.013 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r1/A | 5.74 | 5.76 | +0.007 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r2/A | 6.86 | 6.87 | +0.003 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r3/A | 7.78 | 7.78 | -0.001 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r4/A | 8.51 | 8.50 | -0.004 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r5/A | 9.03 | 9.02 | -0.006 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r6/A | 9.36 | 9.35 | -0.008 |
| dfrtp_4 CLK to Q fall on ring_fan_8 at 82.1 ps | dfrtp_4_CLK_Q_ring_fan_8_r7/A | 9.49 | 9.47 | -0.008 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r0/A | 4.43 | 4.45 | +0.013 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r1/A | 5.75 | 5.76 | +0.008 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r2/A | 6.86 | 6.87 | +0.004 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r3/A | 7.78 | 7.78 | -0.000 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r4/A | 8.51 | 8.50 | -0.003 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r5/A | 9.04 | 9.02 | -0.005 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r6/A | 9.36 | 9.35 | -0.006 |
| dfrtp_4 RESET_B to Q fall on ring_fan_8 at 104.3 ps | dfrtp_4_RESET_B_Q_ring_fan_8_r7/A | 9.49 | 9.48 | -0.007 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r0/A | 4.47 | 4.45 | -0.013 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r1/A | 5.79 | 5.77 | -0.013 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r2/A | 6.91 | 6.89 | -0.013 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r3/A | 7.84 | 7.81 | -0.012 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r4/A | 8.56 | 8.54 | -0.012 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r5/A | 9.09 | 9.06 | -0.011 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r6/A | 9.42 | 9.39 | -0.011 |
| sdfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r7/A | 9.55 | 9.52 | -0.011 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r0/A | 4.50 | 4.45 | -0.042 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r1/A | 5.83 | 5.77 | -0.039 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r2/A | 6.95 | 6.89 | -0.037 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r3/A | 7.88 | 7.81 | -0.036 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r4/A | 8.60 | 8.53 | -0.034 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r5/A | 9.13 | 9.06 | -0.033 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r6/A | 9.46 | 9.38 | -0.033 |
| sdfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | sdfxtp_1_CLK_Q_ring_fan_8_r7/A | 9.59 | 9.51 | -0.032 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r0/A | 4.47 | 4.45 | -0.012 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r1/A | 5.79 | 5.77 | -0.012 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r2/A | 6.91 | 6.89 | -0.012 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r3/A | 7.84 | 7.81 | -0.011 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r4/A | 8.56 | 8.54 | -0.011 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r5/A | 9.09 | 9.06 | -0.011 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r6/A | 9.42 | 9.39 | -0.010 |
| edfxtp_1 CLK to Q rise on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r7/A | 9.55 | 9.52 | -0.010 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r0/A | 4.50 | 4.45 | -0.038 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r1/A | 5.82 | 5.77 | -0.036 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r2/A | 6.95 | 6.89 | -0.035 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r3/A | 7.87 | 7.81 | -0.033 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r4/A | 8.60 | 8.53 | -0.032 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r5/A | 9.13 | 9.06 | -0.031 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r6/A | 9.46 | 9.38 | -0.031 |
| edfxtp_1 CLK to Q fall on ring_fan_8 at 82.1 ps | edfxtp_1_CLK_Q_ring_fan_8_r7/A | 9.59 | 9.51 | -0.030 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r0/A | 4.47 | 4.45 | -0.011 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r1/A | 5.79 | 5.77 | -0.011 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r2/A | 6.91 | 6.89 | -0.011 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r3/A | 7.84 | 7.81 | -0.011 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r4/A | 8.56 | 8.54 | -0.011 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r5/A | 9.09 | 9.07 | -0.010 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r6/A | 9.42 | 9.39 | -0.010 |
| dlxtp_1 GATE to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r7/A | 9.55 | 9.52 | -0.010 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r0/A | 4.50 | 4.45 | -0.041 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r1/A | 5.83 | 5.77 | -0.039 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r2/A | 6.95 | 6.89 | -0.037 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r3/A | 7.88 | 7.81 | -0.035 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r4/A | 8.60 | 8.53 | -0.034 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r5/A | 9.13 | 9.06 | -0.033 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r6/A | 9.46 | 9.38 | -0.032 |
| dlxtp_1 GATE to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_GATE_Q_ring_fan_8_r7/A | 9.59 | 9.51 | -0.032 |
| clkinv_2 A to Y fall on m1_min_500_shielded at 104.3 ps | clkinv_2_A_Y_m1_min_500_shielded_r0/A | 30.66 | 29.37 | -0.167 |
| clkinv_2 A to Y rise on m1_min_500_shielded at 104.3 ps | clkinv_2_A_Y_m1_min_500_shielded_r0/A | 30.63 | 29.41 | -0.159 |
| clkbuf_4 A to X rise on m1_min_500_shielded at 82.1 ps | clkbuf_4_A_X_m1_min_500_shielded_r0/A | 30.93 | 29.30 | -0.211 |
| clkbuf_4 A to X fall on m1_min_500_shielded at 82.1 ps | clkbuf_4_A_X_m1_min_500_shielded_r0/A | 31.56 | 29.00 | -0.325 |
| nand2_1 A to Y fall on m1_min_500_shielded at 104.3 ps | nand2_1_A_Y_m1_min_500_shielded_r0/A | 30.14 | 29.55 | -0.078 |
| nand2_1 A to Y rise on m1_min_500_shielded at 104.3 ps | nand2_1_A_Y_m1_min_500_shielded_r0/A | 30.00 | 29.61 | -0.052 |
| nand2_1 B to Y fall on m1_min_500_shielded at 104.3 ps | nand2_1_B_Y_m1_min_500_shielded_r0/A | 30.14 | 29.55 | -0.078 |
| nand2_1 B to Y rise on m1_min_500_shielded at 104.3 ps | nand2_1_B_Y_m1_min_500_shielded_r0/A | 29.99 | 29.61 | -0.051 |
| dlclkp_2 CLK to GCLK rise on m1_min_500_shielded at 82.1 ps | dlclkp_2_CLK_GCLK_m1_min_500_shielded_r0/A | 30.31 | 29.52 | -0.105 |
| dlclkp_2 CLK to GCLK fall on m1_min_500_shielded at 82.1 ps | dlclkp_2_CLK_GCLK_m1_min_500_shielded_r0/A | 31.24 | 29.15 | -0.267 |
| dfrtp_4 CLK to Q rise on m1_min_500_shielded at 82.1 ps | dfrtp_4_CLK_Q_m1_min_500_shielded_r0/A | 30.91 | 29.33 | -0.206 |
| dfrtp_4 CLK to Q fall on m1_min_500_shielded at 82.1 ps | dfrtp_4_CLK_Q_m1_min_500_shielded_r0/A | 29.24 | 28.94 | -0.041 |
| dfrtp_4 RESET_B to Q fall on m1_min_500_shielded at 104.3 ps | dfrtp_4_RESET_B_Q_m1_min_500_shielded_r0/A | 29.27 | 28.95 | -0.043 |
| sdfxtp_1 CLK to Q rise on m1_min_500_shielded at 82.1 ps | sdfxtp_1_CLK_Q_m1_min_500_shielded_r0/A | 30.00 | 29.61 | -0.052 |
| sdfxtp_1 CLK to Q fall on m1_min_500_shielded at 82.1 ps | sdfxtp_1_CLK_Q_m1_min_500_shielded_r0/A | 30.46 | 29.44 | -0.134 |
| edfxtp_1 CLK to Q rise on m1_min_500_shielded at 82.1 ps | edfxtp_1_CLK_Q_m1_min_500_shielded_r0/A | 30.00 | 29.61 | -0.052 |
| edfxtp_1 CLK to Q fall on m1_min_500_shielded at 82.1 ps | edfxtp_1_CLK_Q_m1_min_500_shielded_r0/A | 29.79 | 29.46 | -0.044 |
| dlxtp_1 GATE to Q rise on m1_min_500_shielded at 82.1 ps | dlxtp_1_GATE_Q_m1_min_500_shielded_r0/A | 30.00 | 29.61 | -0.052 |
| dlxtp_1 GATE to Q fall on m1_min_500_shielded at 82.1 ps | dlxtp_1_GATE_Q_m1_min_500_shielded_r0/A | 30.47 | 29.44 | -0.134 |
| clkinv_2 A to Y fall on m2_2x_100_open at 104.3 ps | clkinv_2_A_Y_m2_2x_100_open_r0/A | 0.69 | 0.69 | -0.000 |
| clkinv_2 A to Y rise on m2_2x_100_open at 104.3 ps | clkinv_2_A_Y_m2_2x_100_open_r0/A | 0.69 | 0.69 | -0.000 |
| clkbuf_4 A to X rise on m2_2x_100_open at 82.1 ps | clkbuf_4_A_X_m2_2x_100_open_r0/A | 0.69 | 0.69 | -0.000 |
| clkbuf_4 A to X fall on m2_2x_100_open at 82.1 ps | clkbuf_4_A_X_m2_2x_100_open_r0/A | 0.69 | 0.69 | -0.000 |
| nand2_1 A to Y fall on m2_2x_100_open at 104.3 ps | nand2_1_A_Y_m2_2x_100_open_r0/A | 0.69 | 0.70 | +0.000 |
| nand2_1 A to Y rise on m2_2x_100_open at 104.3 ps | nand2_1_A_Y_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.001 |
| nand2_1 B to Y fall on m2_2x_100_open at 104.3 ps | nand2_1_B_Y_m2_2x_100_open_r0/A | 0.69 | 0.70 | +0.000 |
| nand2_1 B to Y rise on m2_2x_100_open at 104.3 ps | nand2_1_B_Y_m2_2x_100_open_r0/A | 0.70 | 0.70 | +0.000 |
| dlclkp_2 CLK to GCLK rise on m2_2x_100_open at 82.1 ps | dlclkp_2_CLK_GCLK_m2_2x_100_open_r0/A | 0.69 | 0.70 | +0.000 |
| dlclkp_2 CLK to GCLK fall on m2_2x_100_open at 82.1 ps | dlclkp_2_CLK_GCLK_m2_2x_100_open_r0/A | 0.69 | 0.69 | -0.000 |
| dfrtp_4 CLK to Q rise on m2_2x_100_open at 82.1 ps | dfrtp_4_CLK_Q_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.000 |
| dfrtp_4 CLK to Q fall on m2_2x_100_open at 82.1 ps | dfrtp_4_CLK_Q_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.000 |
| dfrtp_4 RESET_B to Q fall on m2_2x_100_open at 104.3 ps | dfrtp_4_RESET_B_Q_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.000 |
| sdfxtp_1 CLK to Q rise on m2_2x_100_open at 82.1 ps | sdfxtp_1_CLK_Q_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.001 |
| sdfxtp_1 CLK to Q fall on m2_2x_100_open at 82.1 ps | sdfxtp_1_CLK_Q_m2_2x_100_open_r0/A | 0.69 | 0.69 | +0.000 |
| edfxtp_1 CLK to Q rise on m2_2x_100_open at 82.1 ps | edfxtp_1_CLK_Q_m2_2x_100_open_r0/A | 0.69 | 0.70 | +0.000 |
| edfxtp_1 CLK to Q fall on m2_2x_100_open at 82.1 ps | edfxtp_1_CLK_Q_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.000 |
| dlxtp_1 GATE to Q rise on m2_2x_100_open at 82.1 ps | dlxtp_1_GATE_Q_m2_2x_100_open_r0/A | 0.70 | 0.70 | -0.001 |
| dlxtp_1 GATE to Q fall on m2_2x_100_open at 82.1 ps | dlxtp_1_GATE_Q_m2_2x_100_open_r0/A | 0.69 | 0.71 | +0.016 |
| clkinv_2 A to Y fall on m3_min_2000_open at 104.3 ps | clkinv_2_A_Y_m3_min_2000_open_r0/A | 32.54 | 31.53 | -0.123 |
| clkinv_2 A to Y rise on m3_min_2000_open at 104.3 ps | clkinv_2_A_Y_m3_min_2000_open_r0/A | 32.51 | 31.56 | -0.117 |
| clkbuf_4 A to X rise on m3_min_2000_open at 82.1 ps | clkbuf_4_A_X_m3_min_2000_open_r0/A | 32.76 | 31.48 | -0.156 |
| clkbuf_4 A to X fall on m3_min_2000_open at 82.1 ps | clkbuf_4_A_X_m3_min_2000_open_r0/A | 33.33 | 31.25 | -0.249 |
| nand2_1 A to Y fall on m3_min_2000_open at 104.3 ps | nand2_1_A_Y_m3_min_2000_open_r0/A | 32.13 | 31.67 | -0.057 |
| nand2_1 A to Y rise on m3_min_2000_open at 104.3 ps | nand2_1_A_Y_m3_min_2000_open_r0/A | 32.01 | 31.71 | -0.038 |
| nand2_1 B to Y fall on m3_min_2000_open at 104.3 ps | nand2_1_B_Y_m3_min_2000_open_r0/A | 32.13 | 31.67 | -0.057 |
| nand2_1 B to Y rise on m3_min_2000_open at 104.3 ps | nand2_1_B_Y_m3_min_2000_open_r0/A | 32.01 | 31.71 | -0.037 |
| dlclkp_2 CLK to GCLK rise on m3_min_2000_open at 82.1 ps | dlclkp_2_CLK_GCLK_m3_min_2000_open_r0/A | 32.27 | 31.64 | -0.078 |
| dlclkp_2 CLK to GCLK fall on m3_min_2000_open at 82.1 ps | dlclkp_2_CLK_GCLK_m3_min_2000_open_r0/A | 33.00 | 31.37 | -0.198 |
| dfrtp_4 CLK to Q rise on m3_min_2000_open at 82.1 ps | dfrtp_4_CLK_Q_m3_min_2000_open_r0/A | 32.76 | 31.49 | -0.154 |
| dfrtp_4 CLK to Q fall on m3_min_2000_open at 82.1 ps | dfrtp_4_CLK_Q_m3_min_2000_open_r0/A | 31.32 | 31.16 | -0.021 |
| dfrtp_4 RESET_B to Q fall on m3_min_2000_open at 104.3 ps | dfrtp_4_RESET_B_Q_m3_min_2000_open_r0/A | 31.31 | 31.07 | -0.031 |
| sdfxtp_1 CLK to Q rise on m3_min_2000_open at 82.1 ps | sdfxtp_1_CLK_Q_m3_min_2000_open_r0/A | 32.02 | 31.71 | -0.039 |
| sdfxtp_1 CLK to Q fall on m3_min_2000_open at 82.1 ps | sdfxtp_1_CLK_Q_m3_min_2000_open_r0/A | 32.38 | 31.59 | -0.099 |
| edfxtp_1 CLK to Q rise on m3_min_2000_open at 82.1 ps | edfxtp_1_CLK_Q_m3_min_2000_open_r0/A | 32.02 | 31.71 | -0.038 |
| edfxtp_1 CLK to Q fall on m3_min_2000_open at 82.1 ps | edfxtp_1_CLK_Q_m3_min_2000_open_r0/A | 32.40 | 31.59 | -0.099 |
| dlxtp_1 GATE to Q rise on m3_min_2000_open at 82.1 ps | dlxtp_1_GATE_Q_m3_min_2000_open_r0/A | 32.02 | 31.71 | -0.038 |
| dlxtp_1 GATE to Q fall on m3_min_2000_open at 82.1 ps | dlxtp_1_GATE_Q_m3_min_2000_open_r0/A | 32.38 | 31.59 | -0.099 |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r0/CLK | 7.29 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r1/CLK | 9.70 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r2/CLK | 11.95 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r3/CLK | 14.02 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r4/CLK | 15.93 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r5/CLK | 17.68 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r6/CLK | 19.26 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r7/CLK | 20.67 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r8/CLK | 21.92 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r9/CLK | 23.01 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r10/CLK | 23.92 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r11/CLK | 24.68 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r12/CLK | 25.27 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r13/CLK | 25.70 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r14/CLK | 25.96 | 0.00 | not judged |
| dlxtp_1 D to Q rise on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r15/CLK | 26.05 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r0/CLK | 7.38 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r1/CLK | 9.81 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r2/CLK | 12.07 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r3/CLK | 14.16 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r4/CLK | 16.08 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r5/CLK | 17.83 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r6/CLK | 19.42 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r7/CLK | 20.84 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r8/CLK | 22.09 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r9/CLK | 23.17 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r10/CLK | 24.10 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r11/CLK | 24.85 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r12/CLK | 25.44 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r13/CLK | 25.87 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r14/CLK | 26.13 | 0.00 | not judged |
| dlxtp_1 D to Q fall on cg_trunk_16 at 82.1 ps | dlxtp_1_D_Q_cg_trunk_16_r15/CLK | 26.22 | 0.00 | not judged |
| dlxtp_1 D to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r0/A | 0.53 | 0.00 | not judged |
| dlxtp_1 D to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r1/A | 0.59 | 0.00 | not judged |
| dlxtp_1 D to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r2/A | 0.63 | 0.00 | not judged |
| dlxtp_1 D to Q rise on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r3/A | 0.65 | 0.00 | not judged |
| dlxtp_1 D to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r0/A | 0.53 | 0.00 | not judged |
| dlxtp_1 D to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r1/A | 0.59 | 0.00 | not judged |
| dlxtp_1 D to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r2/A | 0.63 | 0.00 | not judged |
| dlxtp_1 D to Q fall on clk_tree_4 at 82.1 ps | dlxtp_1_D_Q_clk_tree_4_r3/A | 0.65 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r0/A | 4.47 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r1/A | 5.79 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r2/A | 6.91 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r3/A | 7.84 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r4/A | 8.56 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r5/A | 9.09 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r6/A | 9.42 | 0.00 | not judged |
| dlxtp_1 D to Q rise on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r7/A | 9.55 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r0/A | 4.50 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r1/A | 5.83 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r2/A | 6.95 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r3/A | 7.88 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r4/A | 8.60 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r5/A | 9.13 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r6/A | 9.46 | 0.00 | not judged |
| dlxtp_1 D to Q fall on ring_fan_8 at 82.1 ps | dlxtp_1_D_Q_ring_fan_8_r7/A | 9.59 | 0.00 | not judged |
| dlxtp_1 D to Q rise on m1_min_500_shielded at 82.1 ps | dlxtp_1_D_Q_m1_min_500_shielded_r0/A | 30.00 | 0.00 | not judged |
| dlxtp_1 D to Q fall on m1_min_500_shielded at 82.1 ps | dlxtp_1_D_Q_m1_min_500_shielded_r0/A | 30.47 | 0.00 | not judged |
| dlxtp_1 D to Q rise on m2_2x_100_open at 82.1 ps | dlxtp_1_D_Q_m2_2x_100_open_r0/A | 0.70 | 0.00 | not judged |
| dlxtp_1 D to Q fall on m2_2x_100_open at 82.1 ps | dlxtp_1_D_Q_m2_2x_100_open_r0/A | 0.69 | 0.00 | not judged |
| dlxtp_1 D to Q rise on m3_min_2000_open at 82.1 ps | dlxtp_1_D_Q_m3_min_2000_open_r0/A | 32.02 | 0.00 | not judged |
| dlxtp_1 D to Q fall on m3_min_2000_open at 82.1 ps | dlxtp_1_D_Q_m3_min_2000_open_r0/A | 32.38 | 0.00 | not judged |
