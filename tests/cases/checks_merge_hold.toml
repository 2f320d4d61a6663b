# dfrtp_4's D hold characterised afresh on the library of the run of tests/cases/checks_rerun_rest.toml,
# whose dfrtp_4 D setup rise changed, so that one library holds both; it makes the D hold tables of the
# run of tests/cases/checks_sample_gate_hold.toml again. Every other table is read from that library,
# copied to the path below.
committed = "build/lib/checks-rest/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "hold_rising", related = "CLK", pin = "D" } ]
