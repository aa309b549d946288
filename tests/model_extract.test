package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_extract.tcl]

# Results must agree within 0.1 %
customMatch within {apply {{expected actual} {
    expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 1e-3 * abs($expected)}
}}}

# SYNTHETIC SWEEPS
# Twenty points a decade, as the model decks sweep

proc sweep {start stop} {
    set points {}
    for {set k [expr {round(20 * log10($start))}]} {$k <= round(20 * log10($stop))} {incr k} {
        lappend points [expr {10 ** ($k / 20.0)}]
    }
    return $points
}

# gain (1 + j f/zero) / ((1 + j f/pole1) (1 + j f/pole2))
proc transfer {gain zero pole1 pole2 {start 1e-3} {stop 1e8}} {
    set points {}
    foreach f [sweep $start $stop] {
        set value [model::divide [model::first_order $f $zero] \
                [model::multiply [model::first_order $f $pole1] [model::first_order $f $pole2]]]
        lappend points [list $f [expr {$gain * [lindex $value 0]}] \
                [expr {$gain * [lindex $value 1]}]]
    }
    return $points
}

proc spectrum {white flicker slope {start 1} {stop 1e6}} {
    set points {}
    foreach f [sweep $start $stop] {
        lappend points [list $f [expr {sqrt($white ** 2 + $flicker ** 2 * pow($f, -$slope))}]]
    }
    return $points
}

# ERROR AMPLIFIER

set amplifier [model::fit_error_amp [transfer 5000 3e3 2 5e5]]

test ea-gain {DC gain} -body {
    dict get $amplifier gain
} -match within -result 5000

test ea-pole {dominant pole} -body {
    dict get $amplifier pole_hz
} -match within -result 2

test ea-zero {zero} -body {
    dict get $amplifier zero_hz
} -match within -result 3e3

test ea-gate-pole {gate pole} -body {
    dict get $amplifier gate_pole_hz
} -match within -result 5e5

test ea-half-gain {a gain of half reads half} -body {
    dict get [model::fit_error_amp [transfer 2500 3e3 2 5e5]] gain
} -match within -result 2500

test ea-close-zero {zero one decade above the pole} -body {
    dict get [model::fit_error_amp [transfer 8000 20 2 5e5]] zero_hz
} -match within -result 20

test ea-swapped {zero and gate pole exchanged give no phase lead} -body {
    model::fit_error_amp [transfer 5000 5e5 2 3e3]
} -returnCodes error -match glob -result {*no phase lead*}

# BOOST NETWORK

set boost [model::fit_boost [transfer 1 200 1000 3e5 1 1e7]]

test boost-zero {zero, 1/(2 pi R3 (C3 + C4))} -body {
    dict get $boost zero_hz
} -match within -result 200

test boost-pole {pole, 1/(2 pi R3 C3)} -body {
    dict get $boost pole_hz
} -match within -result 1000

test boost-bandwidth {closed auxiliary loop bandwidth} -body {
    dict get $boost bandwidth_hz
} -match within -result 3e5

test boost-low {plateau of 1.25, C3 and C4 exchanged} -body {
    set fit [model::fit_boost [transfer 1 800 1000 3e5 1 1e7]]
    expr {[dict get $fit pole_hz] / [dict get $fit zero_hz]}
} -match within -result 1.25

test boost-swapped {zero above the pole is no boost} -body {
    model::fit_boost [transfer 1 1000 200 3e5 1 1e7]
} -returnCodes error -match glob -result {*no phase lead*}

test boost-no-rolloff {a boost that never rolls off has no bandwidth} -body {
    model::fit_boost [transfer 1 200 1000 1e12 1 1e7]
} -returnCodes error -match glob -result {*never falls 3 dB*}

# DIVIDER

# beta_div = b0 (1 + j f/fz) / (1 + j f/fp), written with a far pole as the second
set divider [model::fit_divider [transfer [expr {2 / 3.0}] 1e4 1.5e4 1e15 1 1e7]]

test divider-ratio {DC ratio} -body {
    dict get $divider ratio
} -match within -result [expr {2 / 3.0}]

