# OpenSTA reads each Liberty file of LIBERTY (a list) and fails on any warning or error.
# Usage: LIBERTY="a.lib b.lib" sta -no_init -no_splash -exit sta/read_liberty.tcl

if {![info exists ::env(LIBERTY)] || [llength $::env(LIBERTY)] == 0} {
    puts "read_liberty: LIBERTY names no file"
    exit 1
}

set failed 0
foreach path $::env(LIBERTY) {
    if {![file readable $path]} {
        puts "read_liberty: $path: cannot be read"
        set failed 1
        continue
    }

    set before [llength [get_lib_cells -quiet */*]]

    # Warnings go to the report, so the read is captured and searched.
    sta::redirect_string_begin
    set error [catch {read_liberty $path} message]
    set said [sta::redirect_string_end]

    set complaints [regexp -all -inline -line {^.*(?:Warning|Error).*$} $said]
    if {$error || [llength $complaints] > 0} {
        puts "read_liberty: $path: not read cleanly"
        if {$error} {
            puts "  $message"
        }
        foreach line $complaints {
            puts "  $line"
        }
        set failed 1
        continue
    }
    set cells [expr {[llength [get_lib_cells -quiet */*]] - $before}]
    if {$cells == 0} {
        puts "read_liberty: $path: no cell read"
        set failed 1
        continue
    }
    puts "read_liberty: $path: $cells cells, no warning"
}
exit $failed
