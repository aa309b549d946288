package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts noise_contributions.tcl]
set cases [file join $root tests cases noise_post white]
set band [expr {sqrt(1e5 - 10)}]
unset -nocomplain env(SIGNOFF_DIR)

# Exit code and output, standard error folded in
proc run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^${name}_uvrms = (\\S+)$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3*abs($expected)}
}

# KNOWN ANSWERS
test contributions-1 {single column and a group in quadrature} -body {
    lassign [run [file join $cases noise_vout.txt] total=1 reference=2,3] code output
    list $code [near [figure $output total] [expr {20e-3*$band}]] \
        [near [figure $output reference] [expr {5e-3*$band}]]
} -result {0 1 1}

test contributions-2 {columns in another order give other figures} -body {
    lassign [run [file join $cases noise_vout.txt] first=3 second=2] code output
    list $code [near [figure $output first] [expr {4e-3*$band}]] \
        [near [figure $output second] [expr {3e-3*$band}]]
} -result {0 1 1}

test contributions-3 {relative name is read in the run folder} -body {
    set env(SIGNOFF_DIR) $cases
    lassign [run noise_vout.txt total=1] code output
    unset env(SIGNOFF_DIR)
    list $code [near [figure $output total] [expr {20e-3*$band}]]
} -result {0 1}

# VECTOR NAMES
set named [file join $root tests cases noise_post named fbnet_noise.txt]

test contributions-8 {patterns pick columns by vector name} -body {
    lassign [run $named resistors=onoise_r.xfbnet.*.rbody,onoise_r.xfbnet.*.rhead \
        switch=onoise.m.xfbnet.*nfet_05v0_nvt total=onoise_spectrum] code output
    list $code [near [figure $output resistors] [expr {5e-3*$band}]] \
        [near [figure $output switch] [expr {1e-3*$band}]] \
        [near [figure $output total] [expr {20e-3*$band}]]
} -result {0 1 1 1}

test contributions-9 {columns still count from the first after a header} -body {
    lassign [run $named first=1 last=5] code output
    list $code [near [figure $output first] [expr {3e-3*$band}]] \
        [near [figure $output last] [expr {20e-3*$band}]]
} -result {0 1 1}

# BAD INPUTS
test contributions-10 {pattern that matches no vector fails} -body {
    run $named switch=onoise.m.xfbnet.*pfet_g5v0d10v5
} -match regexp -result {^1 .*no vector}

test contributions-11 {pattern on a file without a header fails} -body {
    run [file join $cases noise_vout.txt] total=onoise_spectrum
} -match regexp -result {^1 .*no header}

test contributions-4 {missing file fails} -body {
    run [file join $cases absent.txt] total=1
} -match regexp -result {^1 .*no such file|^1 .*absent}

test contributions-5 {garbled group fails} -body {
    run [file join $cases noise_vout.txt] total:1
} -match regexp -result {^1 .*is not NAME=COLUMN}

test contributions-6 {column that is not there fails} -body {
    run [file join $cases noise_vout.txt] total=4
} -match regexp -result {^1 .*column}

test contributions-7 {no group fails} -body {
    run [file join $cases noise_vout.txt]
} -match regexp -result {^1 .*usage}

cleanupTests
