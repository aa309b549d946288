source [file join [file dirname [info script]] noise_integrate.tcl]

namespace eval model {
    variable pi 3.14159265358979323846

    # A requested spot frequency must match a sweep point this closely (relative)
    variable spot_tolerance 1e-3

    # Flicker below this share of the density squared at a flicker point is
    # taken as absent, because ngspice prints nine significant digits.
    variable flicker_floor 1e-3
}

# READING

# wrdata of one complex vector: frequency, real part, imaginary part
proc model::parse_transfer {text path} {
    set transfer {}
    foreach {line_number tokens} [noise::rows $text] {
        set where "at $path line $line_number"
        if {[llength $tokens] != 3} {
            error "garbled line $where: [llength $tokens] columns,\
                    expected frequency, real and imaginary parts"
        }
        foreach token $tokens {
            noise::check_syntax $token $where
            if {![string is double -strict $token] || ![noise::finite $token]} {
                error "non-finite value \"$token\" $where"
            }
        }
        lassign $tokens frequency real imaginary
        if {$frequency <= 0} {
            error "frequency $frequency $where is not positive"
        }
        if {[llength $transfer] && $frequency <= [lindex $transfer end 0]} {
            error "frequency does not rise $where"
        }
        lappend transfer [list [expr {double($frequency)}] \
                [expr {double($real)}] [expr {double($imaginary)}]]
    }
    if {[llength $transfer] < 2} {
        error "fewer than two points in $path"
    }
    return $transfer
}

proc model::read_transfer {path} {
    parse_transfer [noise::read_text $path] $path
}

# Sweep point at a frequency the sweep must contain
proc model::point_at {points frequency} {
    variable spot_tolerance
    foreach point $points {
        if {abs([lindex $point 0] - $frequency) <= $spot_tolerance * $frequency} {
            return $point
        }
    }
    error "no sweep point at $frequency Hz"
}

# COMPLEX ARITHMETIC

