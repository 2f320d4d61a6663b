# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_rerun_sdfxtp_1.toml`, started at commit 408641d on 2026-12-21 18:57 UTC, which ran on 8 workers and took 8335 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | 15670 | 8333 | 0 | 718 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__sdfxtp_1 (15670 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). A grid whose axes went on to the second or third level, where an axis may take 33 or 65 slews rather than 17, says so. Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews, and for neighbours more than 9 times apart the slew nearest their arithmetic mean as well, on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells at every pair of such points. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of D to CLK rise_constraint | 8 by 6 | 113 | 11 | 60 | +0.76 at 406.40 ps by 24.75 ps (66.68 ps against 64.24 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of D to CLK fall_constraint | 10 by 12, level 2 | 324 | 23 | 147 | +0.81 at 1104.17 ps by 9.11 ps (50.25 ps against 48.30 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of D to CLK rise_constraint | 8 by 6 | 106 | 8 | 58 | -0.91 at 55.05 ps by 24.75 ps (-72.56 ps against -69.39 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of D to CLK fall_constraint | 10 by 10, level 2 | 257 | 27 | 111 | -0.98 at 1646.91 ps by 182.68 ps (-17.29 ps against -15.34 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCD to CLK rise_constraint | 7 by 5 | 86 | 10 | 47 | -0.76 at 1646.91 ps by 272.47 ps (149.15 ps against 155.01 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCD to CLK fall_constraint | 6 by 5 | 69 | 8 | 39 | +0.94 at 272.47 ps by 24.75 ps (216.57 ps against 206.80 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of SCD to CLK rise_constraint | 8 by 6 | 113 | 11 | 60 | +0.73 at 122.47 ps by 2011.35 ps (-302.71 ps against -314.14 ps) |
| sky130_fd_sc_hd__sdfxtp_1 hold_rising of SCD to CLK fall_constraint | 10 by 11, level 2 | 267 | 25 | 112 | -0.73 at 1104.17 ps by 8.24 ps (-22.75 ps against -21.28 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCE to CLK rise_constraint | 9 by 14, level 2 | 345 | 27 | 153 | +0.88 at 2222.77 ps by 6.11 ps (93.07 ps against 89.17 ps) |
| sky130_fd_sc_hd__sdfxtp_1 setup_rising of SCE to CLK fall_constraint | 7 by 6 | 94 | 11 | 45 | -0.85 at 1646.91 ps by 272.47 ps (230.54 ps against 240.80 ps) |
| sky130_fd_sc_hd__sdfxtp_1 min_pulse_width of CLK to CLK rise_constraint | 6 by 1 | 12 | 5 | 6 | -0.84 at 2011.35 ps (328.15 ps against 342.59 ps) |
| sky130_fd_sc_hd__sdfxtp_1 min_pulse_width of CLK to CLK fall_constraint | 5 by 1 | 10 | 5 | 5 | -0.51 at 272.47 ps (364.77 ps against 374.22 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | 6 timing checks | 15670 |

Only the sample's tables (setup_rising CLK to D, hold_rising CLK to D, setup_rising CLK to SCD, hold_rising CLK to SCD, setup_rising CLK to SCE, min_pulse_width CLK to CLK of sky130_fd_sc_hd__sdfxtp_1) were characterised. Every other table was read from `lib/tt/ustrip_tt.lib`, which holds no refinement figures, so their arcs are not listed above.
