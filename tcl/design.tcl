# OpenSTA setup shared by the scripts that time a mapped design named in the environment
set liberty $::env(USTRIP_LIBERTY)
set netlist $::env(USTRIP_NETLIST)
set top $::env(USTRIP_TOP)
set clock_port $::env(USTRIP_CLOCK)
set clock_slew $::env(USTRIP_CLOCK_SLEW)
set input_slew $::env(USTRIP_INPUT_SLEW)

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
