package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Scratch files go under build, never into the tree
file mkdir [file join $root build tests model_bench]
configure -tmpdir [file join $root build tests model_bench]
set script [file join $root scripts model_bench.tcl]

# Exit code and output of the bench with the given environment
proc run_bench {environment} {
    set saved [array get ::env]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_ILOAD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $environment
    set code 0
    if {[catch {exec [info nameofexecutable] $::script 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_ILOAD} {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

test no-environment {outside signoff the bench fails} -body {
    run_bench {}
} -match glob -result {1 *SIGNOFF_DIR is not set*}

test bad-load {a load current that is not a number} -body {
    set folder [makeDirectory load]
    run_bench [list SIGNOFF_DIR $folder SIGNOFF_HEADER [makeFile "" header.spice] \
            SIGNOFF_NETLIST [makeFile "" cells.spice] SIGNOFF_ILOAD ten]
} -match glob -result {1 *not a positive number*}

# With no models and no cells the first deck cannot run
test empty-netlist {a deck that ngspice cannot simulate fails the bench} -body {
    set folder [makeDirectory empty]
    run_bench [list SIGNOFF_DIR $folder SIGNOFF_HEADER [makeFile "" header.spice] \
            SIGNOFF_NETLIST [makeFile "" cells.spice]]
} -match glob -result {1 *model_reference*}

cleanupTests
