# Yosys maps DESIGN (top TOP) with ABC onto LIBERTY alone and proves the mapped netlist
# equivalent to GOLD (default DESIGN), with the cell functions read from LIBERTY.
# Usage: LIBERTY=x.lib DESIGN=d.v TOP=t yosys -q -c sta/map.tcl

yosys -import

foreach name {LIBERTY DESIGN TOP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "map: $name is not set"
        exit 1
    }
}
set library $::env(LIBERTY)
set design $::env(DESIGN)
set top $::env(TOP)
set gold [expr {[info exists ::env(GOLD)] && $::env(GOLD) ne "" ? $::env(GOLD) : $design}]

# MAP
read_liberty -lib $library
read_verilog $design
hierarchy -check -top $top
synth -top $top -flatten
abc -liberty $library
opt_clean

# Only library cells may remain, and every one must be known to the library.
hierarchy -check
select -assert-none t:\$*
select -assert-min 1 t:*

set channel [file tempfile stat_file]
close $channel
tee -q -o $stat_file stat -liberty $library
set reader [open $stat_file]
set stat [read $reader]
close $reader
file delete $stat_file
set used {}
foreach line [split $stat \n] {
    if {[regexp {^\s*(\d+)\s+[0-9.]+\s+(\S+)\s*$} $line -> count cell] && $cell ne "cells"} {
        lappend used "$cell $count"
    }
}
design -stash gate

# PROVE
read_verilog $gold
prep -top $top
design -stash gold
design -copy-from gold -as gold $top
design -copy-from gate -as gate $top
read_liberty -ignore_miss_func $library
equiv_make gold gate equiv
hierarchy -top equiv
flatten
equiv_simple
equiv_status -assert

puts "map: $design ($top) mapped with $library and proven equivalent to $gold"
foreach entry $used {
    puts "  [lindex $entry 0]: [lindex $entry 1]"
}
