set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]

set passed 0
set failed 0
set skipped 0
set broken {}

# Each file runs in its own tclsh, so one that exits or crashes cannot take
# the others with it. Its counts are read from the summary line that tcltest
# prints on cleanupTests.
foreach file $files {
    set name [file tail $file]
    set status [catch {
        exec [info nameofexecutable] $file {*}$argv 2>@1
    } output options]
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output

    set summary {}
    foreach line [split $output \n] {
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total file_passed file_skipped file_failed]} {
            set summary [list $file_passed $file_skipped $file_failed]
        }
    }
    if {$summary eq ""} {
        lappend broken $name
        puts "$name: no tcltest summary, counted as failed"
        continue
    }
    lassign $summary file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed

    if {$status && [dict get $options -code] == 1
            && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        lappend broken $name
        puts "$name: exited with status [lindex [dict get $options -errorcode] 2]"
    }
}

# SUMMARY
if {[llength $files] == 0} {
    puts "no test files in $folder"
    lappend broken none
}
incr failed [llength $broken]
set line "$passed passed, $failed failed"
if {$skipped > 0} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$failed > 0}]
