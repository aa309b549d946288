package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts datasheet_plot.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_plot_[pid]]
file mkdir $scratch

proc series_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit code and the first line of standard error. Every case here must fail
# before gnuplot is started, so the tests need no gnuplot.
proc draw {args} {
    set errors [file join $::scratch stderr.txt]
    set code 0
    set here [pwd]
    cd $::root
    try {
        if {[catch {
            exec [info nameofexecutable] $::script {*}$args 2> $errors
        } output options]} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        cd $here
    }
    set channel [open $errors r]
    set message [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    list $code $message
}

set good [series_file good.txt " 1.0e+01  2.0e-07 \n 1.0e+02  1.0e-07 \n 1.0e+03  5.0e-08 \n"]
set output [file join $scratch plot.png]
set psrr_script [file join $root plots psrr.gp]

# ERRORS

test missing-1 {a missing data file fails} -body {
    draw $psrr_script $output tt [file join $scratch absent.txt] 1
} -match glob -result {1 {datasheet_plot: no data file *absent.txt}}

test missing-2 {a missing series fails even beside a good one} -body {
    draw $psrr_script $output tt $good 1 ss_cold [file join $scratch absent.txt] 1
} -match glob -result {1 {datasheet_plot: no data file *absent.txt}}

test empty-1 {an empty file fails} -body {
    draw $psrr_script $output tt $good 1 ff_hot [series_file empty.txt ""] 1
} -match glob -result {1 {datasheet_plot: *empty.txt has fewer than two rows}}

test empty-2 {a single point is too few} -body {
    draw $psrr_script $output tt [series_file one.txt " 1.0e+01  2.0e-07 \n"] 1
} -match glob -result {1 {datasheet_plot: *one.txt has fewer than two rows}}

test garbled-1 {a nan from ngspice fails} -body {
    draw $psrr_script $output tt [series_file nan.txt " 1.0e+01  2.0e-07 \n 1.0e+02  nan \n"] 1
} -match glob -result {1 {datasheet_plot: line 2 of *nan.txt: "nan" is not a finite number}}

test garbled-2 {rows of different width fail} -body {
    draw $psrr_script $output tt [series_file ragged.txt " 1.0e+01  2.0e-07 \n 1.0e+02 \n"] 1
} -match glob -result {1 {datasheet_plot: line 2 of *ragged.txt has 1 fields, the first row 2}}

test column-1 {a value column beyond the file fails} -body {
    draw $psrr_script $output tt $good 2
} -match glob -result {1 {datasheet_plot: *good.txt has 2 fields, too few for value column 2}}

test column-2 {a column must be a positive integer} -body {
    draw $psrr_script $output tt $good 0
} -match glob -result {1 {datasheet_plot: column "0" of *good.txt is not a positive integer}}

test log-1 {a zero density on a logarithmic axis fails} -body {
    draw -log xy $psrr_script $output tt [series_file zero.txt " 1.0e+01  2.0e-07 \n 1.0e+02  0.0e+00 \n"] 1
} -match glob -result {1 {datasheet_plot: line 2 of *zero.txt: 0.0e+00 on a logarithmic axis}}

test usage-1 {a series without its column fails} -body {
    draw $psrr_script $output tt $good
} -match glob -result {1 {datasheet_plot: usage: *}}

test usage-2 {an unknown axis for -log fails} -body {
    draw -log z $psrr_script $output tt $good 1
} -match glob -result {1 {datasheet_plot: usage: *}}

test script-1 {a missing gnuplot script fails} -body {
    draw [file join $scratch absent.gp] $output tt $good 1
} -match glob -result {1 {datasheet_plot: no gnuplot script *absent.gp}}

file delete -force $scratch
cleanupTests
