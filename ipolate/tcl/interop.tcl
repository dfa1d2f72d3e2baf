foreach name {IPOLATE_LIBERTY IPOLATE_NETLIST IPOLATE_TOP IPOLATE_OUTPUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: interop.tcl: environment variable $name is not set"
        exit 1
    }
}

# LIBRARY AND NETLIST
read_liberty $env(IPOLATE_LIBERTY)
read_verilog $env(IPOLATE_NETLIST)
link_design $env(IPOLATE_TOP)

# ABC's stime gives a primary input no slew and a primary output no load
set_input_transition 0 [all_inputs]
set_load 0 [all_outputs]

# LATEST ARRIVAL
report_units
report_checks -to [get_ports $env(IPOLATE_OUTPUT)] -unconstrained -format full -fields {slew cap input_pins} -digits 6
puts "ipolate_done"
