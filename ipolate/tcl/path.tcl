foreach name {IPOLATE_LIBERTY IPOLATE_NETLIST IPOLATE_TOP IPOLATE_SLEW IPOLATE_LOAD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: path.tcl: environment variable $name is not set"
        exit 1
    }
}

# LIBRARIES AND NETLIST
foreach liberty [split $env(IPOLATE_LIBERTY) "\n"] {
    read_liberty $liberty
}
read_verilog $env(IPOLATE_NETLIST)
link_design $env(IPOLATE_TOP)

# CONSTRAINTS
set_input_transition -rise $env(IPOLATE_SLEW) [get_ports IN]
set_input_transition -fall $env(IPOLATE_SLEW) [get_ports IN]
set_load $env(IPOLATE_LOAD) [get_ports OUT]

# ARRIVALS
puts "ipolate_edge rise"
report_checks -rise_from [get_ports IN] -to [get_ports OUT] -unconstrained -format full -digits 6
puts "ipolate_edge fall"
report_checks -fall_from [get_ports IN] -to [get_ports OUT] -unconstrained -format full -digits 6
