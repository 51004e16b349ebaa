# Settings arrive as variables: liberty_files, verilog, module, spef and nets,
# a list of {net driver {loads}} with pins as instance/pin.
foreach library $liberty_files {
    read_liberty $library
}
read_verilog $verilog
link_design $module
read_spef $spef

# Units after the Liberty, which sets its own
set_cmd_units -capacitance fF
puts "units capacitance [sta::unit_scale capacitance]"

# Delays once, so that each driver has its pi and Elmore reduction
report_checks -unconstrained > /dev/null

foreach entry $nets {
    lassign $entry net driver loads
    puts "begin $net"
    report_net -digits 6 $net
    set drvr [get_pins $driver]
    puts "pi $net [sta::find_pi_elmore $drvr rise max]"
    foreach load $loads {
        puts "elmore $net $load [sta::find_elmore $drvr [get_pins $load] rise max]"
    }
    puts "end $net"
}
