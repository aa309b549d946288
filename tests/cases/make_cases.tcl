# Writes the inputs of the script tests into this folder, in the layout of
# ngspice wrdata (f v1 f v2 ... for real vectors, f re im for a complex one,
# nine significant digits).
set folder [file dirname [file normalize [info script]]]

set white 4e-9   ;# V/rtHz
set flicker 4e-16 ;# V^2, density squared = K/f

proc write_case {name text} {
    set path [file join $::folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rows {frequencies args} {
    set text ""
    foreach f $frequencies {
        foreach law $args {
            append text [format " %.8e  %.8e " $f [apply $law $f]]
        }
        append text \n
    }
    return $text
}

proc decades {start stop per_decade} {
    set first [expr {round(log10($start) * $per_decade)}]
    set last [expr {round(log10($stop) * $per_decade)}]
    set frequencies {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend frequencies [expr {10.0 ** ($k / double($per_decade))}]
    }
    return $frequencies
}

# Points at 1 Hz and 1 MHz, and halfway between decade points in between, so
# both band edges fall inside an interval
proc offset_grid {} {
    set frequencies {1.0}
    for {set k 0} {$k < 60} {incr k} {
        lappend frequencies [expr {10.0 ** (($k + 0.5) / 10.0)}]
    }
    lappend frequencies 1e6
    return $frequencies
}

set white_law [list f "expr {$white}"]
set flicker_law [list f "expr {sqrt($flicker / \$f)}"]
set falling_law {f {expr {1e-6 / ($f * $f)}}}
set rising_law {f {expr {1e-12 * $f}}}

# Inside the band the density is white from the last point below 10 Hz to the
# first point above 100 kHz. Elsewhere it is 100 times larger.
set banded_law [list f "
    if {\$f > 8.9 && \$f < 1.13e5} {
        expr {$white}
    } else {
        expr {100 * $white}
    }
"]

# KNOWN ANSWERS
write_case white.txt [rows [decades 10 1e5 10] $white_law]
write_case flicker.txt [rows [decades 10 1e5 10] $flicker_law]
write_case wide_white.txt [rows [offset_grid] $banded_law]
write_case wide_flicker.txt [rows [offset_grid] $flicker_law]
write_case wide_falling.txt [rows [offset_grid] $falling_law]
write_case wide_rising.txt [rows [offset_grid] $rising_law]
write_case two_vectors.txt [rows [decades 10 1e5 10] $white_law $flicker_law]
write_case zero_density.txt [rows {10 1e3 1e5} \
        [list f "expr {\$f == 10 ? 0.0 : $white}"]]
write_case blank_lines.txt "\n[rows [decades 10 1e3 10] $white_law]  \n\n[rows [lrange [decades 1e3 1e5 10] 1 end] $white_law]\n\n"

# BAND OUTSIDE SWEEP
write_case late_start.txt [rows [decades 100 1e5 10] $white_law]
write_case early_stop.txt [rows [decades 10 1e4 10] $white_law]

# BAD INPUT
write_case garbled.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03  4.0e-09x \n 1.00000000e+05  4.00000000e-09 \n"
write_case header.txt "frequency onoise_spectrum\n 1.00000000e+01  4.00000000e-09 \n 1.00000000e+05  4.00000000e-09 \n"
write_case one_point.txt " 1.00000000e+01  4.00000000e-09 \n"
write_case falling.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03  4.00000000e-09 \n 1.00000000e+02  4.00000000e-09 \n 1.00000000e+05  4.00000000e-09 \n"
write_case repeated.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03  4.00000000e-09 \n 1.00000000e+03  4.00000000e-09 \n 1.00000000e+05  4.00000000e-09 \n"
write_case negative.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03 -4.00000000e-09 \n 1.00000000e+05  4.00000000e-09 \n"
write_case nan.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03  nan \n 1.00000000e+05  4.00000000e-09 \n"
write_case inf.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03  inf \n 1.00000000e+05  4.00000000e-09 \n"
write_case overflow.txt " 1.00000000e+01  4.00000000e-09 \n 1.00000000e+03  4.00000000e+400 \n 1.00000000e+05  4.00000000e-09 \n"
write_case zero_frequency.txt " 0.00000000e+00  4.00000000e-09 \n 1.00000000e+01  4.00000000e-09 \n 1.00000000e+05  4.00000000e-09 \n"
write_case odd_columns.txt " 1.00000000e+01  4.00000000e-09  1.00000000e+01 \n 1.00000000e+05  4.00000000e-09  1.00000000e+05 \n"
write_case ragged.txt " 1.00000000e+01  4.00000000e-09  1.00000000e+01  4.00000000e-09 \n 1.00000000e+05  4.00000000e-09 \n"
write_case mismatch.txt " 1.00000000e+01  4.00000000e-09  1.00000000e+01  4.00000000e-09 \n 1.00000000e+05  4.00000000e-09  1.00000000e+04  4.00000000e-09 \n"

# LOOP GAINS

# Loop gain from a signed DC gain and real left-half-plane poles and zeros in
# Hz, swept as the loop benches do (40 points a decade)
proc loop_rows {law {start 1e-3} {stop 1e8}} {
    lassign $law gain poles zeros
    set text ""
    foreach f [decades $start $stop 40] {
        set magnitude [expr {abs($gain)}]
        set phase [expr {$gain < 0 ? acos(-1) : 0.0}]
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole)}]
        }
        foreach zero $zeros {
            set magnitude [expr {$magnitude * hypot(1.0, $f / $zero)}]
            set phase [expr {$phase + atan($f / $zero)}]
        }
        append text [format "% .8e % .8e % .8e \n" $f \
                [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $text
}

# The same laws are written out in loop_margin.test
set loop_laws {
    two_pole     {1000 {100 5e4} {}}
    first_worse  {1000 {1 100 5e4 5e4} {1e3 1e3 1e3}}
    second_worse {1000 {1 100 1e5 1e5 1e5 1e5} {1e3 1e3 1e3}}
    positive     {-100 {10} {}}
    unstable     {1000 {100 1e3 1e3} {}}
    conditional  {1e5 {1 3 10 1e4 1e4} {100 200}}
    valley       {1e4 {1 2 1e5} {100 300}}
    below_unity  {0.5 {100 100} {10}}
    rhp_pair     {1000 {100 -3e3 -3e3} {3e3 3e3}}
}
foreach {name law} $loop_laws {
    write_case loop/$name.txt [loop_rows $law]
}
write_case loop/never_crosses.txt [loop_rows {1000 {100} {}} 1e-3 1e3]

# BAD LOOP GAINS
write_case loop/garbled.txt " 1.00000000e-03  1.00000000e+03 -1.00000000e-02 \n 1.00000000e+00  1.0e+03x -1.00000000e+01 \n 1.00000000e+06  1.00000000e-01 -1.00000000e+00 \n"
write_case loop/two_columns.txt " 1.00000000e-03  1.00000000e+03 \n 1.00000000e+06  1.00000000e-01 \n"
write_case loop/falling.txt " 1.00000000e-03  1.00000000e+03 -1.00000000e-02 \n 1.00000000e+03  7.07106781e+00 -7.07106781e+00 \n 1.00000000e+02  9.90099010e+00 -9.90099010e-01 \n 1.00000000e+06  1.00000000e-01 -1.00000000e+00 \n"
write_case loop/one_point.txt " 1.00000000e-03  1.00000000e+03 -1.00000000e-02 \n"

# NOISE BENCH OUTPUTS

# Every density is white, in V/rtHz. The output file holds the total and the
# reference resistor's body and head, the reference file its body and head.
proc white_laws {densities} {
    set laws {}
    foreach density $densities {
        lappend laws [list f "expr {$density}"]
    }
    return $laws
}

# Densities 100 times larger outside the band, as in banded_law
proc banded_laws {densities} {
    set laws {}
    foreach density $densities {
        lappend laws [list f "expr {(\$f > 8.9 && \$f < 1.13e5) ? $density : 100 * $density}"]
    }
    return $laws
}

proc noise_bench_case {name frequencies output reference {laws white_laws}} {
    write_case noise_post/$name/noise_vout.txt [rows $frequencies {*}[$laws $output]]
    write_case noise_post/$name/noise_ref.txt [rows $frequencies {*}[$laws $reference]]
}

set bench_grid [decades 10 1e5 20]
noise_bench_case white $bench_grid {20e-9 3e-9 4e-9} {30e-9 40e-9}
noise_bench_case crossed $bench_grid {20e-9 3e-9 4e-9} {40e-9 30e-9}
noise_bench_case wide [offset_grid] {20e-9 3e-9 4e-9} {30e-9 40e-9} banded_laws
noise_bench_case zero_own $bench_grid {20e-9 3e-9 4e-9} {0.0 0.0}
noise_bench_case swapped $bench_grid {30e-9 40e-9} {20e-9 3e-9 4e-9}

write_case noise_post/missing/noise_vout.txt [rows $bench_grid {*}[white_laws {20e-9 3e-9 4e-9}]]
write_case noise_post/garbled/noise_vout.txt [rows $bench_grid {*}[white_laws {20e-9 3e-9 4e-9}]]
write_case noise_post/garbled/noise_ref.txt " 1.00000000e+01  3.00000000e-08  1.00000000e+01  4.00000000e-08 \n 1.00000000e+03  3.00000000e-08  1.00000000e+03  4.0e-08x \n 1.00000000e+05  3.00000000e-08  1.00000000e+05  4.00000000e-08 \n"

# A wr_vecnames header over white densities, as the network bench writes it
set names {onoise_r.xfbnet.x3.x0.rbody onoise_r.xfbnet.x3.x0.rbody_thermal onoise_r.xfbnet.x5.x0.rhead onoise.m.xfbnet.x14.msky130_fd_pr__nfet_05v0_nvt onoise_spectrum}
set header ""
foreach name $names {
    append header [format " %-15s %-15s" frequency $name]
}
write_case noise_post/named/fbnet_noise.txt "$header\n[rows $bench_grid {*}[white_laws {3e-9 3e-9 4e-9 1e-9 20e-9}]]"
