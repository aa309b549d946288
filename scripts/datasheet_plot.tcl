proc usage {} {
    error "usage: datasheet_plot.tcl ?-bench NAME? ?-key TEXT? ?-log x|y|xy? SCRIPT OUTPUT LABEL FILE COLUMN ?LABEL FILE COLUMN ...?"
}

# SERIES CHECKS
# A series is wrdata text, in which value column K is field 2K against field
# 2K - 1 (a complex vector puts its imaginary part in field 2K + 1).
proc check_series {path column log} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no data file $path"
    }
    if {![string is integer -strict $column] || $column < 1} {
        error "column \"$column\" of $path is not a positive integer"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set width 0
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$width == 0} {
            set width [llength $fields]
            if {2*$column > $width} {
                error "$path has $width fields, too few for value column $column"
            }
        } elseif {[llength $fields] != $width} {
            error "line $line_number of $path has [llength $fields] fields, the first row $width"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "line $line_number of $path: \"$field\" is not a finite number"
            }
        }
        set x [lindex $fields [expr {2*$column - 2}]]
        set y [lindex $fields [expr {2*$column - 1}]]
        if {[string match *x* $log] && $x <= 0} {
            error "line $line_number of $path: $x on a logarithmic axis"
        }
        if {[string match *y* $log] && $y <= 0} {
            error "line $line_number of $path: $y on a logarithmic axis"
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path has fewer than two rows"
    }
}

# The commit that the plot comes from, marked when tracked sources differ
# from it. The plots themselves are left out, so redrawing them does not
# mark the next drawing.
proc source_commit {} {
    set commit [exec git rev-parse --short HEAD]
    set changes [exec git status --porcelain --untracked-files=no -- . {:(exclude)doc/*.png}]
    if {$changes ne ""} {
        append commit " with local changes"
    }
    return $commit
}

proc gnuplot_string {text} {
    return '[string map {' ''} $text]'
}

proc plot {arguments} {
    set bench {}
    set key {}
    set log {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -bench { set bench $value }
            -key { set key $value }
            -log {
                if {$value ni {x y xy}} {
                    usage
                }
                set log $value
            }
            default { usage }
        }
    }
    set series [lassign $arguments script output]
    if {$output eq "" || [llength $series] == 0 || [llength $series] % 3} {
        usage
    }
    if {![file isfile $script]} {
        error "no gnuplot script $script"
    }

    foreach {label path column} $series {
        check_series $path $column $log
    }

    # PLOT
    set count [expr {[llength $series]/3}]
    set run "make datasheet at [source_commit]"
    if {$bench ne ""} {
        append run ", signoff sim $bench, extracted core"
    }
    set commands [list "output = [gnuplot_string $output]" "run = [gnuplot_string $run]" \
        "condition = [gnuplot_string $key]" \
        "array titles\[$count\]" "array files\[$count\]" "array columns\[$count\]"]
    set index 0
    foreach {label path column} $series {
        incr index
        lappend commands "titles\[$index\] = [gnuplot_string $label]" \
            "files\[$index\] = [gnuplot_string $path]" "columns\[$index\] = $column"
    }

    # Tcl's exec fails on any text on standard error, so a gnuplot warning
    # (a series with no valid points, a missing column) fails the plot too.
    file delete $output
    exec gnuplot -e [join $commands "; "] $script
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    puts "$output: $count series, [file size $output] bytes"
}

if {[catch {plot $argv} message]} {
    puts stderr "datasheet_plot: $message"
    exit 1
}
