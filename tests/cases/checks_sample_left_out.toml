# The four check arcs whose fall or rise table was left out of the library at 17 slews an axis,
# characterised afresh with axes that may take 33, every other table read from the committed library
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "recovery_rising", related = "CLK", pin = "RESET_B" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "GATE" },
         { kind = "hold_rising", related = "CLK", pin = "GATE" } ]
