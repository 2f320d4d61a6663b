# Flat, capacitance-only extraction of one kit cell for ustrip extract-cells

proc extract_cell {cell work out} {
    # Load the copy in the work folder
    # Loading the cell through the search path makes Magic write the .ext
    # into the PDK's own mag folder, so we load our copy by full path.
    set layout [file join $work $cell.mag]
    if {![file readable $layout]} {
        error "no layout $layout"
    }
    cd $work
    load [file join $work $cell] -silent
    if {[cellname list exists $cell] eq "0" || [cellname list self] ne $cell} {
        error "cell $cell did not load from $layout"
    }
    select top cell
    expand

    # Extract
    # Never start from "extract no all". Turning only capacitance and
    # coupling back on after it gives coupling caps about 100 times too large.
    extract path $work
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # Write the netlist
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o $out
    if {![file exists $out]} {
        error "ext2spice wrote no $out"
    }
}

source [file join [file dirname [info script]] checked.tcl]
run_checked extract_cell {USTRIP_CELL USTRIP_WORK USTRIP_OUT}
