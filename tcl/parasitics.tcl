# OpenSTA session over a SPEF: the pi and Elmore delays that OpenSTA reduces each listed driver's net to, in SI units
read_liberty $::env(USTRIP_LIBERTY)
read_verilog $::env(USTRIP_VERILOG)
link_design $::env(USTRIP_TOP)
read_spef $::env(USTRIP_SPEF)

# OpenSTA reduces the parasitics while it updates timing
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [all_inputs]
sta::find_timing_cmd 1

set pairs [open $::env(USTRIP_PINS)]
foreach line [split [read $pairs] "\n"] {
    if {$line eq ""} {
        continue
    }
    lassign $line driver load
    set driver_pin [get_pins $driver]
    puts "pi $driver [sta::find_pi_elmore $driver_pin rise max]"
    puts "elmore $driver $load [sta::find_elmore $driver_pin [get_pins $load] rise max]"
}
close $pairs
