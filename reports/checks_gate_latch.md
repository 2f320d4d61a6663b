# Characterisation at tt

This report was written by `ustrip characterize --corner tt --sample tests/cases/checks_sample_gate_latch.toml`, started at commit 9882209 on 2026-12-21 11:00 UTC, which ran on 8 workers and took 1731 s of wall time. CPU time counts ngspice and the program together.

Delay points are the grid and centre points of every delay arc, and check points the entries of every check table, each its own search.

| cell | CPU s | wall s | delay points | check points |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 2669 | 770 | 0 | 63 |
| sky130_fd_sc_hd__dlclkp_2 | 2356 | 515 | 0 | 79 |
| sky130_fd_sc_hd__dlxtp_1 | 2497 | 445 | 0 | 303 |

The target is 180 CPU s a cell, which sky130_fd_sc_hd__dfrtp_4 (2669 s), sky130_fd_sc_hd__dlclkp_2 (2356 s), sky130_fd_sc_hd__dlxtp_1 (2497 s) missed.

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|


A check table is related by constrained slew after refinement (a pulse width has one axis). Searched points are every search of the table, grid and between, and judged points those between grid points that the final table was held to: the points half way between neighbouring slews on the middle slew of the other axis and on the edges of missed centres, and the centres of the grid cells. The worst is the judged point furthest from its searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table asks for more than the cell needs.

| table | grid | searched points | rounds | judged points | worst |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK rise_constraint | 9 by 7 | 125 | 9 | 54 | +0.85 at 182.68 ps by 24.75 ps (32.17 ps against 30.46 ps) |
| sky130_fd_sc_hd__dfrtp_4 setup_rising of D to CLK fall_constraint | 10 by 11 | 260 | 19 | 97 | +1.34 at 2456.43 ps by 149.58 ps (-6.95 ps against -9.63 ps), left out |
| sky130_fd_sc_hd__dlclkp_2 setup_rising of GATE to CLK rise_constraint | 6 by 6 | 71 | 5 | 35 | +0.78 at 406.40 ps by 24.75 ps (91.21 ps against 87.79 ps) |
| sky130_fd_sc_hd__dlclkp_2 setup_rising of GATE to CLK fall_constraint | 9 by 9 | 183 | 18 | 70 | +1.95 at 2456.43 ps by 9.11 ps (4.44 ps against 0.53 ps), left out |
| sky130_fd_sc_hd__dlclkp_2 hold_rising of GATE to CLK rise_constraint | 6 by 6 | 71 | 5 | 35 | +0.87 at 122.47 ps by 2011.35 ps (-199.89 ps against -208.94 ps) |
| sky130_fd_sc_hd__dlclkp_2 hold_rising of GATE to CLK fall_constraint | 9 by 9 | 185 | 19 | 70 | -1.71 at 2456.43 ps by 9.11 ps (4.52 ps against 7.94 ps), left out |
| sky130_fd_sc_hd__dlclkp_2 min_pulse_width of CLK to CLK fall_constraint | 7 by 1 | 13 | 4 | 6 | +0.75 at 55.05 ps (167.76 ps against 161.67 ps) |
| sky130_fd_sc_hd__dlxtp_1 setup_falling of D to GATE rise_constraint | 7 by 9 | 141 | 13 | 56 | -0.85 at 2456.43 ps by 406.40 ps (36.14 ps against 37.85 ps) |
| sky130_fd_sc_hd__dlxtp_1 setup_falling of D to GATE fall_constraint | 10 by 10 | 216 | 15 | 85 | -0.82 at 149.58 ps by 182.68 ps (45.42 ps against 47.38 ps) |
| sky130_fd_sc_hd__dlxtp_1 hold_falling of D to GATE rise_constraint | 7 by 9 | 139 | 11 | 55 | -0.98 at 904.10 ps by 24.75 ps (-24.55 ps against -22.60 ps) |
| sky130_fd_sc_hd__dlxtp_1 hold_falling of D to GATE fall_constraint | 8 by 9 | 153 | 15 | 63 | -0.98 at 2011.35 ps by 2011.35 ps (19.99 ps against 21.94 ps) |
| sky130_fd_sc_hd__dlxtp_1 min_pulse_width of GATE to GATE rise_constraint | 5 by 1 | 9 | 4 | 4 | -0.96 at 2011.35 ps (251.76 ps against 264.42 ps) |

CPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.

| cell | step | CPU s |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 1 timing checks | 2669 |
| sky130_fd_sc_hd__dlclkp_2 | 3 timing checks | 2356 |
| sky130_fd_sc_hd__dlxtp_1 | 3 timing checks | 2497 |

Only the sample's tables (setup_rising CLK to D of sky130_fd_sc_hd__dfrtp_4; setup_rising CLK to GATE, hold_rising CLK to GATE, min_pulse_width CLK to CLK of sky130_fd_sc_hd__dlclkp_2; setup_falling GATE to D, hold_falling GATE to D, min_pulse_width GATE to GATE of sky130_fd_sc_hd__dlxtp_1) were characterised. Every other table was read from `build/lib/checks-dfrtp_4/ustrip_tt.lib`, which holds no refinement figures, so its arcs are not listed above.

These check tables miss the specification's bound at a point between grid points that no axis can take, and are left out of the library: miss:check-table:sky130_fd_sc_hd__dfrtp_4/setup_rising/D/fall, miss:check-table:sky130_fd_sc_hd__dlclkp_2/setup_rising/GATE/fall, miss:check-table:sky130_fd_sc_hd__dlclkp_2/hold_rising/GATE/fall.