proc model::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by a zero transfer"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
            [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc model::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# 1 + j f / corner
proc model::first_order {frequency corner} {
    list 1.0 [expr {double($frequency) / $corner}]
}

# FIRST-ORDER SECTIONS

# G = (1 + j w tz) / (1 + j w tp) from one complex value of G:
# tp = (Re G - 1) / (w Im G) and tz = Im G / w + Re G tp
proc model::lead_lag {frequency value} {
    variable pi
    lassign $value re im
    set omega [expr {2 * $pi * $frequency}]
    if {abs($im) < 1e-9 * hypot($re, 1.0)} {
        error "no phase at $frequency Hz to place a zero and a pole"
    }
    set tau_pole [expr {($re - 1.0) / ($omega * $im)}]
    set tau_zero [expr {$im / $omega + $re * $tau_pole}]
    if {$tau_pole <= 0 || $tau_zero <= 0} {
        error "zero or pole at $frequency Hz is not in the left half-plane\
                (tz $tau_zero s, tp $tau_pole s)"
    }
    list [expr {1 / (2 * $pi * $tau_zero)}] [expr {1 / (2 * $pi * $tau_pole)}]
}

# (1 + j f / zero) / (1 + j f / pole)
proc model::lead_lag_value {frequency zero pole} {
    divide [first_order $frequency $zero] [first_order $frequency $pole]
}

# Sweep point of the largest phase lead of the normalised transfer, where a
# zero and the pole above it are best told apart. The search stops where the
# lead has gone, because far above the band the phase can wrap round.
proc model::steepest_point {points normalise} {
    set best {}
    set best_phase 0
    foreach point $points {
        lassign $point frequency re im
        set value [{*}$normalise $frequency [list $re $im]]
        set phase [expr {atan2([lindex $value 1], [lindex $value 0])}]
        if {$phase > $best_phase} {
            set best_phase $phase
            set best [list $frequency $value]
        } elseif {$best ne "" && $phase <= 0} {
            break
        }
    }
    if {$best eq ""} {
        error "the transfer has no phase lead"
    }
    return $best
}

# First sweep point where the magnitude falls below level
proc model::crossing {points level} {
    foreach point $points {
        lassign $point frequency re im
        if {hypot($re, $im) < $level} {
            return $point
        }
    }
    error "transfer never falls below $level"
}

# True once every value has moved by less than a part in 1e9 since the last
# pass. The fits below run their passes until then.
proc model::settled {name values pass} {
    upvar 1 $name previous
    set done [expr {[llength $previous] == [llength $values]}]
    foreach old $previous new $values {
        if {$old eq "" || abs($new - $old) > 1e-9 * abs($new)} {
            set done 0
        }
    }
    if {!$done && $pass >= 50} {
        error "the fit did not settle in 50 passes"
    }
    set previous $values
    return $done
}

# ERROR AMPLIFIER
# A(f) = A0 (1 + j f/fz) / ((1 + j f/fp) (1 + j f/fg)), with the pass gate's
# pole fg. Each estimate divides out the others, and the passes go on until
# the values settle, so the fit is exact for a transfer of that form.
proc model::fit_error_amp {points} {
    set first [lindex $points 0]
    set gain [magnitude [lrange $first 1 2]]
    set pole_point [crossing $points [expr {$gain / sqrt(2)}]]
    set pole 1.0
    set zero [expr {1e300}]
    set gate_pole [expr {1e300}]
    set values {}
    for {set pass 0} {![settled values [list $gain $pole $zero $gate_pole] $pass]} {incr pass} {
        # Dominant pole from A0 / A = 1 + j f / fp
        lassign $pole_point frequency re im
        set rest [lead_lag_value $frequency $zero $gate_pole]
        set value [divide [list [expr {$gain * [lindex $rest 0]}] \
                [expr {$gain * [lindex $rest 1]}]] [list $re $im]]
        set pole [expr {$frequency / [lindex $value 1]}]
        if {$pole <= 0} {
            error "dominant pole at [format %.4g $pole] Hz is not in the left half-plane"
        }

        # Zero and gate pole from A (1 + j f / fp) / A0
        set normalise [list apply {{gain pole frequency value} {
            model::divide [model::multiply $value [model::first_order $frequency $pole]] \
                    [list $gain 0.0]
        }} $gain $pole]
        lassign [steepest_point $points $normalise] frequency value
        lassign [lead_lag $frequency $value] zero gate_pole

        # DC gain from the lowest point, corrected for the rest
        lassign $first frequency re im
        set shape [divide [lead_lag_value $frequency $zero $gate_pole] \
                [first_order $frequency $pole]]
        set gain [magnitude [divide [list $re $im] $shape]]
    }
    if {$gate_pole <= $zero} {
        error "gate pole [format %.4g $gate_pole] Hz below the zero [format %.4g $zero] Hz"
    }
    dict create gain $gain pole_hz $pole zero_hz $zero gate_pole_hz $gate_pole
}

# AUXILIARY AMPLIFIER WITH THE BOOST NETWORK
# A_fb(f) = (1 + j f/fz) / (1 + j f/fp) / (1 + j f/fbw), fz = 1/(2 pi R3 (C3 + C4)),
# fp = 1/(2 pi R3 C3) and fbw the closed auxiliary loop's bandwidth
proc model::fit_boost {points} {
    set zero 1.0
    set pole 1.0
    set bandwidth [expr {1e300}]
    set values {}
    for {set pass 0} {![settled values [list $zero $pole $bandwidth] $pass]} {incr pass} {
        set normalise [list apply {{bandwidth frequency value} {
            model::multiply $value [model::first_order $frequency $bandwidth]
        }} $bandwidth]
        lassign [steepest_point $points $normalise] frequency value
        lassign [lead_lag $frequency $value] zero pole
        if {$pole <= $zero} {
            error "boost pole [format %.4g $pole] Hz not above its zero [format %.4g $zero] Hz"
        }

        # Bandwidth from the boost over its lead-lag, 1 / (1 + j f / fbw)
        set plateau [expr {$pole / $zero}]
        set found 0
        foreach point $points {
            lassign $point frequency re im
            if {[magnitude [list $re $im]] < $plateau / sqrt(2)
                    && $frequency > $pole} {
                set rest [divide [lead_lag_value $frequency $zero $pole] [list $re $im]]
                set bandwidth [expr {$frequency / [lindex $rest 1]}]
                set found 1
                break
            }
        }
        if {!$found || $bandwidth <= 0} {
            error "the boost never falls 3 dB below its plateau of [format %.4g $plateau]"
        }
    }
    dict create zero_hz $zero pole_hz $pole bandwidth_hz $bandwidth
}

# DIVIDER
# beta_div(f) = b0 (1 + j f/fz) / (1 + j f/fp), fz = 1/(2 pi R1 C_B) and
# fp = 1/(2 pi (R1 || R2) C_B)
proc model::fit_divider {points} {
    set first [lindex $points 0]
    set ratio [magnitude [lrange $first 1 2]]
    set zero 1.0
    set pole 1.0
    set values {}
    for {set pass 0} {![settled values [list $ratio $zero $pole] $pass]} {incr pass} {
        set normalise [list apply {{ratio frequency value} {
            model::divide $value [list $ratio 0.0]
        }} $ratio]
        lassign [steepest_point $points $normalise] frequency value
        lassign [lead_lag $frequency $value] zero pole
        lassign $first frequency re im
        set ratio [magnitude [divide [list $re $im] [lead_lag_value $frequency $zero $pole]]]
    }
    if {$pole <= $zero} {
        error "divider pole [format %.4g $pole] Hz not above its zero [format %.4g $zero] Hz"
    }
    dict create ratio $ratio zero_hz $zero pole_hz $pole
}

# NOISE SOURCES
# S(f) = Sw + S1 / f^slope in density squared, from two flicker points f1 and
# f2 and a white point fw. Each pass takes the flicker left at fw out of the
# white level, so the fit is exact for a spectrum of that form.
proc model::fit_noise {spectrum {f1 10} {f2 100} {fw 1e6}} {
    variable flicker_floor
    if {!($f1 < $f2)} {
        error "flicker points $f1 Hz and $f2 Hz are not in rising order"
    }
    set p1 [expr {[lindex [point_at $spectrum $f1] 1] ** 2}]
    set p2 [expr {[lindex [point_at $spectrum $f2] 1] ** 2}]
    set pw [expr {[lindex [point_at $spectrum $fw] 1] ** 2}]

    if {$p2 > (1 + $flicker_floor) * $p1 || $pw > (1 + $flicker_floor) * $p2} {
        error "the density rises between $f1 Hz, $f2 Hz and $fw Hz"
    }

    set white_power $pw
    set flicker_power 0.0
    set slope 0.0
    for {set pass 0} {$pass < 100} {incr pass} {
        set excess1 [expr {$p1 - $white_power}]
        set excess2 [expr {$p2 - $white_power}]
        set absent1 [expr {$excess1 <= $flicker_floor * $p1}]
        set absent2 [expr {$excess2 <= $flicker_floor * $p2}]
        if {$absent1 && $absent2} {
            set flicker_power 0.0
            set slope 0.0
            break
        }
        if {$absent1 || $absent2 || $excess1 <= $excess2} {
            error "flicker points do not fall: [format %.4g [expr {sqrt($p1)}]]\
                    at $f1 Hz and [format %.4g [expr {sqrt($p2)}]] at $f2 Hz\
                    over a white level of [format %.4g [expr {sqrt(max($white_power, 0))}]]"
        }
        set slope [expr {log($excess1 / $excess2) / log(double($f2) / $f1)}]
        set flicker_power [expr {$excess1 * pow($f1, $slope)}]
        set previous $white_power
        set white_power [expr {$pw - $flicker_power * pow($fw, -$slope)}]
        if {$white_power < 0} {
            error "flicker at $fw Hz exceeds the density there"
        }
        if {abs($white_power - $previous) <= 1e-12 * $pw} {
            break
        }
    }
    if {$pass == 100} {
        error "white and flicker levels did not settle"
    }
    dict create white [expr {sqrt($white_power)}] \
            flicker [expr {sqrt($flicker_power)}] slope $slope
}

# Density of a spectrum multiplied by |1 + j f / corner|, to take out a
# known first-order roll-off
proc model::unshape {spectrum corner} {
    set result {}
    foreach point $spectrum {
        lassign $point frequency density
        lappend result [list $frequency \
                [expr {$density * hypot(1.0, double($frequency) / $corner)}]]
    }
    return $result
}

# A resistor with no DC current has thermal noise only
proc model::fit_white {spectrum frequency} {
    dict create white [lindex [point_at $spectrum $frequency] 1] flicker 0.0 slope 0.0
}
