# Merges the libraries of three check runs made at once in separate trees, and characterises nothing.
# The run of tests/cases/checks_sample_left_out.toml (dfrtp_4's and dlclkp_2's checks that were left out
# at 17 slews an axis) is the base; edfxtp_1 comes from the run of tests/cases/checks_sample.toml, and
# sdfxtp_1 from the run of tests/cases/checks_sample_scan.toml. Each library is copied to the path below.
committed = "build/lib/checks-left-out/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__edfxtp_1"
from = "build/lib/checks-edfxtp_1/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__sdfxtp_1"
from = "build/lib/checks-sdfxtp_1/ustrip_tt.lib"
