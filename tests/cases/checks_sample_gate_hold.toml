# The clock gate's GATE hold, whose first interval gained no slew when it was judged at its geometric
# mean alone, characterised afresh with the first interval judged near its middle as well; beside it
# the check tables that the CI sample characterises afresh (dlclkp_2 GATE setup and dfrtp_4 D hold),
# so that the committed library holds what the CI sample builds. Every other table is read from the
# committed library.
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "hold_rising", related = "CLK", pin = "D" } ]

[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "GATE" },
         { kind = "hold_rising", related = "CLK", pin = "GATE" } ]
