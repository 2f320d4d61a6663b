# Merges the libraries of two check runs made at once in separate trees, and characterises nothing.
# The run of tests/cases/checks_sample_gate_hold.toml is the base, and sdfxtp_1 comes from the run of
# tests/cases/checks_sample_sce_hold.toml. Each library is copied to the path below.
committed = "build/lib/checks-gate-hold/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__sdfxtp_1"
from = "build/lib/checks-sce-hold/ustrip_tt.lib"
