# Magic cell extraction

# Any error leaves Magic with a nonzero status, so make stops on it.
if {[catch {
    foreach name {CELL GDS CDL NETLIST TOLERANCE} {
        if {![info exists ::env($name)]} {
            error "environment variable $name is not set"
        }
    }
    set cell $::env(CELL)

    # a tech file of OGLIT's own replaces the kit's, when one is given
    if {[info exists ::env(TECH)] && $::env(TECH) ne ""} {
        tech load $::env(TECH)
        if {[tech name] ne "sky130A"} {
            error "$::env(TECH) is not a sky130A tech file"
        }
    }

    # read the library layout
    gds readonly true
    gds read $::env(GDS)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "cell $cell is not in $::env(GDS)"
    }

    # take port order from the CDL
    readspice $::env(CDL)
    load $cell

    # RESISTANCE=no gives the C-only netlist of the extraction study, and lumped the C-only
    # netlist of the same extraction as yes, with no resistor networks
    set resistance [expr {[info exists ::env(RESISTANCE)] ? $::env(RESISTANCE) : "yes"}]
    if {$resistance ni {yes no lumped}} {
        error "RESISTANCE must be yes, no or lumped, not $resistance"
    }

    # extract devices, capacitance and lumped resistance
    if {$resistance ne "no"} {
        extract do resistance
    } else {
        extract no resistance
    }
    extract all

    # expand every net into its resistor network
    if {$resistance eq "yes"} {
        ext2sim labels on
        ext2sim
        extresist tolerance $::env(TOLERANCE)
        if {[info exists ::env(EXTRESIST_SKIP)]} {
            foreach type $::env(EXTRESIST_SKIP) {
                extresist skip $type
            }
        }
        extresist all
    }

    # write a flat netlist with the networks and every coupling capacitor
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    if {$resistance eq "yes"} {
        ext2spice extresist on
    }
    ext2spice -o $::env(NETLIST)
} message]} {
    puts stderr "extract.tcl: $message"
    exit 2
}
quit -noprompt
