# Check arcs judged between grid slews. The first 16 are points where a transistor bisection found the
# written value of the 3 by 3 tables off; the two edfxtp_1 rows after them take the same slews on that
# cell, and were written before its refined run ended. The last row is dlclkp_2's GATE hold rise at
# 63.7 by 63.7 ps, half way across the first interval of both axes of a table before refinement, where
# a bisection found the refined 6 by 6 table optimistic.

[[point]]
name = "dfrtp_4-d-hold-fall-800-122"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "hold_rising"
pin = "D"
related = "CLK"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "dfrtp_4-d-hold-rise-800-122"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "hold_rising"
pin = "D"
related = "CLK"
edge = "rise"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "sdfxtp_1-d-hold-fall-800-122"
cell = "sky130_fd_sc_hd__sdfxtp_1"
kind = "hold_rising"
pin = "D"
related = "CLK"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "sdfxtp_1-sce-hold-fall-800-122"
cell = "sky130_fd_sc_hd__sdfxtp_1"
kind = "hold_rising"
pin = "SCE"
related = "CLK"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "dlclkp_2-gate-hold-fall-800-122"
cell = "sky130_fd_sc_hd__dlclkp_2"
kind = "hold_rising"
pin = "GATE"
related = "CLK"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "dlxtp_1-d-hold-fall-800-122"
cell = "sky130_fd_sc_hd__dlxtp_1"
kind = "hold_falling"
pin = "D"
related = "GATE"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "dlclkp_2-gate-setup-fall-122-800"
cell = "sky130_fd_sc_hd__dlclkp_2"
kind = "setup_rising"
pin = "GATE"
related = "CLK"
edge = "fall"
related_slew_ps = 122.5
constrained_slew_ps = 800

[[point]]
name = "dlclkp_2-gate-setup-rise-122-800"
cell = "sky130_fd_sc_hd__dlclkp_2"
kind = "setup_rising"
pin = "GATE"
related = "CLK"
edge = "rise"
related_slew_ps = 122.5
constrained_slew_ps = 800

[[point]]
name = "dfrtp_4-d-setup-rise-122-800"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "setup_rising"
pin = "D"
related = "CLK"
edge = "rise"
related_slew_ps = 122.5
constrained_slew_ps = 800

[[point]]
name = "dfrtp_4-d-setup-fall-800-122"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "setup_rising"
pin = "D"
related = "CLK"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "dfrtp_4-reset_b-recovery-rise-122-800"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "recovery_rising"
pin = "RESET_B"
related = "CLK"
edge = "rise"
related_slew_ps = 122.5
constrained_slew_ps = 800

[[point]]
name = "dfrtp_4-clk-pulse-rise-600"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "rise"
related_slew_ps = 600

[[point]]
name = "sdfxtp_1-clk-pulse-rise-600"
cell = "sky130_fd_sc_hd__sdfxtp_1"
kind = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "rise"
related_slew_ps = 600

[[point]]
name = "dlclkp_2-clk-pulse-fall-600"
cell = "sky130_fd_sc_hd__dlclkp_2"
kind = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "fall"
related_slew_ps = 600

[[point]]
name = "dfrtp_4-clk-pulse-fall-122-d0"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "fall"
related_slew_ps = 122.5
init = { CLK = "R", D = "1", RESET_B = "1", Q = "1" }
row = { CLK = "FR", D = "0", RESET_B = "1", Q = "F" }

[[point]]
name = "dfrtp_4-clk-pulse-rise-122-d0"
cell = "sky130_fd_sc_hd__dfrtp_4"
kind = "min_pulse_width"
pin = "CLK"
related = "CLK"
edge = "rise"
related_slew_ps = 122.5
init = { CLK = "RF", D = "1", RESET_B = "1", Q = "1" }
row = { CLK = "RF", D = "0", RESET_B = "1", Q = "F" }

[[point]]
name = "edfxtp_1-d-hold-fall-800-122"
cell = "sky130_fd_sc_hd__edfxtp_1"
kind = "hold_rising"
pin = "D"
related = "CLK"
edge = "fall"
related_slew_ps = 800
constrained_slew_ps = 122.5

[[point]]
name = "edfxtp_1-de-setup-rise-122-800"
cell = "sky130_fd_sc_hd__edfxtp_1"
kind = "setup_rising"
pin = "DE"
related = "CLK"
edge = "rise"
related_slew_ps = 122.5
constrained_slew_ps = 800

[[point]]
name = "dlclkp_2-gate-hold-rise-64-64"
cell = "sky130_fd_sc_hd__dlclkp_2"
kind = "hold_rising"
pin = "GATE"
related = "CLK"
edge = "rise"
related_slew_ps = 63.7
constrained_slew_ps = 63.7
