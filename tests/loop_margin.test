package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts loop_margin.tcl]
source $script

# The script looks up a relative file name in SIGNOFF_DIR, so a value left
# over from a sign-off run must not leak into these tests.
unset -nocomplain env(SIGNOFF_DIR)

set pi [expr {acos(-1)}]

proc case {name} {
    file join $::root tests cases loop $name
}

proc figures {name} {
    loop::margin [loop::read_gain [case $name]]
}

proc figure {name key} {
    dict get [figures $name] $key
}

# Exit code, standard output and standard error of the command form
proc run_command {args} {
    set errors [file join [scratch_root] loop_margin_stderr_[pid].txt]
    set code 0
    if {[catch {
        exec [info nameofexecutable] $::script {*}$args 2> $errors
    } output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {(^|\n)child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    list $code $output $message
}

proc scratch_root {} {
    expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}
}

# Margins within 0.5 degree, frequencies within 1 %
customMatch degrees {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.5}
}}}
customMatch frequency {apply {{expected actual} {
    expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 0.01 * abs($expected)}
}}}

# ANALYTIC LOOPS

# Signed DC gain, then poles and zeros in Hz, as in make_cases.tcl
set laws {
    two_pole     {1000 {100 5e4} {}}
    first_worse  {1000 {1 100 5e4 5e4} {1e3 1e3 1e3}}
    second_worse {1000 {1 100 1e5 1e5 1e5 1e5} {1e3 1e3 1e3}}
    positive     {-100 {10} {}}
    unstable     {1000 {100 1e3 1e3} {}}
    conditional  {1e5 {1 3 10 1e4 1e4} {100 200}}
    valley       {1e4 {1 2 1e5} {100 300}}
    rhp_pair     {1000 {100 -3e3 -3e3} {3e3 3e3}}
}

# Magnitude and unwrapped phase in degrees
proc response {law f} {
    lassign $law gain poles zeros
    set magnitude [expr {abs($gain)}]
    set phase [expr {$gain < 0 ? 180.0 : 0.0}]
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 180.0 / $::pi}]
    }
    foreach zero $zeros {
        set magnitude [expr {$magnitude * hypot(1.0, $f / $zero)}]
        set phase [expr {$phase + atan($f / $zero) * 180.0 / $::pi}]
    }
    list $magnitude $phase
}

# Downward unity crossings as {frequency margin} pairs, found on a grid much
# finer than the files and refined by bisection in log frequency
proc exact_crossings {name {start 1e-3} {stop 1e8}} {
    set law [dict get $::laws $name]
    set steps 5000
    set crossings {}
    set previous {}
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$start * ($stop / $start) ** ($k / double($steps))}]
        set magnitude [lindex [response $law $f] 0]
        if {$previous ne {} && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            set low [lindex $previous 0]
            set high $f
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {[lindex [response $law $middle] 0] >= 1.0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend crossings [list $low [expr {180.0 + [lindex [response $law $low] 1]}]]
        }
        set previous [list $f $magnitude]
    }
    return $crossings
}

# Lowest phase of a law while its gain is at least unity, plus 180 degrees,
# on the same fine grid
proc exact_valley {name {start 1e-3} {stop 1e8}} {
    set law [dict get $::laws $name]
    set steps 20000
    set lowest {}
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$start * ($stop / $start) ** ($k / double($steps))}]
        lassign [response $law $f] magnitude phase
        if {$magnitude >= 1.0 && ($lowest eq {} || $phase < $lowest)} {
            set lowest $phase
        }
    }
    expr {180.0 + $lowest}
}

# Worst crossing of a law as {frequency margin}
proc exact_worst {name} {
    lindex [lsort -real -index 1 [exact_crossings $name]] 0
}

# Closed form for A0/((1 + s/p1)(1 + s/p2)) as {frequency margin}
proc two_pole {gain p1 p2} {
    # |T| = 1 is a quadratic in f^2
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    list $ugf [expr {180.0 - (atan($ugf / $p1) + atan($ugf / $p2)) * 180.0 / $::pi}]
}

# KNOWN ANSWERS

test two-pole-1 {margin of a two-pole loop} -body {
    figure two_pole.txt pm_deg
} -match degrees -result [lindex [two_pole 1000 100 5e4] 1]

test two-pole-2 {unity frequency of a two-pole loop} -body {
    figure two_pole.txt ugf_hz
} -match frequency -result [lindex [two_pole 1000 100 5e4] 0]

test two-pole-3 {DC gain, DC phase and one crossing} -body {
    set result [figures two_pole.txt]
    list [format %.3f [dict get $result dc_gain_db]] \
            [expr {abs([dict get $result dc_phase_deg]) < 0.01}] \
            [dict get $result crossings]
} -result {60.000 1 1}

test two-pole-4 {margin agrees with the bisected crossing} -body {
    figure two_pole.txt pm_deg
} -match degrees -result [lindex [exact_crossings two_pole] 0 1]

