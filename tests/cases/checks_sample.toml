# Every timing check of the five sequential cells, characterised afresh; every other table is read from the committed library
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "hold_rising", related = "CLK", pin = "D" },
         { kind = "recovery_rising", related = "CLK", pin = "RESET_B" },
         { kind = "removal_rising", related = "CLK", pin = "RESET_B" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" },
         { kind = "min_pulse_width", related = "RESET_B", pin = "RESET_B" } ]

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

[[cell]]
name = "sky130_fd_sc_hd__dlxtp_1"
arcs = [ { kind = "setup_falling", related = "GATE", pin = "D" },
         { kind = "hold_falling", related = "GATE", pin = "D" },
         { kind = "min_pulse_width", related = "GATE", pin = "GATE" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "GATE" },
         { kind = "hold_rising", related = "CLK", pin = "GATE" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" } ]
