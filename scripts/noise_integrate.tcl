namespace eval noise {
    namespace export read_spectrum integrate

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable nonfinite {^[-+]?(nan|inf|infinity)$}
    variable largest 1.7976931348623157e308

    # A band edge may sit this far (relative) outside the sweep and is then
    # moved onto the sweep end. wrdata prints nine significant digits, so a
    # 100 kHz end point can come back as 99999.9999 Hz.
    variable edge_tolerance 1e-6
}

# NUMBER CHECKS

proc noise::finite {value} {
    variable largest
    expr {$value == $value && abs($value) <= $largest}
}

proc noise::check_syntax {token where} {
    variable number
    variable nonfinite
    if {![regexp $number $token] && ![regexp -nocase $nonfinite $token]} {
        error "garbled line $where: \"$token\" is not a number"
    }
}

proc noise::check_point {frequency density where} {
    foreach {label value} [list frequency $frequency density $density] {
        if {![string is double -strict $value]} {
            error "$label \"$value\" $where is not a number"
        }
        if {![finite $value]} {
            error "non-finite $label \"$value\" $where"
        }
    }
    if {$frequency <= 0} {
        error "frequency $frequency $where is not positive"
    }
    if {$density < 0} {
        error "negative density $density $where"
    }
}

# READING

proc noise::check_column {column} {
    if {![string is integer -strict $column] || $column < 1} {
        error "column \"$column\" must be a positive integer"
    }
}

proc noise::read_text {path} {
    if {![file isfile $path]} {
        error "spectrum file not found: $path"
    }
    if {![file readable $path]} {
        error "spectrum file not readable: $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc noise::read_spectrum {path {column 1}} {
    check_column $column
    parse_spectrum [read_text $path] $column $path
}

# Line number and whitespace-separated tokens of each line that is not blank
proc noise::rows {text {first_line 1}} {
    set rows {}
    set line_number [expr {$first_line - 1}]
    foreach line [split $text \n] {
        incr line_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens]} {
            lappend rows $line_number $tokens
        }
    }
    return $rows
}

# Text whose first line is line first_line of path, for the messages
proc noise::parse_spectrum {text column path {first_line 1}} {
    check_column $column
    set spectrum {}
    set width 0
    foreach {line_number tokens} [rows $text $first_line] {
        set where "at $path line $line_number"

        # Layout f v1 f v2 ... taken from the first row
        if {[llength $tokens] % 2} {
            error "garbled line $where: odd column count [llength $tokens],\
                    expected frequency and value pairs"
        }
        if {$width == 0} {
            set width [llength $tokens]
            if {$column > $width / 2} {
                error "column $column not in $path, which has\
                        [expr {$width / 2}] value column(s)"
            }
        } elseif {[llength $tokens] != $width} {
            error "garbled line $where: column count [llength $tokens]\
                    differs from the first row ($width)"
        }

        foreach token $tokens {
            check_syntax $token $where
        }
        set frequency [lindex $tokens [expr {2 * $column - 2}]]
        set density [lindex $tokens [expr {2 * $column - 1}]]
        set first_frequency [lindex $tokens 0]
        if {[finite $frequency] && [finite $first_frequency]
                && abs($frequency - $first_frequency) > 1e-9 * abs($first_frequency)} {
            error "frequency columns disagree $where:\
                    $first_frequency and $frequency"
        }
        check_point $frequency $density $where
        if {[llength $spectrum] && $frequency <= [lindex $spectrum end 0]} {
            error "frequency does not rise $where:\
                    $frequency Hz after $previous Hz"
        }
        set previous $frequency
        lappend spectrum [list [expr {double($frequency)}] [expr {double($density)}]]
    }

    if {[llength $spectrum] < 2} {
        error "fewer than two points in $path"
    }
    return $spectrum
}

proc noise::check_order {spectrum} {
    set previous ""
    set index 0
    foreach point $spectrum {
        incr index
        set frequency [lindex $point 0]
        if {$previous ne "" && $frequency <= $previous} {
            error "frequency does not rise at point $index:\
                    $frequency Hz after $previous Hz"
        }
        set previous $frequency
    }
}

# INTEGRATION

