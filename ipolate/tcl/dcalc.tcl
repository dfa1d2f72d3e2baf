foreach name {IPOLATE_LIBERTY IPOLATE_REQUESTS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "Error: dcalc.tcl: environment variable $name is not set"
        exit 1
    }
}

# LIBRARIES
foreach liberty [split $env(IPOLATE_LIBERTY) "\n"] {
    read_liberty $liberty
}

# REQUESTS
# Each line: key top verilog spef slew from to, with paths relative to the run folder.
# Linking deletes the Verilog modules, so each request reads its netlist again.
set requests [open $env(IPOLATE_REQUESTS)]
while {[gets $requests line] >= 0} {
    if {$line eq ""} {
        continue
    }
    lassign $line key top verilog spef slew from to
    read_verilog $verilog
    link_design $top
    read_spef $spef
    set_input_transition $slew [all_inputs]
    puts "ipolate_request $key"
    report_dcalc -from u0/$from -to u0/$to -digits 6
}
close $requests
puts "ipolate_done"
