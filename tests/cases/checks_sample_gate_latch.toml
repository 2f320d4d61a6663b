# The timing checks of the clock gate and the latch, and dfrtp_4's D setup again, characterised afresh,
# every other table read from the library of the dfrtp_4 check run (tests/cases/checks_sample_dfrtp_4.toml),
# copied to the path below. That run stopped refining dfrtp_4's D setup fall table before judging the
# centres of its last grid.
committed = "build/lib/checks-dfrtp_4/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "GATE" },
         { kind = "hold_rising", related = "CLK", pin = "GATE" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlxtp_1"
arcs = [ { kind = "setup_falling", related = "GATE", pin = "D" },
         { kind = "hold_falling", related = "GATE", pin = "D" },
         { kind = "min_pulse_width", related = "GATE", pin = "GATE" } ]
