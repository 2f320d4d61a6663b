# Characterisation at tt

This report was written by `ustrip characterize --corner tt`, which ran on 8 workers and took 788 s of wall time. CPU time counts ngspice and the program together.

| cell | CPU s | wall s |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 226 | 52 |
| sky130_fd_sc_hd__clkinv_2 | 203 | 49 |
| sky130_fd_sc_hd__dfrtp_4 | 2794 | 605 |
| sky130_fd_sc_hd__nand2_1 | 434 | 82 |

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 A to X | 11 by 14 | 154 | 166 | 2 | 0 |
| sky130_fd_sc_hd__clkinv_2 A to Y | 14 by 14 | 196 | 199 | 2 | 17 |
| sky130_fd_sc_hd__dfrtp_4 CLK to Q | 9 by 9 | 81 | 64 | 1 | 0 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B to Q | 13 by 11 | 143 | 152 | 2 | 0 |
| sky130_fd_sc_hd__nand2_1 A to Y | 14 by 14 | 196 | 199 | 2 | 13 |
| sky130_fd_sc_hd__nand2_1 B to Y | 14 by 14 | 196 | 199 | 2 | 10 |

CPU time of each step, ngspice included. A check's step is every search of its tables.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | leakage and pin capacitance | 17 |
| sky130_fd_sc_hd__clkbuf_4 | combinational A to X | 209 |
| sky130_fd_sc_hd__clkinv_2 | leakage and pin capacitance | 14 |
| sky130_fd_sc_hd__clkinv_2 | combinational A to Y | 189 |
| sky130_fd_sc_hd__dfrtp_4 | leakage and pin capacitance | 65 |
| sky130_fd_sc_hd__dfrtp_4 | rising_edge CLK to Q | 423 |
| sky130_fd_sc_hd__dfrtp_4 | clear RESET_B to Q | 1574 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising of D to CLK | 182 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising of D to CLK | 183 |
| sky130_fd_sc_hd__dfrtp_4 | recovery_rising of RESET_B to CLK | 84 |
| sky130_fd_sc_hd__dfrtp_4 | removal_rising of RESET_B to CLK | 72 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width of CLK to CLK | 82 |
| sky130_fd_sc_hd__dfrtp_4 | min_pulse_width of RESET_B to RESET_B | 39 |
| sky130_fd_sc_hd__dfrtp_4 | energy of CLK with the outputs holding | 39 |
| sky130_fd_sc_hd__dfrtp_4 | energy of D with the outputs holding | 22 |
| sky130_fd_sc_hd__dfrtp_4 | energy of RESET_B with the outputs holding | 28 |
| sky130_fd_sc_hd__nand2_1 | leakage and pin capacitance | 29 |
| sky130_fd_sc_hd__nand2_1 | combinational A to Y | 205 |
| sky130_fd_sc_hd__nand2_1 | combinational B to Y | 200 |

Pin capacitance as written (charge over the whole swing until the cell settles) beside the charge over the input ramp alone, at the second index slew, in fF.

| cell | pin | rise | fall | rise over the ramp | fall over the ramp |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | A | 2.310 | 2.310 | 1.884 | 1.804 |
| sky130_fd_sc_hd__clkinv_2 | A | 5.516 | 5.516 | 4.667 | 4.409 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | 2.071 | 2.071 | 1.621 | 1.568 |
| sky130_fd_sc_hd__dfrtp_4 | D | 2.152 | 2.152 | 1.824 | 1.770 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | 3.795 | 3.749 | 3.700 | 3.646 |
| sky130_fd_sc_hd__nand2_1 | A | 2.484 | 2.484 | 1.968 | 1.988 |
| sky130_fd_sc_hd__nand2_1 | B | 2.435 | 2.402 | 2.157 | 2.026 |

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
