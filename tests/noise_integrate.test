package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts noise_integrate.tcl]
source $script

set white 4e-9    ;# V/rtHz, as in make_cases.tcl
set flicker 4e-16 ;# V^2

proc case {name} {
    file join $::root tests cases $name
}

proc rms {name args} {
    noise::integrate [noise::read_spectrum [case $name]] {*}$args
}

# Exit code and output of the command form
proc run_command {args} {
    set code 0
    if {[catch {
        exec [info nameofexecutable] $::script {*}$args 2>@1
    } output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

# Results must agree within 0.1 %
customMatch within {apply {{expected actual} {
    expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 1e-3 * abs($expected)}
}}}

# KNOWN ANSWERS

test white-1 {white density over the default band} -body {
    rms white.txt
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test white-2 {white density over a narrower band} -body {
    rms white.txt 100 1e4
} -match within -result [expr {$white * sqrt(1e4 - 100)}]

test flicker-1 {1/f density over the default band} -body {
    rms flicker.txt
} -match within -result [expr {sqrt($flicker * log(1e5 / 10.0))}]

test flicker-2 {1/f density with both band edges between points} -body {
    rms flicker.txt 15 5e4
} -match within -result [expr {sqrt($flicker * log(5e4 / 15.0))}]

test wide-1 {sweep wider than the band, density larger outside it} -body {
    rms wide_white.txt
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test wide-2 {1/f density on a sweep from 1 Hz to 1 MHz} -body {
    rms wide_flicker.txt
} -match within -result [expr {sqrt($flicker * log(1e5 / 10.0))}]

test wide-3 {band set to the full sweep} -body {
    rms wide_flicker.txt 1 1e6
} -match within -result [expr {sqrt($flicker * log(1e6))}]

# Most of the power lies in the interval cut by one band edge
test wide-4 {density falling as 1/f^2 across the lower edge} -body {
    rms wide_falling.txt
} -match within -result [expr {1e-6 * sqrt((1e-3 - 1e-15) / 3.0)}]

test wide-5 {density rising as f across the upper edge} -body {
    rms wide_rising.txt
} -match within -result [expr {1e-12 * sqrt((1e15 - 1e3) / 3.0)}]

test columns-1 {first value column of a two-vector file} -body {
    noise::integrate [noise::read_spectrum [case two_vectors.txt] 1]
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test columns-2 {second value column of a two-vector file} -body {
    noise::integrate [noise::read_spectrum [case two_vectors.txt] 2]
} -match within -result [expr {sqrt($flicker * log(1e5 / 10.0))}]

test columns-3 {default column is the first} -body {
    rms two_vectors.txt
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test zero-1 {zero density falls back to the trapezoid} -body {
    rms zero_density.txt
} -match within -result [expr {$white * sqrt(0.5 * 990 + 99000)}]

test blank-1 {blank lines are allowed} -body {
    rms blank_lines.txt
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test law-1 {density rising as f, exact on three points} -body {
    noise::integrate {{10 1e-11} {1e3 1e-9} {1e5 1e-7}}
} -match within -result [expr {1e-12 * sqrt((1e15 - 1e3) / 3.0)}]

test law-2 {sweep end printed just below 100 kHz} -body {
    noise::integrate [list {10 4e-9} {99999.9999 4e-9}]
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test law-3 {exact 1/f points, where the power-law exponent is -1 to rounding} -body {
    set spectrum {}
    foreach f {1 10 12.5} {
        lappend spectrum [list $f [expr {sqrt($flicker / $f)}]]
    }
    noise::integrate $spectrum 1 12.5
} -match within -result [expr {sqrt($flicker * log(12.5))}]

test read-1 {points come back as frequency and density pairs} -body {
    lrange [noise::read_spectrum [case zero_density.txt]] 0 1
} -result {{10.0 0.0} {1000.0 4e-9}}

# BAND ERRORS

test band-1 {sweep starting at 100 Hz} -body {
    rms late_start.txt
} -returnCodes error -match glob -result {band edge 10 Hz is outside the sweep*}

test band-2 {sweep stopping at 10 kHz} -body {
    rms early_stop.txt
} -returnCodes error -match glob -result {band edge 1e5 Hz is outside the sweep*}

test band-3 {band in swapped order} -body {
    rms white.txt 1e5 10
} -returnCodes error -match glob -result {lower band edge 1e5 Hz is not below*}

test band-4 {zero-width band} -body {
    rms white.txt 1e3 1e3
} -returnCodes error -match glob -result {lower band edge * is not below*}

test band-5 {non-finite band edge} -body {
    rms white.txt 10 inf
} -returnCodes error -match glob -result {upper band edge inf is not a positive finite*}

test band-6 {band edge that is not a number} -body {
    rms white.txt 10 100k
} -returnCodes error -match glob -result {upper band edge "100k" is not a number}

# INPUT ERRORS

test input-1 {missing file} -body {
    rms no_such_file.txt
} -returnCodes error -match glob -result {spectrum file not found: *no_such_file.txt}

test input-2 {garbled line} -body {
    rms garbled.txt
} -returnCodes error -match glob -result {garbled line at * line 2: "4.0e-09x" is not a number}

test input-3 {vector-name header is not skipped} -body {
    rms header.txt
} -returnCodes error -match glob -result {garbled line at * line 1: "frequency" is not a number}

test input-4 {one point} -body {
    rms one_point.txt
} -returnCodes error -match glob -result {fewer than two points in *one_point.txt}

test input-5 {falling frequency} -body {
    rms falling.txt
} -returnCodes error -match glob -result {frequency does not rise at * line 3: 1.00000000e+02 Hz after 1.00000000e+03 Hz}

test input-6 {repeated frequency} -body {
    rms repeated.txt
} -returnCodes error -match glob -result {frequency does not rise at * line 3: 1.00000000e+03 Hz after 1.00000000e+03 Hz}

test input-7 {negative density} -body {
    rms negative.txt
} -returnCodes error -match glob -result {negative density -4.00000000e-09 at * line 2}

test input-8 {nan density} -body {
    rms nan.txt
} -returnCodes error -match glob -result {non-finite density "nan" at * line 2}

test input-9 {inf density} -body {
    rms inf.txt
} -returnCodes error -match glob -result {non-finite density "inf" at * line 2}

test input-10 {density beyond double range} -body {
    rms overflow.txt
} -returnCodes error -match glob -result {non-finite density "4.00000000e+400" at * line 2}

test input-11 {zero frequency} -body {
    rms zero_frequency.txt
} -returnCodes error -match glob -result {frequency 0.00000000e+00 at * line 1 is not positive}

test input-12 {missing column} -body {
    noise::read_spectrum [case two_vectors.txt] 3
} -returnCodes error -match glob -result {column 3 not in * which has 2 value column(s)}

test input-13 {column that is not a positive integer} -body {
    noise::read_spectrum [case two_vectors.txt] 0
} -returnCodes error -result {column "0" must be a positive integer}

test input-14 {odd number of columns} -body {
    rms odd_columns.txt
} -returnCodes error -match glob -result {garbled line at * line 1: odd column count 3, expected frequency and value pairs}

test input-15 {row shorter than the first} -body {
    rms ragged.txt
} -returnCodes error -match glob -result {garbled line at * line 2: column count 2 differs from the first row (4)}

test input-16 {frequency columns that disagree} -body {
    noise::read_spectrum [case mismatch.txt] 2
} -returnCodes error -match glob -result {frequency columns disagree at * line 2: *}

test input-17 {spectrum that is not a list of pairs} -body {
    noise::integrate {{10 4e-9} {1e5}}
} -returnCodes error -result {point 2 is not a {frequency density} pair: 1e5}

test input-18 {nan density in a spectrum list} -body {
    noise::integrate {{10 4e-9} {1e3 NaN} {1e5 4e-9}}
} -returnCodes error -result {non-finite density "NaN" at point 2}

test input-19 {falling frequency in a spectrum list} -body {
    noise::integrate {{10 4e-9} {1e4 4e-9} {1e3 4e-9} {1e5 4e-9}}
} -returnCodes error -result {frequency does not rise at point 3: 1e3 Hz after 1e4 Hz}

# COMMAND LINE

test command-1 {default name and band} -body {
    lassign [run_command [case white.txt]] code line
    if {$code != 0 || ![regexp {^rms_v = (\d\.\d{6}e[-+]\d\d)$} $line -> value]} {
        error "exit $code: $line"
    }
    set value
} -match within -result [expr {$white * sqrt(1e5 - 10)}]

test command-2 {column, band and name options} -body {
    lassign [run_command -column 2 -from 100 -to 1e4 -name flicker_rms \
            [case two_vectors.txt]] code line
    if {$code != 0 || ![regexp {^flicker_rms = (\S+)$} $line -> value]} {
        error "exit $code: $line"
    }
    set value
} -match within -result [expr {sqrt($flicker * log(100.0))}]

test command-3 {bad file exits 1 with the message} -body {
    run_command [case nan.txt]
} -match glob -result {1 {noise_integrate: non-finite density "nan" at * line 2}}

test command-4 {missing file exits 1} -body {
    run_command [case no_such_file.txt]
} -match glob -result {1 {noise_integrate: spectrum file not found: *}}

test command-5 {unknown option exits 1} -body {
    lassign [run_command -band 10 [case white.txt]] code message
    list $code [lindex [split $message \n] 0]
} -result {1 {noise_integrate: unknown option "-band"}}

test command-6 {missing file name exits 1} -body {
    run_command -column 2
} -match glob -result {1 {noise_integrate: usage: *}}

test command-7 {sourcing does not run the command part} -body {
    exec [info nameofexecutable] << [list apply {{script file} {
        set ::argv [list $file]
        source $script
        puts [namespace which noise::integrate]
    }} $script [case white.txt]] 2>@1
} -result {::noise::integrate}

cleanupTests
