foreach name {IPOLATE_LIBERTY IPOLATE_VERILOG IPOLATE_TOP IPOLATE_SPEF IPOLATE_CALCULATOR IPOLATE_REQUESTS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: study.tcl: environment variable $name is not set"
        exit 1
    }
}

# LIBRARIES, NETLIST AND PARASITICS
foreach liberty [split $env(IPOLATE_LIBERTY) "\n"] {
    read_liberty $liberty
}
read_verilog $env(IPOLATE_VERILOG)
link_design $env(IPOLATE_TOP)

# One session a calculator, chosen before anything is timed. Switched to dmp_ceff_two_pole after
# the default calculator had timed the design, OpenSTA gave every wire a delay of zero.
set_delay_calculator $env(IPOLATE_CALCULATOR)
read_spef $env(IPOLATE_SPEF)

# REQUESTS
# Each line: key instance from to input_port output_port slew sense input_edge output_edge.
# Side inputs are tied in the netlist. Edges of the other sense from the same pin are disabled,
# because a pin's slew is the worst over every arc that reaches it.
set requests {}
set file [open $env(IPOLATE_REQUESTS)]
while {[gets $file line] >= 0} {
    if {$line ne ""} {
        lappend requests $line
    }
}
close $file

foreach line $requests {
    lassign $line key instance from to input output slew sense input_edge output_edge
    set_input_transition $slew [get_ports $input]
    foreach edge [get_timing_edges -from $instance/$from -to $instance/$to] {
        if {[get_property $edge sense] ne $sense} {
            set_disable_timing $edge
        }
    }
}

foreach line $requests {
    lassign $line key instance from to input output slew sense input_edge output_edge
    puts "ipolate_request $key"
    report_dcalc -from $instance/$from -to $instance/$to -digits 6
    puts "ipolate_path $key"
    report_checks -${input_edge}_from [get_ports $input] -${output_edge}_to [get_ports $output] \
        -unconstrained -fields {slew} -digits 6 -format full
}
puts "ipolate_done"
