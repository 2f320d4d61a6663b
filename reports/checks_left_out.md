# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_sample_left_out.toml`, started at commit e328bb3 on 2026-12-21 13:00 UTC, which ran on 8 workers and took 3295 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 5484 | 1894 | 0 | 321 |
| sky130_fd_sc_hd__dlclkp_2 | 3235 | 1400 | 0 | 332 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__dfrtp_4 (5484 s), sky130_fd_sc_hd__dlclkp_2 (3235 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK rise_constraint | 9 by 7 | 125 | 9 | 54 | +0.85 at 182.68 ps by 24.75 ps (32.17 ps against 30.46 ps) |
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK fall_constraint | 12 by 11 | 331 | 22 | 138 | +0.98 at 1104.17 ps by 36.91 ps (-29.76 ps against -31.71 ps) |
| sky130_fd_sc_hd__dfrtp_4 recovery_rising of RESET_B to CLK rise_constraint | 14 by 9 | 299 | 20 | 120 | +0.85 at 496.33 ps by 999.14 ps (-27.25 ps against -28.96 ps) |
| sky130_fd_sc_hd__dlclkp_2 setup_rising of GATE to CLK rise_constraint | 6 by 6 | 71 | 5 | 35 | +0.78 at 406.40 ps by 24.75 ps (91.21 ps against 87.79 ps) |
| sky130_fd_sc_hd__dlclkp_2 setup_rising of GATE to CLK fall_constraint | 13 by 10 | 309 | 23 | 127 | -0.57 at 1820.03 ps by 272.47 ps (90.89 ps against 93.58 ps) |
| sky130_fd_sc_hd__dlclkp_2 hold_rising of GATE to CLK rise_constraint | 6 by 6 | 71 | 5 | 35 | +0.87 at 122.47 ps by 2011.35 ps (-199.89 ps against -208.94 ps) |
| sky130_fd_sc_hd__dlclkp_2 hold_rising of GATE to CLK fall_constraint | 13 by 10 | 309 | 24 | 125 | +0.66 at 1820.03 ps by 272.47 ps (-78.27 ps against -80.96 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 2 timing checks | 5484 |
| sky130_fd_sc_hd__dlclkp_2 | 2 timing checks | 3235 |

Only the sample's tables (setup_rising CLK to D, recovery_rising CLK to RESET_B of sky130_fd_sc_hd__dfrtp_4; setup_rising CLK to GATE, hold_rising CLK to GATE of sky130_fd_sc_hd__dlclkp_2) were characterised. Every other table was read from `lib/tt/ustrip_tt.lib`, which holds no refinement figures, so its arcs are not listed above.
