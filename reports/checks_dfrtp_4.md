# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_sample_dfrtp_4.toml`, started at commit 9b70d8f on 2026-12-21 10:22 UTC, which ran on 8 workers and took 1820 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 7555 | 1820 | 0 | 348 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__dfrtp_4 (7555 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK rise_constraint | 9 by 7 | 125 | 9 | 54 | +0.85 at 182.68 ps by 24.75 ps (32.17 ps against 30.46 ps) |
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK fall_constraint | 10 by 10 | 236 | 16 | 11 | -0.41 at 122.47 ps by 2011.35 ps (741.95 ps against 757.37 ps) |
| sky130_fd_sc_hd__dfrtp_4 hold_rising of D to CLK rise_constraint | 9 by 7 | 117 | 6 | 54 | +0.94 at 1104.17 ps by 904.10 ps (-89.46 ps against -93.86 ps) |
| sky130_fd_sc_hd__dfrtp_4 hold_rising of D to CLK fall_constraint | 11 by 7 | 159 | 10 | 68 | +0.89 at 1104.17 ps by 406.40 ps (-47.14 ps against -49.33 ps) |
| sky130_fd_sc_hd__dfrtp_4 recovery_rising of RESET_B to CLK rise_constraint | 10 by 8 | 167 | 12 | 69 | +2.32 at 2456.43 ps by 1646.91 ps (27.55 ps against 22.91 ps), left out |
| sky130_fd_sc_hd__dfrtp_4 removal_rising of RESET_B to CLK rise_constraint | 6 by 5 | 64 | 9 | 29 | -0.39 at 2011.35 ps by 904.10 ps (758.56 ps against 773.69 ps) |
| sky130_fd_sc_hd__dfrtp_4 min_pulse_width of CLK to CLK rise_constraint | 5 by 1 | 9 | 4 | 4 | -0.83 at 272.47 ps (230.20 ps against 240.14 ps) |
| sky130_fd_sc_hd__dfrtp_4 min_pulse_width of CLK to CLK fall_constraint | 5 by 1 | 9 | 4 | 4 | -0.82 at 272.47 ps (356.98 ps against 372.17 ps) |
| sky130_fd_sc_hd__dfrtp_4 min_pulse_width of RESET_B to RESET_B fall_constraint | 5 by 1 | 9 | 4 | 4 | -0.37 at 904.10 ps (1041.35 ps against 1060.77 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 6 timing checks | 7555 |

Only the sample's tables (setup_rising CLK to D, hold_rising CLK to D, recovery_rising CLK to RESET_B, removal_rising CLK to RESET_B, min_pulse_width CLK to CLK, min_pulse_width RESET_B to RESET_B of sky130_fd_sc_hd__dfrtp_4) were characterised. Every other table was read from `lib/tt/ustrip_tt.lib`, which holds no refinement figures, so its arcs are not listed above.

These check tables miss the specification's bound at a point between grid points that no axis can take, and are left out of the library: miss:check-table:sky130_fd_sc_hd__dfrtp_4/recovery_rising/RESET_B/rise.
