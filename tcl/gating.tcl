# OpenSTA script for the clock-gating checks of a mapped design named in the environment
set liberty $::env(USTRIP_LIBERTY)
set netlist $::env(USTRIP_NETLIST)
set top $::env(USTRIP_TOP)
set clock_port $::env(USTRIP_CLOCK)
set clock_slew $::env(USTRIP_CLOCK_SLEW)
set input_slew $::env(USTRIP_INPUT_SLEW)
set gate_cell $::env(USTRIP_GATE_CELL)
set gate_enable $::env(USTRIP_GATE_ENABLE)

set_cmd_units -time ns -capacitance pF
report_units

read_liberty $liberty
read_verilog $netlist
link_design $top

# ideal clock, and inputs with a set transition
create_clock -name core_clock -period 10 [get_ports $clock_port]
set_clock_transition $clock_slew [get_clocks core_clock]
set data_inputs [delete_from_list [all_inputs] [get_ports $clock_port]]
set_input_transition $input_slew $data_inputs
set_input_delay 0 -clock core_clock $data_inputs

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
