# The timing checks of the scan and enable flops characterised afresh, every other table read from the
# committed library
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

[[cell]]
name = "sky130_fd_sc_hd__edfxtp_1"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "hold_rising", related = "CLK", pin = "D" },
         { kind = "setup_rising", related = "CLK", pin = "DE" },
         { kind = "hold_rising", related = "CLK", pin = "DE" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" } ]
