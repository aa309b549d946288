# Wall time of each bench in a sign-off run, from its run folders
# The deck is written just before ngspice starts and the log is closed when the
# post step ends, so the two modification times bound each run.

if {[llength $argv] != 1} {
    puts stderr "usage: bench_times.tcl SPEC_FOLDER"
    exit 1
}
set spec [lindex $argv 0]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: no folder $spec"
    exit 1
}

set total 0
puts "Bench times (wall clock, runs in parallel):"
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set seconds 0
    set runs 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        # A command bench has no deck of its own; its header is written
        # just before the command starts
        set deck [file join $run run.sp]
        if {![file exists $deck]} {
            set deck [file join $run header.spice]
        }
        if {![file exists $deck]} {
            continue
        }
        set last [file mtime $deck]
        foreach log [glob -nocomplain -directory $run *.log] {
            set last [expr {max($last, [file mtime $log])}]
        }
        incr seconds [expr {$last - [file mtime $deck]}]
        incr runs
    }
    if {$runs == 0} {
        puts stderr "bench_times: [file tail $bench] has no run"
        exit 1
    }
    puts [format "  %-14s %3d runs %6d s" [file tail $bench] $runs $seconds]
    incr total $seconds
}
puts [format "  %-14s %15d s" total $total]
