# Characterisation at tt

This report was written by `ustrip characterize --corner tt`, which ran on 8 workers and took 32 s of wall time. CPU time counts ngspice and the program together.

| cell | CPU s | wall s |
|---|---|---|
| sky130_fd_sc_hd__clkinv_2 | 152 | 32 |

A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid cell, which decide the refinement and are not in the tables.

| arc | grid | grid points | centre points | rounds | centres still missing |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_2 A to Y | 14 by 14 | 196 | 199 | 2 | 17 |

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
