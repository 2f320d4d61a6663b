# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_rerun_edfxtp_1.toml`, started at commit 408641d on 2026-12-21 18:57 UTC, which ran on 8 workers and took 8293 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__edfxtp_1 | 15014 | 8292 | 0 | 529 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__edfxtp_1 (15014 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). A grid whose axes went on to the second or third level, where an axis may take 33 or 65 slews rather than 17, says so. Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews, and for neighbours more than 9 times apart the slew nearest their arithmetic mean as well, on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells at every pair of such points. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__edfxtp_1 setup_rising of D to CLK rise_constraint | 8 by 6 | 113 | 11 | 60 | +0.71 at 55.05 ps by 24.75 ps (113.90 ps against 109.99 ps) |
| sky130_fd_sc_hd__edfxtp_1 setup_rising of D to CLK fall_constraint | 7 by 6 | 94 | 12 | 45 | +0.79 at 904.10 ps by 11.12 ps (160.16 ps against 154.06 ps) |
| sky130_fd_sc_hd__edfxtp_1 hold_rising of D to CLK rise_constraint | 8 by 6 | 113 | 11 | 60 | +0.76 at 740.29 ps by 2011.35 ps (-309.41 ps against -321.62 ps) |
| sky130_fd_sc_hd__edfxtp_1 hold_rising of D to CLK fall_constraint | 10 by 12, level 2 | 330 | 24 | 147 | -0.72 at 1104.17 ps by 9.11 ps (-56.48 ps against -54.52 ps) |
| sky130_fd_sc_hd__edfxtp_1 setup_rising of DE to CLK rise_constraint | 7 by 6 | 106 | 15 | 53 | +0.95 at 1646.91 ps by 904.10 ps (257.34 ps against 245.62 ps) |
| sky130_fd_sc_hd__edfxtp_1 setup_rising of DE to CLK fall_constraint | 8 by 6 | 105 | 12 | 49 | -0.87 at 1646.91 ps by 272.47 ps (220.13 ps against 230.14 ps) |
| sky130_fd_sc_hd__edfxtp_1 hold_rising of DE to CLK rise_constraint | 7 by 9 | 154 | 15 | 73 | -0.97 at 904.10 ps by 24.75 ps (-63.24 ps against -60.31 ps) |
| sky130_fd_sc_hd__edfxtp_1 hold_rising of DE to CLK fall_constraint | 9 by 12, level 2 | 271 | 26 | 115 | +0.96 at 2714.64 ps by 2011.35 ps (-592.28 ps against -622.07 ps) |
| sky130_fd_sc_hd__edfxtp_1 min_pulse_width of CLK to CLK rise_constraint | 5 by 1 | 10 | 5 | 5 | -0.70 at 2011.35 ps (453.64 ps against 470.21 ps) |
| sky130_fd_sc_hd__edfxtp_1 min_pulse_width of CLK to CLK fall_constraint | 5 by 1 | 10 | 5 | 5 | +0.40 at 55.05 ps (272.83 ps against 267.46 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__edfxtp_1 | 5 timing checks | 15014 |

Only the sample's tables (setup_rising CLK to D, hold_rising CLK to D, setup_rising CLK to DE, hold_rising CLK to DE, min_pulse_width CLK to CLK of sky130_fd_sc_hd__edfxtp_1) were characterised. Every other table was read from `lib/tt/ustrip_tt.lib`, which holds no refinement figures, so their arcs are not listed above.
