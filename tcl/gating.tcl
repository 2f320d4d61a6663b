# OpenSTA script for the clock-gating checks of a mapped design named in the environment
source [file join [file dirname [info script]] design.tcl]
set gate_cell $::env(USTRIP_GATE_CELL)
set gate_enable $::env(USTRIP_GATE_ENABLE)

# the enable pin of every clock gate
set enables {}
foreach gate [get_cells -filter "ref_name == $gate_cell"] {
    lappend enables [get_pins [get_full_name $gate]/$gate_enable]
}
if {[llength $enables] == 0} {
    error "$top holds no $gate_cell"
}

# one setup and one hold check at each enable
foreach delay {max min} {
    report_checks -path_delay $delay -to $enables -group_path_count [llength $enables] \
        -endpoint_path_count 1 -format full -digits 5
}
