foreach name {IPOLATE_LIBERTY IPOLATE_NETLIST IPOLATE_TOP IPOLATE_SLEW IPOLATE_LOAD IPOLATE_REQUESTS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: design_path.tcl: environment variable $name is not set"
        exit 1
    }
}

# LIBRARIES, NETLIST, PARASITICS OR DELAYS
foreach liberty [split $env(IPOLATE_LIBERTY) "\n"] {
    read_liberty $liberty
}
read_verilog $env(IPOLATE_NETLIST)
link_design $env(IPOLATE_TOP)
if {[info exists env(IPOLATE_SPEF)] && $env(IPOLATE_SPEF) ne ""} {
    read_spef $env(IPOLATE_SPEF)
}
if {[info exists env(IPOLATE_SDF)] && $env(IPOLATE_SDF) ne ""} {
    read_sdf $env(IPOLATE_SDF)
}

# CONSTRAINTS
set_input_transition $env(IPOLATE_SLEW) [all_inputs]
set_load $env(IPOLATE_LOAD) [all_outputs]

# REQUESTS
# worst | from EDGE PORT | path EDGE START END PIN:EDGE... | sdf FILE
set file [open $env(IPOLATE_REQUESTS)]
set requests [split [string trimright [read $file] "\n"] "\n"]
close $file

set number 0
foreach line $requests {
    incr number
    puts "ipolate_request $number"
    set kind [lindex $line 0]
    if {$kind eq "worst"} {
        report_checks -path_delay max -unconstrained -format full -fields {input_pin slew} -digits 6
    } elseif {$kind eq "from"} {
        lassign $line kind edge port
        report_checks -${edge}_from [get_ports $port] -path_delay max -unconstrained -format full \
            -fields {input_pin slew} -digits 6
    } elseif {$kind eq "path"} {
        lassign $line kind edge start end
        set through {}
        foreach point [lrange $line 4 end] {
            set split [string last ":" $point]
            set pin [string range $point 0 [expr {$split - 1}]]
            set pin_edge [string range $point [expr {$split + 1}] end]
            lappend through -${pin_edge}_through [get_pins $pin]
        }
        report_checks -${edge}_from [get_ports $start] {*}$through -to [get_ports $end] -path_delay max \
            -unconstrained -format full -fields {input_pin slew} -digits 6
    } elseif {$kind eq "sdf"} {
        write_sdf -digits 6 [lindex $line 1]
        puts "ipolate_written"
    } else {
        puts "Error: design_path.tcl: request $number is not understood: $line"
        exit 1
    }
}
puts "ipolate_done"