# TWO CROSSINGS

test crossings-1 {the worse crossing is picked, first and second} -body {
    set picked {}
    foreach name {first_worse second_worse} {
        lassign [exact_crossings $name] first second
        set frequency [figure $name.txt ugf_hz]
        foreach label {first second} crossing [list $first $second] {
            if {abs($frequency - [lindex $crossing 0]) <= 0.01 * [lindex $crossing 0]} {
                lappend picked $label
            }
        }
    }
    set picked
} -result {first second}

test crossings-2 {worse crossing first} -body {
    figure first_worse.txt pm_deg
} -match degrees -result [lindex [exact_worst first_worse] 1]

test crossings-3 {worse crossing second} -body {
    figure second_worse.txt pm_deg
} -match degrees -result [lindex [exact_worst second_worse] 1]

test crossings-4 {unity frequency of the worse crossing, first} -body {
    figure first_worse.txt ugf_hz
} -match frequency -result [lindex [exact_worst first_worse] 0]

test crossings-5 {unity frequency of the worse crossing, second} -body {
    figure second_worse.txt ugf_hz
} -match frequency -result [lindex [exact_worst second_worse] 0]

test crossings-6 {both crossings are counted} -body {
    list [figure first_worse.txt crossings] [figure second_worse.txt crossings]
} -result {2 2}

# PHASE VALLEY

test valley-1 {valley below the crossover of a loop that stays above -180 degrees} -body {
    figure valley.txt valley_margin_deg
} -match degrees -result [exact_valley valley]

test valley-2 {the valley lies well below the phase margin there} -body {
    set result [figures valley.txt]
    list [expr {[dict get $result pm_deg] - [dict get $result valley_margin_deg] > 60.0}] \
            [expr {[dict get $result valley_hz] > 5.0 && [dict get $result valley_hz] < 40.0}]
} -result {1 1}

test valley-3 {phase crossing -180 degrees twice gives a negative valley margin} -body {
    figure conditional.txt valley_margin_deg
} -match degrees -result [exact_valley conditional]

test valley-4 {a plain two-pole loop has its valley at the crossover} -body {
    figure two_pole.txt valley_margin_deg
} -match degrees -result [lindex [two_pole 1000 100 5e4] 1]

test valley-5 {valley of a loop that falls through unity twice} -body {
    figure first_worse.txt valley_margin_deg
} -match degrees -result [exact_valley first_worse]

# POSITIVE FEEDBACK

test rhp-1 {an open-loop pair in the right half plane lifts the unwrapped phase by a turn, and the margin is read within one} -body {
    figure rhp_pair.txt pm_deg
} -match degrees -result [expr {[lindex [exact_crossings rhp_pair] 0 1] - 360.0}]

test rhp-2 {the same margin is well below a turn} -body {
    expr {[figure rhp_pair.txt pm_deg] < 180.0}
} -result 1

test positive-1 {DC phase near 180 degrees gives no margin} -body {
    figure positive.txt pm_deg
} -result 0.0

test positive-3 {positive feedback gives no valley margin either} -body {
    figure positive.txt valley_margin_deg
} -result 0.0

test positive-2 {DC phase is reported} -body {
    expr {abs([figure positive.txt dc_phase_deg])}
} -match degrees -result 180.0

# PHASE WRAP

test wrap-1 {crossing beyond -180 degrees gives a negative margin} -body {
    figure unstable.txt pm_deg
} -match degrees -result [lindex [exact_worst unstable] 1]

test wrap-2 {phase below -180 degrees that recovers before the crossing} -body {
    figure conditional.txt pm_deg
} -match degrees -result [lindex [exact_worst conditional] 1]

test wrap-3 {unwrapped phase at the sweep end of a three-pole loop} -body {
    lindex [loop::polar [loop::read_gain [case unstable.txt]]] end 2
} -match degrees -result [lindex [response [dict get $laws unstable] 1e8] 1]

# INPUT ERRORS

test input-1 {missing file} -body {
    figures no_such_file.txt
} -returnCodes error -match glob -result {no loop gain file *no_such_file.txt}

test input-2 {garbled number} -body {
    figures garbled.txt
} -returnCodes error -match glob -result {line 2 of *garbled.txt: "1.0e+03x" is not a number}

test input-3 {two columns} -body {
    figures two_columns.txt
} -returnCodes error -match glob \
        -result {line 1 of *two_columns.txt has 2 fields, not frequency, real, imaginary}

test input-4 {falling frequency} -body {
    figures falling.txt
} -returnCodes error -match glob \
        -result {line 3 of *falling.txt: frequency 1.00000000e+02 does not rise}

test input-5 {one point} -body {
    figures one_point.txt
} -returnCodes error -match glob -result {*one_point.txt holds fewer than two points}

test input-6 {never falls through unity} -body {
    figures never_crosses.txt
} -returnCodes error -result {the loop gain never falls through unity}

