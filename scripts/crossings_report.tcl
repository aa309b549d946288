# Writes the crossings record from the logs of make crossings:
#   tclsh scripts/crossings_report.tcl LOG_FOLDER OUTPUT.rst [RUN]
# RUN, when given, says which commit and run made the logs.
# Each log is CROSSING.BENCH.log, the output of one signoff sim run.

proc read_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Bench lines "BENCH CORNER CONDITIONS: name=value, ..." and row lines
proc parse_log {bench corner text} {
    set runs {}
    set rows {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner\(\[^:\]*\): (.*)\$" $line -> conditions figures]} {
            lappend runs [list [string trim $conditions] $figures]
        } elseif {[regexp {^row (\S+), (.*)$} $line -> name verdict]} {
            lappend rows [list $name $verdict]
        }
    }
    list $runs $rows
}

proc main {folder output {run ""}} {
    set logs [lsort [glob -nocomplain -directory $folder *.log]]
    if {![llength $logs]} {
        error "no logs in $folder"
    }
    set crossings {}
    set benches {}
    foreach path $logs {
        if {![regexp {^([^.]+)\.([^.]+)\.log$} [file tail $path] -> corner bench]} {
            error "log name [file tail $path] is not CROSSING.BENCH.log"
        }
        if {$corner ni $crossings} {
            lappend crossings $corner
        }
        if {$bench ni $benches} {
            lappend benches $bench
        }
        set text [read_log $path]
        set result($corner,$bench) [parse_log $bench $corner $text]
        set last($corner,$bench) [lindex [split [string trim $text] \n] end]
    }

    set lines {}
    lappend lines "Crossings" "=========" ""
    lappend lines "This record is written by \`\`scripts/crossings_report.tcl\`\` from the logs of" \
            "\`\`make crossings\`\`, which runs single benches on the schematic through" \
            "\`\`crossings/cowlrail_crossings.toml\`\`. Every figure and every row verdict" \
            "of those runs is listed, failures included. A bench that printed no figure" \
            "is listed with the last line of its log." ""
    if {$run ne ""} {
        lappend lines "The logs come from $run." ""
    }
    foreach bench $benches {
        lappend lines $bench [string repeat - [string length $bench]] ""
        foreach corner $crossings {
            if {![info exists result($corner,$bench)]} {
                lappend lines "* $corner: not run" ""
                continue
            }
            lassign $result($corner,$bench) runs rows
            if {![llength $runs]} {
                lappend lines "* $corner: no figures (\`\`$last($corner,$bench)\`\`)" ""
                continue
            }
            foreach run $runs {
                lassign $run conditions figures
                set label [string trim "$corner $conditions"]
                lappend lines "* $label: $figures"
            }
            foreach row $rows {
                lassign $row name verdict
                lappend lines "* $corner, row $name, $verdict"
            }
            lappend lines ""
        }
    }
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: crossings_report.tcl LOG_FOLDER OUTPUT.rst \[RUN\]"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "crossings_report: $message"
    exit 1
}
