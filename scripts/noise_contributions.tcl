# Integrated noise of named groups of columns in one wrdata spectrum file

source [file join [file dirname [info script]] noise_integrate.tcl]

# Names of the value columns from the header that ngspice writes under
# wr_vecnames, or an empty list when the first row is numeric
proc vector_names {text} {
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        if {[string is double -strict [lindex $tokens 0]]} {
            return {}
        }
        set names {}
        foreach {frequency name} $tokens {
            lappend names $name
        }
        return $names
    }
    return {}
}

# A group is NAME=COLUMN,COLUMN or, on a file with a header, NAME=PATTERN,PATTERN
# with glob patterns on the vector names. Patterns keep the figures independent
# of device numbering, which changes in an extracted netlist.
proc contributions {path groups} {
    set text [noise::read_text $path]
    set names [vector_names $text]
    set first_line 1
    if {[llength $names]} {
        regexp {^\s*\S[^\n]*(\n|$)} $text header
        set first_line [expr {[regexp -all \n $header] + 1}]
        set text [string range $text [string length $header] end]
    }

    set figures {}
    foreach group $groups {
        if {![regexp {^(\w+)=([^=\s]+)$} $group -> name selection]} {
            error "group \"$group\" is not NAME=COLUMN,COLUMN or NAME=PATTERN"
        }
        if {[regexp {^[0-9]+(,[0-9]+)*$} $selection]} {
            set columns [split $selection ,]
        } elseif {[llength $names] == 0} {
            error "group \"$group\" names vectors, but $path has no header"
        } else {
            set columns {}
            foreach pattern [split $selection ,] {
                set found [lsearch -all -glob $names $pattern]
                if {[llength $found] == 0} {
                    error "no vector in $path matches \"$pattern\""
                }
                foreach index $found {
                    if {[lsearch $columns [expr {$index + 1}]] < 0} {
                        lappend columns [expr {$index + 1}]
                    }
                }
            }
        }
        set power 0.0
        foreach column $columns {
            set spectrum [noise::parse_spectrum $text $column $path $first_line]
            set rms [noise::integrate $spectrum 10 1e5]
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
