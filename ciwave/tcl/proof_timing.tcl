# Settings arrive as variables: liberty_files, verilog, module, spef, pins (the driver's input and
# output pins, then each receiver pin, as instance/pin), requests ({rise|fall ps} each) and calculators.
foreach library $liberty_files {
    read_liberty $library
}
read_verilog $verilog
link_design $module

# Units after the Liberty, which sets its own
set_cmd_units -time ps
puts "units time [sta::unit_scale_abbreviation time][sta::unit_suffix time]"

# Annotation, since OpenSTA silently drops the pin capacitance of a load that the parasitics leave out
read_spef $spef
puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"

set port [get_ports in]
set driver [get_pins [lindex $pins 1]]
foreach calculator $calculators {
    # The SPEF afresh, since dmp_ceff_two_pole run after another calculator finds no wire delay
    set_delay_calculator $calculator
    read_spef $spef
    set index 0
    foreach request $requests {
        lassign $request edge transition

        # Arrival on the requested edge alone but the transition on both, since OpenSTA takes an
        # output slew over every arc of the pin, the one that the ties leave idle included
        unset_input_delay $port
        set_input_transition $transition $port
        set_input_delay -$edge 0 $port

        # A search first, since get_property on an arrival crashes 3.1.0 before one
        sta::find_timing -full_update

        # Pi at the driver per edge, which an R_NET gives for the rise alone
        foreach rf {rise fall} {
            puts "pi $index $calculator $rf [llength [sta::find_pi_elmore $driver $rf max]]"
        }

        # Arrival and slew per pin
        set position 0
        foreach name $pins {
            set pin [get_pins $name]
            set figures {}
            foreach rf {rise fall} {
                lappend figures [get_property $pin arrival_max_$rf] [get_property $pin slew_max_$rf]
            }
            puts "figure $index $calculator $position [join $figures { }]"
            incr position
        }
        incr index
    }
}
