# OpenSTA session over a stage design: arrival and slew of each listed pin, in ps
read_liberty $::env(USTRIP_LIBERTY)
read_verilog $::env(USTRIP_VERILOG)
link_design $::env(USTRIP_TOP)

# The first Liberty read sets the command units, so ours come after it
set_cmd_units -time ps -capacitance fF

# The clear arc of dfrtp_4 is timed only with this set
set sta_preset_clear_arcs_enabled 1

if {$::env(USTRIP_SPEF) ne ""} {
    read_spef $::env(USTRIP_SPEF)
}
if {$::env(USTRIP_SDF) ne ""} {
    read_sdf $::env(USTRIP_SDF)
}
set_delay_calculator $::env(USTRIP_CALCULATOR)

# Every input arrives at 0 on both edges
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [all_inputs]
source $::env(USTRIP_CONSTRAINTS)

# OpenSTA 3.1.0 crashes on an arrival property before timing is updated
sta::find_timing_cmd 1

set pins [open $::env(USTRIP_PINS)]
foreach name [split [read $pins] "\n"] {
    if {$name eq ""} {
        continue
    }
    set pin [get_pins $name]
    set figures {}
    foreach property {arrival_max_rise arrival_max_fall slew_max_rise slew_max_fall} {
        lappend figures [get_property $pin $property]
    }
    puts "pin $name [join $figures]"
}
close $pins
