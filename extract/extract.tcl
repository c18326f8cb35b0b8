# Magic cell extraction

# Any error leaves Magic with a nonzero status, so make stops on it.
if {[catch {
    foreach name {CELL GDS CDL NETLIST} {
        if {![info exists ::env($name)]} {
            error "environment variable $name is not set"
        }
    }
    set cell $::env(CELL)

    # read the library layout
    gds readonly true
    gds read $::env(GDS)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "cell $cell is not in $::env(GDS)"
    }

    # take port order from the CDL
    readspice $::env(CDL)
    load $cell

    # extract devices and capacitance only
    extract no resistance
    extract all

    # write a flat netlist with every coupling capacitor
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $::env(NETLIST)
} message]} {
    puts stderr "extract.tcl: $message"
    exit 2
}
quit -noprompt
