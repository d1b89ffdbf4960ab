# Magic RC extraction of one kit cell

proc fail {message} {
    puts stderr "extract_cell: $message"
    exit 1
}

proc run_extraction {} {
    # Read the run settings
    if {![info exists ::env(EXTRACT_CELL)] || $::env(EXTRACT_CELL) eq ""} {
        fail "EXTRACT_CELL is not set"
    }
    set cell $::env(EXTRACT_CELL)
    set magdir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

    # Load a scratch tech copy when one is given
    # magic_run.py starts Magic in a scratch folder with a fixed environment, and
    # every path here is relative to that folder or in the kit, because extresist
    # writes another network when the strings that Magic holds change length.
    # The copy must keep the kit's tech name, or the .ext files would name another technology.
    if {[info exists ::env(EXTRACT_TECH)] && $::env(EXTRACT_TECH) ne ""} {
        if {[file pathtype $::env(EXTRACT_TECH)] ne "relative"} {
            fail "EXTRACT_TECH must be relative to the run folder"
        }
        tech load $::env(EXTRACT_TECH)
        if {[tech name] ne "sky130A"} {
            fail "$::env(EXTRACT_TECH) is not a sky130A tech file"
        }
    }

    # Load the layout
    if {![file exists $magdir/$cell.mag]} {
        fail "no layout $magdir/$cell.mag"
    }
    foreach stale [glob -nocomplain $cell.ext $cell.res.ext $cell.sim $cell.nodes $cell.spice] {
        file delete $stale
    }
    load $magdir/$cell.mag
    select top cell

    # Extract devices, parasitic capacitance and the resistor networks
    extract path .
    extract all
    ext2sim labels on
    ext2sim
    extresist all

    # Write one flat netlist with every coupling capacitor kept
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.spice

    # Check that every stage left its file
    # Magic reports a failed extresist on the console only, so a missing .res.ext is the sign.
    foreach suffix {ext res.ext spice} {
        if {![file exists $cell.$suffix]} {
            fail "Magic wrote no $cell.$suffix"
        }
    }
    puts "extract_cell: wrote $cell.spice"
}

if {[catch run_extraction message]} {
    fail $message
}
exit 0