# The law rises above unity after 10 Hz and falls through it later
test input-7 {starts below unity} -body {
    figures below_unity.txt
} -returnCodes error -result {the loop gain starts at 0.5, not above unity}

# COMMAND LINE

test command-1 {figures in order} -body {
    lassign [run_command [case two_pole.txt]] code output message
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "exit $code: $output $message"
        }
        lappend names $name
        set values($name) $value
    }
    list $code $names $message [expr {abs($values(pm_deg) - [lindex [two_pole 1000 100 5e4] 1]) <= 0.5}]
} -result {0 {pm_deg ugf_hz dc_phase_deg dc_gain_db crossings valley_margin_deg valley_hz} {} 1}

test command-2 {prefix option} -body {
    lassign [run_command -prefix aux_ [case two_pole.txt]] code output
    set names {}
    foreach line [split $output \n] {
        lappend names [lindex $line 0]
    }
    list $code $names
} -result {0 {aux_pm_deg aux_ugf_hz aux_dc_phase_deg aux_dc_gain_db aux_crossings aux_valley_margin_deg aux_valley_hz}}

test command-3 {positive feedback prints zero margin} -body {
    lindex [split [lindex [run_command [case positive.txt]] 1] \n] 0
} -result {pm_deg = 0}

test command-4 {bad file exits 1 with the message on stderr} -body {
    run_command [case garbled.txt]
} -match glob -result {1 {} {loop_margin: line 2 of *garbled.txt: "1.0e+03x" is not a number}}

test command-5 {missing file exits 1} -body {
    run_command [case no_such_file.txt]
} -match glob -result {1 {} {loop_margin: no loop gain file *no_such_file.txt}}

test command-6 {missing file name exits 1} -body {
    run_command -prefix aux_
} -result {1 {} {loop_margin: usage: loop_margin.tcl ?-prefix NAME? FILE}}

test command-7 {relative name is read from the run folder} -body {
    set env(SIGNOFF_DIR) [file join $root tests cases loop]
    try {
        lassign [run_command two_pole.txt] code output message
    } finally {
        unset env(SIGNOFF_DIR)
    }
    if {$code != 0 || ![regexp {^pm_deg = (\S+)\n} $output -> value]} {
        error "exit $code: $output $message"
    }
    set value
} -match degrees -result [lindex [two_pole 1000 100 5e4] 1]

test command-8 {sourcing does not run the command part} -body {
    exec [info nameofexecutable] << [list apply {{script file} {
        set ::argv [list $file]
        source $script
        puts [namespace which loop::margin]
    }} $script [case two_pole.txt]] 2>@1
} -result {::loop::margin}

# NGSPICE

# Element values as in tian_loop.spice
proc tian_expected {} {
    set gain 1000.0
    set ro 1e3
    set co 1.59e-6
    set rb 1e3
    set cb 3.3e-9
    set r1 10e3
    set r2 10e3
    set rin 50e3
    set divider [expr {$r2 * $rin / ($r2 + $rin)}]
    set dc [expr {$gain * $divider / ($rb + $r1 + $divider)}]
    set p1 [expr {1.0 / (2.0 * $::pi * $ro * $co)}]
    set p2 [expr {1.0 / (2.0 * $::pi * $cb * $rb * ($r1 + $divider) / ($rb + $r1 + $divider))}]
    lassign [two_pole $dc $p1 $p2] ugf margin
    dict create pm_deg $margin ugf_hz $ugf dc_gain_db [expr {20.0 * log10($dc)}]
}

# One ngspice run serves every test below. A missing ngspice is an error,
# never a skip.
proc tian_figures {} {
    if {[info exists ::tian]} {
        return {*}$::tian
    }
    set ::tian [list -code error "ngspice run did not finish"]
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        set ::tian [list -code error "ngspice not found on PATH"]
        return {*}$::tian
    }
    set folder [file join [scratch_root] loop_margin_tian_[pid]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root tests cases tian_loop.spice] $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$ngspice -b tian_loop.spice >& ngspice.log} message]} {
            error "ngspice failed: $message"
        }
        set ::tian [list [loop::margin [loop::read_gain loop.txt]]]
    } on error message {
        set ::tian [list -code error $message]
    } finally {
        cd $here
        file delete -force $folder
    }
    return {*}$::tian
}

test ngspice-1 {margin of an ideal loop broken by Tian's method} -body {
    dict get [tian_figures] pm_deg
} -match degrees -result [dict get [tian_expected] pm_deg]

test ngspice-2 {unity frequency of the same loop} -body {
    dict get [tian_figures] ugf_hz
} -match frequency -result [dict get [tian_expected] ugf_hz]

test ngspice-3 {DC gain and phase of the same loop} -body {
    set result [tian_figures]
    list [expr {abs([dict get $result dc_gain_db] - [dict get [tian_expected] dc_gain_db]) < 0.01}] \
            [expr {abs([dict get $result dc_phase_deg]) < 0.01}] \
            [dict get $result crossings]
} -result {1 1 1}

cleanupTests
