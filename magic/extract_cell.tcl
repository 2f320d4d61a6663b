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

# Magic exits with status 0 after a script error, so every failure is
# caught here and turned into a message and a non-zero exit.
set status 0
foreach name {USTRIP_CELL USTRIP_WORK USTRIP_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "ustrip extract error: $name is not set"
        set status 1
    }
}
if {$status == 0 && [catch {extract_cell $::env(USTRIP_CELL) $::env(USTRIP_WORK) $::env(USTRIP_OUT)} message]} {
    puts stderr "ustrip extract error: $message"
    set status 1
}
if {$status != 0} {
    exit $status
}
quit -noprompt
