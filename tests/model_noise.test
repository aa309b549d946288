package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Scratch files go under build, never into the tree
file mkdir [file join $root build tests model_noise]
configure -tmpdir [file join $root build tests model_noise]
source [file join $root scripts noise_integrate.tcl]

# BUILD
set sources [lsort [glob [file join $root model *.sv]]]
set math [file join $root model cowlrail_math.sv]
set sources [linsert [lsearch -all -inline -not -exact $sources $math] 0 $math]
set model [file join [temporaryDirectory] cowlrail_noise_model.vvp]
exec iverilog -g2012 -o $model {*}$sources

proc case {name} {
    file join $::root tests cases model $name
}

# Exit code and printed lines of one model run
proc run_model {args} {
    set code 0
    if {[catch {exec vvp -n $::model {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# A copy of a case with some lines replaced, removed or added
proc variant {base name changes} {
    set text [read [set channel [open [case $base]]]]
    close $channel
    set lines {}
    foreach line [split [string trimright $text] \n] {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set replacement [dict get $changes $key]
            if {$replacement ne ""} {
                lappend lines $replacement
            }
            dict unset changes $key
        } else {
            lappend lines $line
        }
    }
    dict for {key line} $changes {
        lappend lines $line
    }
    makeFile [join $lines \n] $name
}

proc model_figure {path name} {
    lassign [run_model +parameters=$path] code output
    if {$code != 0} {
        error "model failed: $output"
    }
    figure $output $name
}

customMatch within {apply {{expected actual} {
    expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 1e-4 * abs($expected)}
}}}

# KNOWN ANSWERS
# flat_loop.txt has a loop gain above 1e4 over the band and beta = 1, with the reference's
# 50 nV/rtHz alone, so the output is the reference itself.

test flat-total {white reference through beta = 1} -body {
    model_figure [case flat_loop.txt] model_uvrms
} -match within -result [expr {1e6 * 50e-9 * sqrt(1e5 - 10)}]

test flat-ratio {reference ratio with beta = 1} -body {
    model_figure [case flat_loop.txt] model_ref_ratio
} -match within -result 1.0

test divider-half {beta_div of 0.5 doubles the reference at the output} -body {
    model_figure [variant flat_loop.txt half.txt {divider_ratio {divider_ratio = 0.5}}] \
            model_ref_ratio
} -match within -result 2.0

test boost-five {A_fb of 5 on beta_div of 0.5 gives a ratio of 0.4} -body {
    model_figure [variant flat_loop.txt boost.txt {
        divider_ratio {divider_ratio = 0.5}
        boost_zero_hz {boost_zero_hz = 0.01}
        boost_pole_hz {boost_pole_hz = 0.05}
    }] model_ref_ratio
} -match within -result 0.4

# Flicker of the auxiliary amplifier alone, 1 uV/rtHz at 1 Hz falling as 1/f^0.88,
# integrates to K (f2^0.12 - f1^0.12) / 0.12
test aux-flicker {kit-like flicker slope through beta = 1} -body {
    model_figure [variant flat_loop.txt flicker.txt {
        ref_white {ref_white = 1e-15}
        aux_flicker {aux_flicker = 1e-6}
        aux_slope {aux_slope = 0.88}
    }] model_uvrms
} -match within -result [expr {1e6 * sqrt(1e-12 * (pow(1e5, 0.12) - pow(10, 0.12)) / 0.12)}]

test pass-divided {drain noise through Zout / (1 + T) is negligible at a loop gain above 1e4} -body {
    set path [variant flat_loop.txt pass.txt {pass_white {pass_white = 1e-9}}]
    expr {[model_figure $path model_uvrms] - [model_figure [case flat_loop.txt] model_uvrms]}
} -match within -result 0.0

# INTEGRATION AGAINST THE TCL INTEGRATOR
test integral-tt {the model's integral against noise::integrate on its own density} -body {
    set density [makeFile "" tt_density.txt]
    lassign [run_model +parameters=[case tt_parameters.txt] +density=$density] code output
    set model_rms [expr {1e-6 * [figure $output model_uvrms]}]
    set tcl_rms [noise::integrate [noise::read_spectrum $density 1]]
    expr {abs($model_rms - $tcl_rms) / $tcl_rms < 1e-5}
} -result 1

test integral-reference {the reference share against noise::integrate on its column} -body {
    set density [makeFile "" reference_density.txt]
    lassign [run_model +parameters=[case tt_parameters.txt] +density=$density] code output
    set total [noise::integrate [noise::read_spectrum $density 1]]
    set reference [noise::integrate [noise::read_spectrum $density 2]]
    expr {abs(100 * ($reference / $total) ** 2 - [figure $output model_share_ref_pct]) < 0.01}
} -result 1

test shares {source shares add up to the total} -body {
    lassign [run_model +parameters=[case tt_parameters.txt]] code output
    set sum 0
    foreach source {ref ea aux divider r3 pass} {
        set sum [expr {$sum + [figure $output model_share_${source}_pct]}]
    }
    expr {abs($sum - 100) < 0.01}
} -result 1

# MISSING OR GARBLED INPUT
test no-file-argument {no parameter file named} -body {
    lindex [run_model] 0
} -result 1

test missing-file {parameter file not there} -body {
    run_model +parameters=[file join [temporaryDirectory] no_such_parameters.txt]
} -match glob -result {1 *cannot open*}

test missing-parameter {one parameter left out} -body {
    run_model +parameters=[variant tt_parameters.txt missing.txt {ea_gain {}}]
} -match glob -result {1 *lacks parameters*}

test unknown-parameter {a name the model does not know} -body {
    run_model +parameters=[variant tt_parameters.txt unknown.txt {extra {ea_gian = 8000}}]
} -match glob -result {1 *unknown parameter*}

test garbled-value {text where a number belongs} -body {
    run_model +parameters=[variant tt_parameters.txt garbled.txt {ea_gain {ea_gain = high}}]
} -match glob -result {1 *not "name = number"*}

test trailing-text {text after the number} -body {
    run_model +parameters=[variant tt_parameters.txt trailing.txt {ea_gain {ea_gain = 8000 V}}]
} -match glob -result {1 *not "name = number"*}

test duplicate {one parameter given twice} -body {
    run_model +parameters=[variant tt_parameters.txt twice.txt {again {ea_gain = 8000}}]
} -match glob -result {1 *given twice*}

test negative {a negative level} -body {
    run_model +parameters=[variant tt_parameters.txt negative.txt {aux_white {aux_white = -1e-8}}]
} -match glob -result {1 *negative*}

test not-finite {a value that is not finite} -body {
    run_model +parameters=[variant tt_parameters.txt nan.txt {ea_zero_hz {ea_zero_hz = nan}}]
} -match glob -result {1 *not "name = number"*}

test zero-pole {a pole at zero frequency} -body {
    run_model +parameters=[variant tt_parameters.txt zero.txt {ea_pole_hz {ea_pole_hz = 0}}]
} -match glob -result {1 *is zero*}

file delete $model
cleanupTests
