# The scan flop's SCE hold, whose rise table missed the bound between neighbouring slews of the
# second level, characterised afresh with axes that may take the 65 slews of the third; every other
# table is read from the committed library. Run in a tree of its own beside
# tests/cases/checks_sample_gate_hold.toml.
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__sdfxtp_1"
arcs = [ { kind = "hold_rising", related = "CLK", pin = "SCE" } ]
