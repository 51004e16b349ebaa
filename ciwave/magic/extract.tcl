gds readonly true
gds read $gds_file

# Port labels that Magic does not take as ports in the hdll layouts are
# made ports, in the kit netlist's order, by reading that netlist first.
readspice $netlist_file

foreach cell $cells {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat

    # EXTRACT
    extract do local
    extract no resistance
    extract all

    # WRITE
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $out_dir $cell.spice]
}
quit -noprompt
