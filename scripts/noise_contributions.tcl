# Integrated noise of named groups of columns in one wrdata spectrum file

source [file join [file dirname [info script]] noise_integrate.tcl]

proc contributions {path groups} {
    set figures {}
    foreach group $groups {
        if {![regexp {^(\w+)=([0-9]+(,[0-9]+)*)$} $group -> name columns]} {
            error "group \"$group\" is not NAME=COLUMN,COLUMN"
        }
        set power 0.0
        foreach column [split $columns ,] {
            set rms [noise::integrate [noise::read_spectrum $path $column] 10 1e5]
            set power [expr {$power + $rms*$rms}]
        }
        lappend figures $name [expr {sqrt($power)}]
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] < 2} {
            error "usage: noise_contributions.tcl FILE NAME=COLUMNS ..."
        }
        # The post step runs from the project root and the spectrum is in the run folder
        set path [lindex $::argv 0]
        if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
            set path [file join $::env(SIGNOFF_DIR) $path]
        }
        foreach {name rms} [contributions $path [lrange $::argv 1 end]] {
            puts [format "%s_uvrms = %.5g" $name [expr {1e6*$rms}]]
        }
    } message]} {
        puts stderr "noise_contributions: $message"
        exit 1
    }
}
