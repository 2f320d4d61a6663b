# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_rerun_rest.toml`, started at commit 408641d on 2026-12-21 18:57 UTC, which ran on 8 workers and took 7122 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 5946 | 5880 | 0 | 373 |
| sky130_fd_sc_hd__dlclkp_2 | 99 | 170 | 0 | 7 |
| sky130_fd_sc_hd__dlxtp_1 | 2680 | 1072 | 0 | 303 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__dfrtp_4 (5946 s), sky130_fd_sc_hd__dlxtp_1 (2680 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). A grid whose axes went on to the second or third level, where an axis may take 33 or 65 slews rather than 17, says so. Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews, and for neighbours more than 9 times apart the slew nearest their arithmetic mean as well, on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells at every pair of such points. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK rise_constraint | 10 by 7 | 165 | 14 | 80 | +0.85 at 182.68 ps by 24.75 ps (32.17 ps against 30.46 ps) |
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK fall_constraint | 12 by 11, level 2 | 342 | 24 | 149 | +0.98 at 1104.17 ps by 36.91 ps (-29.76 ps against -31.71 ps) |
| sky130_fd_sc_hd__dfrtp_4 recovery_rising of RESET_B to CLK rise_constraint | 14 by 9, level 2 | 323 | 22 | 144 | +0.85 at 496.33 ps by 999.14 ps (-27.25 ps against -28.96 ps) |
| sky130_fd_sc_hd__dfrtp_4 removal_rising of RESET_B to CLK rise_constraint | 6 by 5 | 76 | 11 | 41 | +0.41 at 24.75 ps by 55.05 ps (290.03 ps against 284.17 ps) |
| sky130_fd_sc_hd__dfrtp_4 min_pulse_width of CLK to CLK rise_constraint | 5 by 1 | 10 | 5 | 5 | -0.83 at 272.47 ps (230.20 ps against 240.14 ps) |
| sky130_fd_sc_hd__dfrtp_4 min_pulse_width of CLK to CLK fall_constraint | 5 by 1 | 10 | 5 | 5 | -0.82 at 272.47 ps (356.98 ps against 372.17 ps) |
| sky130_fd_sc_hd__dfrtp_4 min_pulse_width of RESET_B to RESET_B fall_constraint | 5 by 1 | 10 | 5 | 5 | -0.37 at 904.10 ps (1041.35 ps against 1060.77 ps) |
| sky130_fd_sc_hd__dlclkp_2 min_pulse_width of CLK to CLK fall_constraint | 7 by 1 | 13 | 5 | 6 | +0.75 at 55.05 ps (167.76 ps against 161.67 ps) |
| sky130_fd_sc_hd__dlxtp_1 setup_falling of D to GATE rise_constraint | 7 by 9 | 150 | 15 | 65 | -0.85 at 2456.43 ps by 406.40 ps (36.14 ps against 37.85 ps) |
| sky130_fd_sc_hd__dlxtp_1 setup_falling of D to GATE fall_constraint | 10 by 10 | 226 | 17 | 95 | -0.82 at 149.58 ps by 182.68 ps (45.42 ps against 47.38 ps) |
| sky130_fd_sc_hd__dlxtp_1 hold_falling of D to GATE rise_constraint | 7 by 9 | 156 | 13 | 72 | -0.98 at 904.10 ps by 24.75 ps (-24.55 ps against -22.60 ps) |
| sky130_fd_sc_hd__dlxtp_1 hold_falling of D to GATE fall_constraint | 8 by 9 | 162 | 17 | 72 | -0.98 at 2011.35 ps by 2011.35 ps (19.99 ps against 21.94 ps) |
| sky130_fd_sc_hd__dlxtp_1 min_pulse_width of GATE to GATE rise_constraint | 5 by 1 | 10 | 5 | 5 | -0.96 at 2011.35 ps (251.76 ps against 264.42 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 5 timing checks | 5946 |
| sky130_fd_sc_hd__dlclkp_2 | 1 timing checks | 99 |
| sky130_fd_sc_hd__dlxtp_1 | 3 timing checks | 2680 |

Only the sample's tables (setup_rising CLK to D, recovery_rising CLK to RESET_B, removal_rising CLK to RESET_B, min_pulse_width CLK to CLK, min_pulse_width RESET_B to RESET_B of sky130_fd_sc_hd__dfrtp_4; min_pulse_width CLK to CLK of sky130_fd_sc_hd__dlclkp_2; setup_falling GATE to D, hold_falling GATE to D, min_pulse_width GATE to GATE of sky130_fd_sc_hd__dlxtp_1) were characterised. Every other table was read from `lib/tt/ustrip_tt.lib`, which holds no refinement figures, so their arcs are not listed above.
