# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_merge_hold.toml`, started at commit 408641d with uncommitted changes on 2026-12-21 20:58 UTC, which ran on 8 workers and took 420 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 1951 | 420 | 0 | 147 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__dfrtp_4 (1951 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). A grid whose axes went on to the second or third level, where an axis may take 33 or 65 slews rather than 17, says so. Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews, and for neighbours more than 9 times apart the slew nearest their arithmetic mean as well, on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells at every pair of such points. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 hold_rising of D to CLK rise_constraint | 10 by 7 | 157 | 11 | 80 | +0.94 at 1104.17 ps by 904.10 ps (-89.46 ps against -93.86 ps) |
| sky130_fd_sc_hd__dfrtp_4 hold_rising of D to CLK fall_constraint | 11 by 7 | 159 | 12 | 68 | +0.89 at 1104.17 ps by 406.40 ps (-47.14 ps against -49.33 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 1 timing checks | 1951 |

Only the sample's tables (hold_rising CLK to D of sky130_fd_sc_hd__dfrtp_4) were characterised. Every other table was read from `build/lib/checks-rest/ustrip_tt.lib`, which holds no refinement figures, so their arcs are not listed above.
