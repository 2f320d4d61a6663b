# OpenSTA script for the worst register-to-register path of a mapped design named in the environment
source [file join [file dirname [info script]] design.tcl]

report_checks -path_delay max -format full -digits 5 \
    -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -fields {slew cap input_pins}
