# The timing checks of the reset flop, the latch and the clock gate that
# tests/cases/checks_sample_gate_hold.toml does not take, characterised afresh with the middles of wide
# intervals judged, to see whether their tables, refined before that rule, come out the same; every
# other table is read from the committed library.
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "recovery_rising", related = "CLK", pin = "RESET_B" },
         { kind = "removal_rising", related = "CLK", pin = "RESET_B" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" },
         { kind = "min_pulse_width", related = "RESET_B", pin = "RESET_B" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
arcs = [ { kind = "min_pulse_width", related = "CLK", pin = "CLK" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlxtp_1"
arcs = [ { kind = "setup_falling", related = "GATE", pin = "D" },
         { kind = "hold_falling", related = "GATE", pin = "D" },
         { kind = "min_pulse_width", related = "GATE", pin = "GATE" } ]
