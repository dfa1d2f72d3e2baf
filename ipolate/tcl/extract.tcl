foreach name {IPOLATE_CELL IPOLATE_OUT IPOLATE_LAYOUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "extract.tcl: environment variable $name is not set"
        exit 2
    }
}
set cell $env(IPOLATE_CELL)
set out [file normalize $env(IPOLATE_OUT)]
set layout $env(IPOLATE_LAYOUT)
set scratch $out/work/$cell

# Magic opens an empty new cell when the file is missing, so look first
if {![file isfile $layout]} {
    puts stderr "extract.tcl: layout not found: $layout"
    exit 2
}
file mkdir $scratch

# LOAD
load $layout
select top cell

# EXTRACT
extract path $scratch
extract all

# WRITE NETLIST
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $scratch -o $out/$cell.spice
quit -noprompt
