# Every table of dfrtp_4 characterised afresh, every other cell read from the library of the run over the
# check tables (tests/cases/checks_sample.toml), which left dfrtp_4 out when one of its tables failed the cell
committed = "build/lib/checks/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
every_table = true
