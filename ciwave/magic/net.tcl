# The kit's cells come from the kit GDS, so that a layout that holds only
# references or abstracts of them is extracted on the real cells.
gds readonly true
gds read $gds_file
readspice $netlist_file
gds noduplicates true

foreach {net layout} $nets {
    gds read $layout
    load $net
    select top cell

    # CAPACITANCE
    # Hierarchical C-only extraction keeps the wiring of each cell in the
    # cell, so the top cell's node holds the route alone.
    # The step is set to cover the whole net in one square. Magic cuts a
    # cell into squares of the step (7 um in sky130A), and a square that
    # holds only route with cells in reach on both sides loses that route's
    # capacitance.
    units internal
    set size [box size]
    extract stepsize [expr {max([lindex $size 0], [lindex $size 1]) + 1}]i
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -o [file join $out_dir $net.hier.spice]

    # RESISTANCE
    # Magic's extresist works on flat layout only.
    flatten ${net}_flat
    load ${net}_flat
    select top cell
    extract all
    extresist simplify off
    extresist all
    puts "ciwave: done $net"
}
quit -noprompt
