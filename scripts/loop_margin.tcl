# Phase margin of a loop gain written by ngspice wrdata (frequency, real, imaginary)

namespace eval loop {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc loop::read_gain {path} {
    variable number
    if {![file readable $path]} {
        error "no loop gain file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "line $row of $path has [llength $fields] fields, not frequency, real, imaginary"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line $row of $path: \"$field\" is not a number"
            }
        }
        lassign $fields frequency real imaginary
        if {$frequency <= 0} {
            error "line $row of $path: frequency $frequency is not positive"
        }
        if {[llength $points] && $frequency <= [lindex $points end 0]} {
            error "line $row of $path: frequency $frequency does not rise"
        }
        lappend points [list [expr {double($frequency)}] [expr {double($real)}] [expr {double($imaginary)}]]
    }
    if {[llength $points] < 2} {
        error "$path holds fewer than two points"
    }
    return $points
}

# Magnitude and phase in degrees, the phase unwrapped from its first point
proc loop::polar {points} {
    set result {}
    set previous {}
    set offset 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real)*180.0/acos(-1)}]
        if {$previous ne {}} {
            set step [expr {$phase + $offset - $previous}]
            while {$step > 180.0} {
                set offset [expr {$offset - 360.0}]
                set step [expr {$step - 360.0}]
            }
            while {$step < -180.0} {
                set offset [expr {$offset + 360.0}]
                set step [expr {$step + 360.0}]
            }
        }
        set phase [expr {$phase + $offset}]
        lappend result [list $frequency $magnitude $phase]
        set previous $phase
    }
    return $result
}

# Worst margin over every downward unity crossing, interpolated in log
# magnitude, and the valley margin wherever the gain exceeds unity
proc loop::margin {points} {
    set curve [polar $points]
    set dc_phase [lindex $curve 0 2]
    set dc_gain [lindex $curve 0 1]
    set crossings 0
    set worst {}
    set worst_frequency {}
    set lowest {}
    set lowest_frequency {}
    for {set k 1} {$k < [llength $curve]} {incr k} {
        lassign [lindex $curve [expr {$k - 1}]] f1 m1 p1
        lassign [lindex $curve $k] f2 m2 p2
        if {$m1 >= 1.0 && ($lowest eq {} || $p1 < $lowest)} {
            set lowest $p1
            set lowest_frequency $f1
        }
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set share [expr {log($m1)/(log($m1) - log($m2))}]
            set phase [expr {$p1 + $share*($p2 - $p1)}]
            set frequency [expr {exp(log($f1) + $share*(log($f2) - log($f1)))}]
            # An open-loop pole pair in the right half plane lifts the unwrapped
            # phase by a whole turn, so the crossing is read within one turn
            while {$phase > 0.0} {
                set phase [expr {$phase - 360.0}]
            }
            set margin [expr {180.0 + $phase}]
            incr crossings
            if {$phase < $lowest} {
                set lowest $phase
                set lowest_frequency $frequency
            }
            if {$worst eq {} || $margin < $worst} {
                set worst $margin
                set worst_frequency $frequency
            }
        }
    }
    if {$dc_gain <= 1.0} {
        error "the loop gain starts at [format %.3g $dc_gain], not above unity"
    }
    if {$crossings == 0} {
        error "the loop gain never falls through unity"
    }

    # Valley: the lowest phase wherever the gain exceeds unity, the crossings
    # included, so it never reads above the phase margin
    set valley [expr {180.0 + $lowest}]

    # A loop that starts near 180 degrees is positive feedback and has no margin
    if {abs($dc_phase) > 90.0} {
        set worst 0.0
        set valley 0.0
    }
    dict create pm_deg $worst ugf_hz $worst_frequency dc_phase_deg $dc_phase \
        dc_gain_db [expr {20.0*log10($dc_gain)}] crossings $crossings \
        valley_margin_deg $valley valley_hz $lowest_frequency
}

proc loop::main {arguments} {
    set prefix ""
    if {[lindex $arguments 0] eq "-prefix"} {
        set prefix [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        error "usage: loop_margin.tcl ?-prefix NAME? FILE"
    }
    set path [lindex $arguments 0]

    # The sign-off tool starts a post script in the project root while the
    # bench writes its files in the run folder, so a relative name is looked
    # up in SIGNOFF_DIR.
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    set figures [margin [read_gain $path]]
    foreach name {pm_deg ugf_hz dc_phase_deg dc_gain_db crossings valley_margin_deg valley_hz} {
        puts [format "%s%s = %.6g" $prefix $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $::argv} message]} {
        puts stderr "loop_margin: $message"
        exit 1
    }
}