# Density squared at f inside [f1, f2], on the same law as segment_power
proc noise::power_at {f f1 p1 f2 p2} {
    if {$f == $f1} {
        return $p1
    }
    if {$f == $f2} {
        return $p2
    }
    if {$p1 > 0 && $p2 > 0} {
        set slope [expr {log($p2 / $p1) / log($f2 / $f1)}]
        return [expr {$p1 * exp($slope * log($f / $f1))}]
    }
    expr {$p1 + ($p2 - $p1) * ($f - $f1) / ($f2 - $f1)}
}

# Integral of density squared from f1 to f2
proc noise::segment_power {f1 p1 f2 p2} {
    if {$p1 <= 0 || $p2 <= 0} {
        return [expr {0.5 * ($p1 + $p2) * ($f2 - $f1)}]
    }

    # p = p1 (f/f1)^a integrates to p1 f1 L (e^b - 1)/b with L = ln(f2/f1)
    # and b = (a + 1) L. Near a = -1 (1/f noise) the series is used to
    # avoid the cancellation in e^b - 1.
    set span [expr {log($f2 / $f1)}]
    set b [expr {log($p2 / $p1) + $span}]
    if {abs($b) < 1e-6} {
        set factor [expr {1.0 + $b / 2.0 + $b * $b / 6.0}]
    } else {
        set factor [expr {(exp($b) - 1.0) / $b}]
    }
    expr {$p1 * $f1 * $span * $factor}
}

proc noise::integrate {spectrum {f_low 10} {f_high 1e5}} {
    variable edge_tolerance

    # Spectrum checks
    if {[llength $spectrum] < 2} {
        error "fewer than two points in spectrum"
    }
    set index 0
    foreach point $spectrum {
        incr index
        if {[llength $point] != 2} {
            error "point $index is not a {frequency density} pair: $point"
        }
        check_point {*}$point "at point $index"
    }
    check_order $spectrum

    # Band checks
    foreach {label edge} [list "lower band edge" $f_low "upper band edge" $f_high] {
        if {![string is double -strict $edge]} {
            error "$label \"$edge\" is not a number"
        }
        if {![finite $edge] || $edge <= 0} {
            error "$label $edge is not a positive finite frequency"
        }
    }
    if {$f_low >= $f_high} {
        error "lower band edge $f_low Hz is not below upper band edge $f_high Hz"
    }
    set sweep_low [lindex $spectrum 0 0]
    set sweep_high [lindex $spectrum end 0]
    set sweep [format "(%g Hz to %g Hz)" $sweep_low $sweep_high]
    if {$f_low < $sweep_low} {
        if {$f_low < $sweep_low * (1.0 - $edge_tolerance)} {
            error "band edge $f_low Hz is outside the sweep $sweep"
        }
        set f_low $sweep_low
    }
    if {$f_high > $sweep_high} {
        if {$f_high > $sweep_high * (1.0 + $edge_tolerance)} {
            error "band edge $f_high Hz is outside the sweep $sweep"
        }
        set f_high $sweep_high
    }

    # Sum over the intervals that overlap the band
    set total 0.0
    for {set i 1} {$i < [llength $spectrum]} {incr i} {
        lassign [lindex $spectrum [expr {$i - 1}]] f1 d1
        lassign [lindex $spectrum $i] f2 d2
        if {$f2 <= $f_low || $f1 >= $f_high} {
            continue
        }
        set p1 [expr {double($d1) * $d1}]
        set p2 [expr {double($d2) * $d2}]
        set start [expr {max($f1, $f_low)}]
        set stop [expr {min($f2, $f_high)}]
        set total [expr {$total + [segment_power $start \
                [power_at $start $f1 $p1 $f2 $p2] $stop \
                [power_at $stop $f1 $p1 $f2 $p2]]}]
    }
    expr {sqrt($total)}
}

# COMMAND LINE

proc noise::main {arguments} {
    set usage "usage: noise_integrate.tcl ?-column K? ?-from F? ?-to F? ?-name NAME? FILE"
    set column 1
    set f_low 10
    set f_high 1e5
    set name rms_v
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -column { set column $value }
            -from   { set f_low $value }
            -to     { set f_high $value }
            -name   { set name $value }
            default { error "unknown option \"$option\"\n$usage" }
        }
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        error $usage
    }
    if {![regexp {^\S+$} $name]} {
        error "name \"$name\" must be one word"
    }
    set rms [integrate [read_spectrum [lindex $arguments 0] $column] $f_low $f_high]
    puts [format "%s = %.6e" $name $rms]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $::argv} message]} {
        puts stderr "noise_integrate: $message"
        exit 1
    }
    exit 0
}
