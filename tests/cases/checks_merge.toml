# Merges the libraries of the check runs at 408641d, made at once in separate trees, and characterises
# nothing. The base is the run of tests/cases/checks_merge_hold.toml (dfrtp_4 whole, and dlxtp_1 and
# dlclkp_2's CLK pulse width from the run of tests/cases/checks_rerun_rest.toml); dlclkp_2 comes from the
# run of tests/cases/checks_sample_gate_hold.toml, sdfxtp_1 from that of
# tests/cases/checks_sample_sce_hold.toml (whose other tables the run of
# tests/cases/checks_rerun_sdfxtp_1.toml made again byte for byte) and edfxtp_1 from that of
# tests/cases/checks_rerun_edfxtp_1.toml. Each library is copied to the path below.
committed = "build/lib/checks-merge-hold/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
from = "build/lib/checks-gate-hold/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__sdfxtp_1"
from = "build/lib/checks-sce-hold/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__edfxtp_1"
from = "build/lib/checks-rerun-edfxtp-1/ustrip_tt.lib"
