# Magic RC extraction of one kit cell

proc fail {message} {
    puts stderr "extract_cell: $message"
    exit 1
}

proc run_extraction {} {
    # Read the run settings
    foreach name {EXTRACT_CELL EXTRACT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set cell $::env(EXTRACT_CELL)
    set rundir [file normalize $::env(EXTRACT_DIR)]
    set magdir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

    # Load a scratch tech copy when one is given
    # The copy must keep the kit's tech name, or the .ext files would name another technology.
    if {[info exists ::env(EXTRACT_TECH)] && $::env(EXTRACT_TECH) ne ""} {
        tech load [file normalize $::env(EXTRACT_TECH)]
        if {[tech name] ne "sky130A"} {
            fail "$::env(EXTRACT_TECH) is not a sky130A tech file"
        }
    }

    # Load the layout
    if {![file exists $magdir/$cell.mag]} {
        fail "no layout $magdir/$cell.mag"
    }
    file mkdir $rundir
    cd $rundir
    foreach stale [glob -nocomplain $rundir/$cell.ext $rundir/$cell.res.ext $rundir/$cell.sim \
                       $rundir/$cell.nodes $rundir/$cell.spice] {
        file delete $stale
    }
    load $magdir/$cell.mag
    select top cell

    # Extract devices, parasitic capacitance and the resistor networks
    extract path $rundir
    extract all
    ext2sim labels on
    ext2sim
    extresist all

    # Write one flat netlist with every coupling capacitor kept
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $rundir/$cell.spice

    # Check that every stage left its file
    # Magic reports a failed extresist on the console only, so a missing .res.ext is the sign.
    foreach suffix {ext res.ext spice} {
        if {![file exists $rundir/$cell.$suffix]} {
            fail "Magic wrote no $rundir/$cell.$suffix"
        }
    }
    puts "extract_cell: wrote $rundir/$cell.spice"
}

if {[catch run_extraction message]} {
    fail $message
}
exit 0
