# OpenSTA times one path of VERILOG (top TOP) from an EDGE of INPUT to OUTPUT with LIBERTY and
# prints the full path report in ps and fF. TRANSITION is in ns and LOAD in pF. CASES lists
# ports and levels, DISABLED lists instance, from pin and to pin of every arc to cut, SENSES
# lists instance, from pin, to pin and sense of every timing group of a binate arc to cut.
# Usage: LIBERTY=x.lib VERILOG=p.v TOP=p INPUT=in OUTPUT=out EDGE=rise TRANSITION=0.1 LOAD=0.02 \
#        CASES="s1 1 s2 0" DISABLED="u2 A2 Y u2 B1 Y" SENSES="u3 S Y positive_unate" \
#        sta -no_init -no_splash -exit sta/paths.tcl

proc fail {message} {
    puts "paths: $message"
    exit 1
}

foreach name {LIBERTY VERILOG TOP INPUT OUTPUT EDGE TRANSITION LOAD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {CASES DISABLED SENSES} {
    if {![info exists ::env($name)]} {
        set ::env($name) ""
    }
}
set edge $::env(EDGE)
if {$edge ne "rise" && $edge ne "fall"} {
    fail "EDGE is $edge, neither rise nor fall"
}
if {[llength $::env(CASES)] % 2 != 0 || [llength $::env(DISABLED)] % 3 != 0 || [llength $::env(SENSES)] % 4 != 0} {
    fail "CASES must come in pairs, DISABLED in threes and SENSES in fours"
}

# DESIGN
set_cmd_units -time ns -capacitance pF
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
# No wire load model is set, so the library's default_wire_load stays unused and every net
# carries its pin capacitances alone.
if {[catch {
    set_input_transition $::env(TRANSITION) [get_ports $::env(INPUT)]
    set_load $::env(LOAD) [get_ports $::env(OUTPUT)]
    foreach {port level} $::env(CASES) {
        set_case_analysis $level [get_ports $port]
    }

    # A constant pin has no transition, yet OpenSTA would still merge the slew of its arc
    # into the cell output, so every arc from one is cut.
    foreach {instance from to} $::env(DISABLED) {
        set_disable_timing -from $from -to $to [get_cells $instance]
    }
} message]} {
    fail $message
}

# The case analysis picks the group of a binate arc that gives the delay, but OpenSTA still
# merges the slew of the other group into the output, so that group is cut as well.
foreach {instance from to sense} $::env(SENSES) {
    set cut 0
    if {[catch {
        foreach group [get_timing_edges -from [get_pins $instance/$from] -to [get_pins $instance/$to]] {
            if {[get_property $group sense] eq $sense} {
                set_disable_timing $group
                incr cut
            }
        }
    } message]} {
        fail $message
    }
    if {$cut != 1} {
        fail "$instance $from to $to has $cut $sense groups, one expected"
    }
}

# REPORT
set from [get_ports $::env(INPUT)]
set to [get_ports $::env(OUTPUT)]
set ends [find_timing_paths -${edge}_from $from -to $to -unconstrained -path_delay max]
if {[llength $ends] != 1} {
    fail "[llength $ends] paths from $edge at $::env(INPUT) to $::env(OUTPUT), one expected"
}
set_cmd_units -time ps -capacitance fF
report_checks -${edge}_from $from -to $to -unconstrained -path_delay max -fields {slew cap input_pins} -digits 6
