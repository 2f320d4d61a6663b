# Design rule check and flat RC extraction of one test wire layout for ustrip wires

proc extract_wire {case work resistance drc} {
    set layout [file join $work $case.mag]
    set labels [file join $work ${case}_labels.tcl]
    foreach path [list $layout $labels] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
    cd $work
    drc off
    snap internal
    load [file join $work $case] -silent
    if {[cellname list self] ne $case} {
        error "cell $case did not load from $layout"
    }

    # Flatten, keeping the top cell's name
    select top cell
    expand
    flatten ${case}_flat
    load ${case}_flat
    if {$drc} {
        check_rules $case $work
    }
    cellname delete $case -noprompt
    cellname rename ${case}_flat $case
    select top cell
    if {$resistance} {
        gds write [file join $work $case.gds]
    }

    # The kit cells' pin labels give one net several names, each of which
    # extresist keeps as a node of its own and ext2spice then merges into one,
    # shorting the wire. They are erased, and one label a cell is put on li1
    # at the edge of the pin's mcon.
    box values -20000000 -20000000 20000000 20000000
    erase labels
    source $labels
    select top cell

    # Extract
    extract path $work
    extract do capacitance
    extract do coupling
    if {$resistance} {
        extract do resistance
    } else {
        extract no resistance
    }
    extract all
    if {$resistance} {
        ext2sim labels on
        ext2sim cthresh 0
        ext2sim rthresh 0
        ext2sim
        # Without this every node with two resistors is merged away, the li1
        # node under a receiver's mcon among them.
        extresist simplify off
        extresist all
    }

    # Write the netlist
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice rthresh 0
    if {$resistance} {
        ext2spice extresist on
    } else {
        ext2spice extresist off
    }
    ext2spice -o [file join $work $case.spice]
    foreach out [list $case.ext $case.spice] {
        if {![file exists [file join $work $out]]} {
            error "Magic wrote no $out"
        }
    }
    if {$resistance && ![file exists [file join $work $case.res.ext]]} {
        error "extresist wrote no $case.res.ext"
    }
}

# Design rules of the flattened case, written to CASE.drc with places in um.
# The style is the one the kit's magicrc leaves loaded, drc(fast), the first
# of sky130A.tech, with Euclidean spacing. Unlike drc(full) it holds no
# latch-up or tap rule (LU.2, LU.3, nwell.4), which cells placed without tap
# cells fail. It must run before the flat cell takes the case's name, because
# drc catchup after that rename crashed Magic 8.3.629 in our runs.
proc check_rules {case work} {
    select top cell
    drc check
    drc catchup
    set units [units]
    units microns
    set out [open [file join $work $case.drc] w]
    puts $out "style [drc list style]"
    puts $out "count [drc list count total]"
    foreach {rule areas} [drc listall why] {
        foreach area $areas {
            puts $out "error\t$rule\t$area"
        }
    }
    puts $out end
    close $out
    units {*}$units
}

source [file join [file dirname [info script]] checked.tcl]
run_checked extract_wire {USTRIP_CASE USTRIP_WORK USTRIP_RESISTANCE USTRIP_DRC}
