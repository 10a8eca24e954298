# OpenSTA's delay calculation of every arc from FROM to TO of instance INSTANCE in VERILOG (top
# TOP) with LIBERTY. The ports carry the names of the instance pins. TRANSITION is set on the
# port FROM and LOAD on the port TO, both in the library's units, and CASES lists ports and
# levels to hold.
# Usage: LIBERTY=x.lib VERILOG=c.v TOP=standin INSTANCE=u FROM=A TO=Z TRANSITION=0.12 \
#        LOAD=0.0005 CASES="TE_B 0" sta -no_init -no_splash -exit sta/dcalc.tcl

proc fail {message} {
    puts "dcalc: $message"
    exit 1
}

foreach name {LIBERTY VERILOG TOP INSTANCE FROM TO TRANSITION LOAD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![info exists ::env(CASES)]} {
    set ::env(CASES) ""
}
if {[llength $::env(CASES)] % 2 != 0} {
    fail "CASES must come in pairs"
}
foreach name {TRANSITION LOAD} {
    if {![string is double -strict $::env($name)] || $::env($name) <= 0} {
        fail "$name is $::env($name), not a positive number"
    }
}

# DESIGN
foreach path [list $::env(LIBERTY) $::env(VERILOG)] {
    if {![file readable $path]} {
        fail "$path: cannot be read"
    }
}
if {[catch {
    read_liberty $::env(LIBERTY)
    read_verilog $::env(VERILOG)
    link_design $::env(TOP)
} message]} {
    fail $message
}

# CONSTRAINTS
# No set_cmd_units: OpenSTA takes its command units from the first library read, so both
# figures are in the library's units, as are the tables that report_dcalc prints.
# No wire load model is set, so the output net carries the pin capacitance of TO alone.
if {[catch {
    set_input_transition $::env(TRANSITION) [get_ports $::env(FROM)]
    set_load $::env(LOAD) [get_ports $::env(TO)]
    foreach {port level} $::env(CASES) {
        set_case_analysis $level [get_ports $port]
    }
} message]} {
    fail $message
}

# REPORT
set instance $::env(INSTANCE)
if {[catch {
    report_dcalc -from [get_pins $instance/$::env(FROM)] -to [get_pins $instance/$::env(TO)] -digits 6
} message]} {
    fail $message
}
