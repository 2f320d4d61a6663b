# The timing checks of the scan flop characterised afresh, every other table read from the committed
# library. The run of tests/cases/checks_sample.toml was left to refine edfxtp_1 alone, and this one
# refines sdfxtp_1 beside it in a tree of its own.
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__sdfxtp_1"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "hold_rising", related = "CLK", pin = "D" },
         { kind = "setup_rising", related = "CLK", pin = "SCD" },
         { kind = "hold_rising", related = "CLK", pin = "SCD" },
         { kind = "setup_rising", related = "CLK", pin = "SCE" },
         { kind = "hold_rising", related = "CLK", pin = "SCE" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" } ]