test divider-zero {zero, 1/(2 pi R1 C_B)} -body {
    dict get $divider zero_hz
} -match within -result 1e4

test divider-pole {pole, 1/(2 pi (R1 || R2) C_B)} -body {
    dict get $divider pole_hz
} -match within -result 1.5e4

# NOISE SOURCES

set kit_flicker [model::fit_noise [spectrum 30e-9 1.2e-6 0.88]]

test noise-white {white level under flicker} -body {
    dict get $kit_flicker white
} -match within -result 30e-9

test noise-flicker {flicker density at 1 Hz} -body {
    dict get $kit_flicker flicker
} -match within -result 1.2e-6

test noise-slope {slope of the kit's 5 V devices} -body {
    dict get $kit_flicker slope
} -match within -result 0.88

test noise-pure-1f {slope of a pure 1/f spectrum} -body {
    dict get [model::fit_noise [spectrum 10e-9 2e-6 1.0]] slope
} -match within -result 1.0

test noise-white-only {a white spectrum has no flicker} -body {
    set fit [model::fit_noise [spectrum 50e-9 0 0]]
    list [format %.4g [dict get $fit white]] [dict get $fit flicker]
} -result {5e-08 0.0}

test noise-zero {a silent source fits as zero} -body {
    set fit [model::fit_noise [spectrum 0 0 0]]
    list [dict get $fit white] [dict get $fit flicker]
} -result {0.0 0.0}

test noise-rising {a rising spectrum is not flicker} -body {
    model::fit_noise [spectrum 30e-9 1.2e-6 -0.5]
} -returnCodes error -match glob -result {*density rises*}

test noise-missing-point {a spot frequency outside the sweep fails} -body {
    model::fit_noise [spectrum 30e-9 1.2e-6 0.88 10 1e5]
} -returnCodes error -match glob -result {*no sweep point at 1e6 Hz*}

test noise-white-fit {thermal level at a spot} -body {
    dict get [model::fit_white [spectrum 257e-9 0 0] 1] white
} -match within -result 257e-9

test unshape {a first-order roll-off taken back out} -body {
    set shaped {}
    foreach f {1 100 1e4} {
        lappend shaped [list $f [expr {40e-9 / hypot(1.0, $f / 150.0)}]]
    }
    lindex [model::unshape $shaped 150] end 1
} -match within -result 40e-9

# SINGLE-POINT SECTIONS

test lead-lag-exact {zero and pole from one complex value} -body {
    lassign [model::lead_lag 500 [model::lead_lag_value 500 180 900]] zero pole
    list [format %.6g $zero] [format %.6g $pole]
} -result {180 900}

test lead-lag-flat {a flat transfer has no zero or pole} -body {
    model::lead_lag 500 {1.0 0.0}
} -returnCodes error -match glob -result {*no phase*}

# READING

test transfer-read {three columns of wrdata} -body {
    llength [model::parse_transfer "1 0.5 0.1\n2 0.4 0.2\n" test]
} -result 2

test transfer-two-columns {a real vector is not a transfer} -body {
    model::parse_transfer "1 0.5\n2 0.4\n" test
} -returnCodes error -match glob -result {*2 columns*}

test transfer-nan {non-finite value} -body {
    model::parse_transfer "1 0.5 0.1\n2 nan 0.2\n" test
} -returnCodes error -match glob -result {*non-finite*}

test transfer-garbled {text in a number column} -body {
    model::parse_transfer "1 0.5 0.1\n2 0.4x 0.2\n" test
} -returnCodes error -match glob -result {*garbled*}

test transfer-falling {frequency that does not rise} -body {
    model::parse_transfer "2 0.5 0.1\n1 0.4 0.2\n" test
} -returnCodes error -match glob -result {*does not rise*}

test transfer-one-point {one point is not a sweep} -body {
    model::parse_transfer "1 0.5 0.1\n" test
} -returnCodes error -match glob -result {*fewer than two*}

test transfer-missing {missing file} -body {
    model::read_transfer [file join [temporaryDirectory] no_such_transfer.txt]
} -returnCodes error -match glob -result {*not found*}

cleanupTests
