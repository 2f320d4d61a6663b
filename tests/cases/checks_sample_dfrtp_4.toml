# The timing checks of dfrtp_4 characterised afresh, every other table read from the committed library
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "hold_rising", related = "CLK", pin = "D" },
         { kind = "recovery_rising", related = "CLK", pin = "RESET_B" },
         { kind = "removal_rising", related = "CLK", pin = "RESET_B" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" },
         { kind = "min_pulse_width", related = "RESET_B", pin = "RESET_B" } ]
