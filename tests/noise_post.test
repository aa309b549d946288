package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts noise_post.tcl]

# The script prefers SIGNOFF_DIR to its argument, so a value left over from a
# sign-off run must not leak into these tests.
unset -nocomplain env(SIGNOFF_DIR)

proc bench_case {name} {
    file join $::root tests cases noise_post $name
}

proc scratch_root {} {
    expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}
}

# Exit code, standard output and standard error
proc run_post {args} {
    set errors [file join [scratch_root] noise_post_stderr_[pid].txt]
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

# Figures printed by a run that must succeed, as a dictionary in print order
proc figures {args} {
    lassign [run_post {*}$args] code output message
    if {$code != 0 || $message ne ""} {
        error "exit $code: $message"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "unparsed line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# Same names in the same order, each value within 0.1 %
customMatch figures {apply {{expected actual} {
    if {[dict keys $expected] ne [dict keys $actual]} {
        return 0
    }
    dict for {name value} $expected {
        if {abs([dict get $actual $name] - $value) > 1e-3 * abs($value)} {
            return 0
        }
    }
    return 1
}}}

# White densities as in make_cases.tcl: 20 nV/rtHz in total, reference body
# and head 3 and 4 nV/rtHz at the output and 30 and 40 nV/rtHz at its own node
set band [expr {sqrt(1e5 - 10)}]
set expected [dict create \
        vout_uvrms [expr {1e6 * 20e-9 * $band}] \
        ref_out_uvrms [expr {1e6 * 5e-9 * $band}] \
        ref_own_uvrms [expr {1e6 * 50e-9 * $band}] \
        ref_ratio 0.1]

# KNOWN ANSWERS

test white-1 {folder given as the argument} -body {
    figures [bench_case white]
} -match figures -result $expected

test white-2 {folder given in SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [bench_case white]
    try {
        figures
    } finally {
        unset env(SIGNOFF_DIR)
    }
} -match figures -result $expected

# Body and head are 40 and 30 at the reference node, so a ratio of body to
# body or head to head reads 0.075 or 0.133 instead of 0.1.
test crossed-1 {body and head add in quadrature in both files} -body {
    figures [bench_case crossed]
} -match figures -result $expected

test wide-1 {sweep from 1 Hz to 1 MHz, densities larger outside the band} -body {
    figures [bench_case wide]
} -match figures -result $expected

# A folder name that reads as a number must be kept as it is written
test folder-1 {relative folder named 010} -setup {
    set parent [file join [scratch_root] noise_post_[pid]]
    file mkdir [file join $parent 010]
    foreach name {noise_vout.txt noise_ref.txt} {
        file copy [file join [bench_case white] $name] [file join $parent 010]
    }
    set here [pwd]
    cd $parent
} -body {
    figures 010
} -cleanup {
    cd $here
    file delete -force $parent
} -match figures -result $expected

# ERRORS

test swapped-1 {output and reference files swapped} -body {
    run_post [bench_case swapped]
} -match glob -result {1 {} {noise_post: column 3 not in *noise_vout.txt, which has 2 value column(s)}}

test missing-1 {reference file missing} -body {
    run_post [bench_case missing]
} -match glob -result {1 {} {noise_post: spectrum file not found: *missing/noise_ref.txt}}

test missing-2 {folder missing} -body {
    run_post [bench_case no_such_folder]
} -match glob -result {1 {} {noise_post: spectrum file not found: *no_such_folder/noise_vout.txt}}

test garbled-1 {garbled reference file} -body {
    run_post [bench_case garbled]
} -match glob -result {1 {} {noise_post: garbled line at *garbled/noise_ref.txt line 2: "4.0e-08x" is not a number}}

test zero-1 {reference with no noise of its own} -body {
    run_post [bench_case zero_own]
} -result {1 {} {noise_post: the reference resistor shows no noise of its own}}

cleanupTests
