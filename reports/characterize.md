# Characterisation at tt

This report was written by `ustrip characterize --corner tt`, started at commit d816da3 on 2026-12-20 15:58 UTC (the program of that run stamped the report with the commit checked out when it finished, 2324292 with uncommitted changes at 17:14 UTC; the commits between changed the solver and the net hand checks, not the characterisation, and the stamp is taken at the start since), which ran on 5 workers and took 4540 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 255 | 161 | 320 | 0 |
| sky130_fd_sc_hd__clkinv_2 | 190 | 125 | 395 | 0 |
| sky130_fd_sc_hd__dfrtp_4 | 2739 | 1488 | 440 | 63 |
| sky130_fd_sc_hd__dlclkp_2 | 823 | 469 | 320 | 39 |
| sky130_fd_sc_hd__dlxtp_1 | 668 | 396 | 290 | 39 |
| sky130_fd_sc_hd__edfxtp_1 | 1655 | 710 | 145 | 78 |
| sky130_fd_sc_hd__nand2_1 | 324 | 129 | 790 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | 2445 | 1062 | 145 | 114 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__clkbuf_4 (255 s), sky130_fd_sc_hd__clkinv_2 (190 s), sky130_fd_sc_hd__dfrtp_4 (2739 s), sky130_fd_sc_hd__dlclkp_2 (823 s), sky130_fd_sc_hd__dlxtp_1 (668 s), sky130_fd_sc_hd__edfxtp_1 (1655 s), sky130_fd_sc_hd__nand2_1 (324 s), sky130_fd_sc_hd__sdfxtp_1 (2445 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 A to X | 11 by 14 | 154 | 166 | 2 | 0 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 14 by 14 | 196 | 199 | 2 | 17 |
| sky130_fd_sc_hd__dfrtp_4 CLK to Q | 9 by 9 | 81 | 64 | 1 | 0 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B to Q | 13 by 11 | 143 | 152 | 2 | 0 |
| sky130_fd_sc_hd__dlclkp_2 CLK to GCLK | 11 by 14 | 154 | 166 | 2 | 0 |
| sky130_fd_sc_hd__dlxtp_1 D to Q | 9 by 9 | 81 | 64 | 1 | 0 |
| sky130_fd_sc_hd__dlxtp_1 GATE to Q | 9 by 9 | 81 | 64 | 1 | 0 |
| sky130_fd_sc_hd__edfxtp_1 CLK to Q | 9 by 9 | 81 | 64 | 1 | 0 |
| sky130_fd_sc_hd__nand2_1 A to Y | 14 by 14 | 196 | 199 | 2 | 13 |
| sky130_fd_sc_hd__nand2_1 B to Y | 14 by 14 | 196 | 199 | 2 | 10 |
| sky130_fd_sc_hd__sdfxtp_1 CLK to Q | 9 by 9 | 81 | 64 | 1 | 0 |

CPU time of each step, ngspice included. A check's step is every search of its tables.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | leakage and pin capacitance | 17 |
| sky130_fd_sc_hd__clkbuf_4 | combinational A to X | 238 |
| sky130_fd_sc_hd__clkinv_2 | leakage and pin capacitance | 18 |
| sky130_fd_sc_hd__clkinv_2 | combinational A to Y | 172 |
| sky130_fd_sc_hd__dfrtp_4 | leakage and pin capacitance | 48 |
| sky130_fd_sc_hd__dfrtp_4 | rising_edge CLK to Q | 376 |
| sky130_fd_sc_hd__dfrtp_4 | clear RESET_B to Q | 1598 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising of D to CLK | 198 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising of D to CLK | 175 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising of RESET_B to CLK | 70 |
| sky130_fd_sc_hd__dfrtp_4 | removal_rising of RESET_B to CLK | 73 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width of CLK to CLK | 82 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width of RESET_B to RESET_B | 40 |
| sky130_fd_sc_hd__dfrtp_4 | energy of CLK with the outputs holding | 35 |
| sky130_fd_sc_hd__dfrtp_4 | energy of D with the outputs holding | 22 |
| sky130_fd_sc_hd__dfrtp_4 | energy of RESET_B with the outputs holding | 23 |
| sky130_fd_sc_hd__dlclkp_2 | leakage and pin capacitance | 43 |
| sky130_fd_sc_hd__dlclkp_2 | combinational CLK to GCLK | 509 |
| sky130_fd_sc_hd__dlclkp_2 | setup_rising of GATE to CLK | 100 |
| sky130_fd_sc_hd__dlclkp_2 | hold_rising of GATE to CLK | 102 |
| sky130_fd_sc_hd__dlclkp_2 | min_pulse_width of CLK to CLK | 38 |
| sky130_fd_sc_hd__dlclkp_2 | energy of CLK with the outputs holding | 16 |
| sky130_fd_sc_hd__dlclkp_2 | energy of GATE with the outputs holding | 15 |
| sky130_fd_sc_hd__dlxtp_1 | leakage and pin capacitance | 36 |
| sky130_fd_sc_hd__dlxtp_1 | combinational D to Q | 185 |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge GATE to Q | 175 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling of D to GATE | 86 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling of D to GATE | 81 |
| sky130_fd_sc_hd__dlxtp_1 | min_pulse_width of GATE to GATE | 69 |
| sky130_fd_sc_hd__dlxtp_1 | energy of D with the outputs holding | 14 |
| sky130_fd_sc_hd__dlxtp_1 | energy of GATE with the outputs holding | 22 |
| sky130_fd_sc_hd__edfxtp_1 | leakage and pin capacitance | 54 |
| sky130_fd_sc_hd__edfxtp_1 | rising_edge CLK to Q | 281 |
| sky130_fd_sc_hd__edfxtp_1 | setup_rising of D to CLK | 178 |
| sky130_fd_sc_hd__edfxtp_1 | hold_rising of D to CLK | 202 |
| sky130_fd_sc_hd__edfxtp_1 | setup_rising of DE to CLK | 342 |
| sky130_fd_sc_hd__edfxtp_1 | hold_rising of DE to CLK | 361 |
| sky130_fd_sc_hd__edfxtp_1 | min_pulse_width of CLK to CLK | 165 |
| sky130_fd_sc_hd__edfxtp_1 | energy of CLK with the outputs holding | 32 |
| sky130_fd_sc_hd__edfxtp_1 | energy of D with the outputs holding | 19 |
| sky130_fd_sc_hd__edfxtp_1 | energy of DE with the outputs holding | 20 |
| sky130_fd_sc_hd__nand2_1 | leakage and pin capacitance | 22 |
| sky130_fd_sc_hd__nand2_1 | combinational A to Y | 154 |
| sky130_fd_sc_hd__nand2_1 | combinational B to Y | 148 |
| sky130_fd_sc_hd__sdfxtp_1 | leakage and pin capacitance | 81 |
| sky130_fd_sc_hd__sdfxtp_1 | rising_edge CLK to Q | 546 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising of D to CLK | 136 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising of D to CLK | 145 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising of SCD to CLK | 175 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising of SCD to CLK | 207 |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising of SCE to CLK | 374 |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising of SCE to CLK | 356 |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width of CLK to CLK | 334 |
| sky130_fd_sc_hd__sdfxtp_1 | energy of CLK with the outputs holding | 37 |
| sky130_fd_sc_hd__sdfxtp_1 | energy of D with the outputs holding | 17 |
| sky130_fd_sc_hd__sdfxtp_1 | energy of SCD with the outputs holding | 18 |
| sky130_fd_sc_hd__sdfxtp_1 | energy of SCE with the outputs holding | 18 |

Pin capacitance as written (charge over the whole swing until the cell settles) beside the charge over the input ramp alone, and the receiver capacitances as written: C1 is the charge up to the input's delay threshold over the swing up to it, and C2 the charge from there until the cell settles over the rest of the swing. Every figure is taken at the second index slew, in fF.

| cell | pin | rise | fall | rise over the ramp | fall over the ramp | rise C1 | rise C2 | fall C1 | fall C2 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | A | 2.310 | 2.310 | 1.884 | 1.804 | 2.010 | 2.611 | 1.672 | 2.948 |
| sky130_fd_sc_hd__clkinv_2 | A | 5.516 | 5.516 | 4.667 | 4.409 | 4.578 | 6.457 | 3.798 | 7.236 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | 2.071 | 2.071 | 1.621 | 1.568 | 1.651 | 2.492 | 1.514 | 2.629 |
| sky130_fd_sc_hd__dfrtp_4 | D | 2.152 | 2.152 | 1.824 | 1.770 | 1.711 | 2.595 | 1.746 | 2.559 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | 3.795 | 3.749 | 3.700 | 3.646 | 3.603 | 3.991 | 3.564 | 3.937 |
| sky130_fd_sc_hd__dlclkp_2 | CLK | 4.652 | 4.630 | 3.942 | 3.782 | 3.906 | 5.401 | 3.659 | 5.602 |
| sky130_fd_sc_hd__dlclkp_2 | GATE | 1.920 | 1.896 | 1.768 | 1.681 | 1.709 | 2.133 | 1.618 | 2.175 |
| sky130_fd_sc_hd__dlxtp_1 | D | 2.044 | 2.044 | 1.605 | 1.539 | 1.556 | 2.534 | 1.466 | 2.623 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 1.983 | 1.983 | 1.581 | 1.525 | 1.589 | 2.378 | 1.465 | 2.502 |
| sky130_fd_sc_hd__edfxtp_1 | CLK | 2.037 | 2.037 | 1.611 | 1.558 | 1.649 | 2.426 | 1.504 | 2.571 |
| sky130_fd_sc_hd__edfxtp_1 | D | 1.429 | 1.469 | 1.450 | 1.359 | 1.481 | 1.378 | 1.294 | 1.645 |
| sky130_fd_sc_hd__edfxtp_1 | DE | 3.603 | 3.578 | 3.128 | 3.018 | 3.064 | 4.144 | 2.856 | 4.303 |
| sky130_fd_sc_hd__nand2_1 | A | 2.484 | 2.484 | 1.968 | 1.988 | 1.995 | 2.974 | 1.803 | 3.165 |
| sky130_fd_sc_hd__nand2_1 | B | 2.435 | 2.402 | 2.157 | 2.026 | 2.091 | 2.780 | 1.930 | 2.875 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | 2.037 | 2.037 | 1.609 | 1.557 | 1.644 | 2.431 | 1.503 | 2.573 |
| sky130_fd_sc_hd__sdfxtp_1 | D | 1.798 | 1.797 | 1.508 | 1.451 | 1.526 | 2.071 | 1.428 | 2.168 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | 1.679 | 1.662 | 1.648 | 1.606 | 1.590 | 1.770 | 1.583 | 1.743 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | 3.739 | 3.774 | 3.174 | 3.036 | 3.215 | 4.266 | 2.781 | 4.769 |

These centres still miss the refinement tolerance (2.5 % or 1 ps) with both axes at their limit. The last column is the miss as a multiple of the tolerance.

| arc | slew ps | load fF | figure | miss |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 92.695 | fall delay | 1.49 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 2587.13 | 92.695 | fall delay | 1.39 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 2587.13 | 235.062 | fall delay | 1.28 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 791.74 | 92.695 | fall delay | 1.26 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1162.92 | 92.695 | fall delay | 1.25 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 92.695 | rise delay | 1.20 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 1.755 | fall delay | 1.20 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 1.076 | fall delay | 1.20 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 235.062 | fall delay | 1.19 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 0.692 | fall delay | 1.14 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 2587.13 | 92.695 | rise delay | 1.08 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 235.062 | rise slew | 1.05 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 2587.13 | 235.062 | rise delay | 1.05 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 92.695 | fall slew | 1.03 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1162.92 | 92.695 | rise delay | 1.03 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 2587.13 | 1.755 | fall delay | 1.01 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 1761.38 | 4.450 | fall delay | 1.00 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 1.439 | fall delay | 1.85 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 0.954 | fall delay | 1.59 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 0.651 | fall delay | 1.51 |
| sky130_fd_sc_hd__nand2_1 A to Y | 2587.13 | 2.107 | fall delay | 1.29 |
| sky130_fd_sc_hd__nand2_1 A to Y | 2587.13 | 1.439 | fall delay | 1.28 |
| sky130_fd_sc_hd__nand2_1 A to Y | 2587.13 | 3.179 | fall delay | 1.27 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 2.107 | fall delay | 1.26 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 42.252 | fall delay | 1.26 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 3.179 | fall delay | 1.16 |
| sky130_fd_sc_hd__nand2_1 A to Y | 2587.13 | 42.252 | fall delay | 1.15 |
| sky130_fd_sc_hd__nand2_1 A to Y | 1761.38 | 93.355 | fall delay | 1.13 |
| sky130_fd_sc_hd__nand2_1 A to Y | 791.74 | 42.252 | fall delay | 1.07 |
| sky130_fd_sc_hd__nand2_1 A to Y | 2587.13 | 93.355 | fall delay | 1.04 |
| sky130_fd_sc_hd__nand2_1 B to Y | 1761.38 | 0.953 | fall delay | 1.58 |
| sky130_fd_sc_hd__nand2_1 B to Y | 1761.38 | 0.651 | fall delay | 1.50 |
| sky130_fd_sc_hd__nand2_1 B to Y | 1761.38 | 1.438 | fall delay | 1.37 |
| sky130_fd_sc_hd__nand2_1 B to Y | 2587.13 | 1.438 | fall delay | 1.24 |
| sky130_fd_sc_hd__nand2_1 B to Y | 1761.38 | 42.146 | fall delay | 1.16 |
| sky130_fd_sc_hd__nand2_1 B to Y | 2587.13 | 2.105 | fall delay | 1.12 |
| sky130_fd_sc_hd__nand2_1 B to Y | 2587.13 | 42.146 | fall delay | 1.11 |
| sky130_fd_sc_hd__nand2_1 B to Y | 1761.38 | 3.176 | fall delay | 1.06 |
| sky130_fd_sc_hd__nand2_1 B to Y | 1761.38 | 2.105 | fall delay | 1.05 |
| sky130_fd_sc_hd__nand2_1 B to Y | 2587.13 | 3.176 | fall delay | 1.01 |
