# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_sample_scan.toml`, started at commit 161d6fe on 2026-12-21 13:36 UTC, which ran on 8 workers and took 4725 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | 24696 | 4725 | 0 | 758 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__sdfxtp_1 (24696 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). A grid whose axes went on to the second level, where an axis may take 33 slews rather than 17, says so. Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of D to CLK rise_constraint | 8 by 6 | 98 | 9 | 45 | +0.76 at 406.40 ps by 24.75 ps (66.68 ps against 64.24 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of D to CLK fall_constraint | 10 by 12, level 2 | 312 | 21 | 135 | +0.81 at 1104.17 ps by 9.11 ps (50.25 ps against 48.30 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of D to CLK rise_constraint | 8 by 6 | 91 | 6 | 43 | -0.85 at 406.40 ps by 24.75 ps (-37.26 ps against -35.55 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of D to CLK fall_constraint | 10 by 10, level 2 | 247 | 25 | 101 | -0.98 at 1646.91 ps by 182.68 ps (-17.29 ps against -15.34 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCD to CLK rise_constraint | 7 by 5 | 73 | 8 | 34 | -0.76 at 1646.91 ps by 272.47 ps (149.15 ps against 155.01 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCD to CLK fall_constraint | 6 by 5 | 57 | 6 | 27 | +0.94 at 272.47 ps by 24.75 ps (216.57 ps against 206.80 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of SCD to CLK rise_constraint | 8 by 6 | 98 | 9 | 45 | +0.73 at 122.47 ps by 2011.35 ps (-302.71 ps against -314.14 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of SCD to CLK fall_constraint | 10 by 11, level 2 | 256 | 23 | 101 | -0.73 at 1104.17 ps by 8.24 ps (-22.75 ps against -21.28 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCE to CLK rise_constraint | 9 by 14, level 2 | 331 | 25 | 139 | +0.88 at 2222.77 ps by 6.11 ps (93.07 ps against 89.17 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCE to CLK fall_constraint | 7 by 6 | 88 | 9 | 39 | -0.85 at 1646.91 ps by 272.47 ps (230.54 ps against 240.80 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of SCE to CLK rise_constraint | 11 by 22, level 2 | 587 | 28 | 223 | +1.22 at 999.14 ps by 5.53 ps (-33.58 ps against -36.02 ps), left out |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of SCE to CLK fall_constraint | 8 by 5 | 75 | 6 | 35 | -0.98 at 406.40 ps by 24.75 ps (-33.03 ps against -31.08 ps) |
| sky130_fd_sc_hd__sdfxtp_1 min_pulse_width of CLK to CLK rise_constraint | 6 by 1 | 11 | 4 | 5 | -0.84 at 2011.35 ps (328.15 ps against 342.59 ps) |
| sky130_fd_sc_hd__sdfxtp_1 min_pulse_width of CLK to CLK fall_constraint | 5 by 1 | 9 | 4 | 4 | -0.51 at 272.47 ps (364.77 ps against 374.22 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | 7 timing checks | 24696 |

Only the sample's tables (setup_rising CLK to D, hold_rising CLK to D, setup_rising CLK to SCD, hold_rising CLK to SCD, setup_rising CLK to SCE, hold_rising CLK to SCE, min_pulse_width CLK to CLK of sky130_fd_sc_hd__sdfxtp_1) were characterised. Every other table was read from `lib/tt/ustrip_tt.lib`, which holds no refinement figures, so their arcs are not listed above.

These check tables miss the specification's bound at a point between grid points that no axis can take, and are left out of the library: miss:check-table:sky130_fd_sc_hd__sdfxtp_1/hold_rising/SCE/rise.
