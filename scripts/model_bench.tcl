set scripts [file dirname [file normalize [info script]]]
source [file join $scripts model_extract.tcl]
source [file join $scripts noise_contributions.tcl]

set root [file dirname $scripts]
set templates [file join $root tb model]
set model [file join $root build model cowlrail_noise_model.vvp]

# Output capacitor of the transistor deck, passed to the model as well
set cout 1e-6
set esr 0.1

# Parameters that every deck gets after the header
set deck_parameters [dict create cout $cout esr $esr]

# DECKS
# Each template is a plain deck; the corner's header and the cells go in
# after its title line, and relative includes are resolved against tb/model.
proc write_deck {name folder header netlist} {
    global templates deck_parameters
    set lines [split [string trimright [noise::read_text [file join $templates $name.spice]]] \n]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    dict for {key value} $deck_parameters {
        lappend deck ".param $key=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $templates $path]]"
        }
        lappend deck $line
    }
    set path [file join $folder model_$name.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# ngspice -b exits with 0 after many errors, so the log is read as well
proc run_deck {name folder outputs} {
    set deck [file join $folder model_$name.spice]
    set log [file join $folder model_$name.log]

    # wrdata writes into the working folder, and a file left from an earlier
    # run there would pass unseen
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    cd $folder
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        error "ngspice failed on model_$name.spice: $message"
    }
    set text [noise::read_text $log]
    foreach pattern {{^\s*Error} {error:} {interrupted} {aborted} {Timestep too small}
            {singular matrix} {no convergence}} {
        foreach line [split $text \n] {
            if {[regexp -nocase $pattern $line]} {
                error "model_$name.log: $line"
            }
        }
    }
    foreach output $outputs {
        set path [file join $folder $output]
        if {![file isfile $path] || [file size $path] == 0} {
            error "model_$name.spice wrote no $output"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || ![noise::finite $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

proc spectrum {folder file} {
    noise::read_spectrum [file join $folder $file]
}

if {[catch {
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} {
            error "$variable is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)

    # The header sets iload only when a row or --at names it
    if {[info exists env(SIGNOFF_ILOAD)]} {
        set iload $env(SIGNOFF_ILOAD)
    } else {
        set iload 0.01
        dict set deck_parameters iload $iload
    }
    if {![string is double -strict $iload] || $iload <= 0} {
        error "load current \"$iload\" is not a positive number"
    }
    if {![file isfile $model]} {
        error "no model at $model (make model)"
    }

    # BLOCK SIMULATIONS
    set decks {
        reference {reference_noise.txt}
        ea {ea_gain.txt ea_noise.txt}
        aux {aux_noise.txt}
        fbnet {fbnet_beta.txt fbnet_boost.txt fbnet_divider_noise.txt fbnet_r3_noise.txt}
        pass {pass_noise.txt}
        regulator {regulator_noise.txt}
    }
    set figures [dict create]
    foreach {name outputs} $decks {
        # The pass device carries the divider and bleed currents on top of the load
        if {$name eq "pass"} {
            dict set deck_parameters pass_current [expr {$iload
                    + 1e-6 * ([figure $figures divider_ua] + [figure $figures bleed_ua])}]
        }
        write_deck $name $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
        set figures [dict merge $figures [run_deck $name $folder $outputs]]
    }

    # PARAMETERS
    set amplifier [model::fit_error_amp [model::read_transfer [file join $folder ea_gain.txt]]]
    set boost [model::fit_boost [model::read_transfer [file join $folder fbnet_boost.txt]]]
    set divider [model::fit_divider [model::read_transfer [file join $folder fbnet_beta.txt]]]

    # Flicker from 10 Hz and 100 Hz, white at 1 MHz. The EA's 1 kHz point
    # already carries R_x's noise, which is not flicker. The network's
    # sources are taken back through their own roll-off first.
    set sources [dict create \
        ref [model::fit_white [spectrum $folder reference_noise.txt] 1e3] \
        ea [model::fit_noise [spectrum $folder ea_noise.txt] 10 100 1e6] \
        aux [model::fit_noise [spectrum $folder aux_noise.txt] 10 100 1e6] \
        divider [model::fit_noise [model::unshape [spectrum $folder fbnet_divider_noise.txt] \
                [dict get $divider pole_hz]] 1 10 100] \
        r3 [model::fit_white [model::unshape [spectrum $folder fbnet_r3_noise.txt] \
                [dict get $boost zero_hz]] 1] \
        pass [model::fit_noise [spectrum $folder pass_noise.txt] 10 100 1e6]]

    set parameters [dict create]
    dict for {name fit} $sources {
        foreach key {white flicker slope} {
            dict set parameters ${name}_$key [dict get $fit $key]
        }
    }
    foreach key {gain pole_hz zero_hz gate_pole_hz} {
        dict set parameters ea_$key [dict get $amplifier $key]
    }
    foreach key {ratio zero_hz pole_hz} {
        dict set parameters divider_$key [dict get $divider $key]
    }
    dict set parameters boost_zero_hz [dict get $boost zero_hz]
    dict set parameters boost_pole_hz [dict get $boost pole_hz]
    dict set parameters aux_bandwidth_hz [dict get $boost bandwidth_hz]
    dict set parameters pass_gm [expr {1e-3 * [figure $figures pass_gm_ms]}]
    dict set parameters pass_ro [figure $figures pass_ro_ohm]
    # Both currents are drawn from 1.8 V in their decks
    dict set parameters load_conductance [expr {1e-6 * ([figure $figures divider_ua]
            + [figure $figures bleed_ua]) / 1.8}]
    dict set parameters cout $cout
    dict set parameters esr $esr

    set path [file join $folder model_parameters.txt]
    set channel [open $path w]
    dict for {key value} $parameters {
        puts $channel "$key = $value"
    }
    close $channel

    # MODEL
    set density [file join $folder model_density.txt]
    file delete $density
    if {[catch {exec vvp -n $model +parameters=$path +density=$density 2>@1} output]} {
        error "model failed: $output"
    }
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(model_\w+) = (\S+)$} $line -> key value]} {
            dict set results $key $value
        }
    }
    set model_uvrms [figure $results model_uvrms]
    figure $results model_ref_ratio

    # TRANSISTORS
    lassign [contributions [file join $folder regulator_noise.txt] {total=1 reference=2,3}] \
            - total - reference
    set own [noise::integrate [spectrum $folder reference_noise.txt]]
    set transistor_uvrms [expr {1e6 * $total}]
    if {$transistor_uvrms <= 0} {
        error "the transistor output noise is not positive"
    }

    # FIGURES
    puts [format "noise_error_pct = %.3f" \
            [expr {100 * abs($model_uvrms - $transistor_uvrms) / $transistor_uvrms}]]
    puts [format "transistor_uvrms = %.4f" $transistor_uvrms]
    puts [format "transistor_ref_ratio = %.4f" [expr {$reference / $own}]]
    dict for {key value} $results {
        puts "$key = $value"
    }
    puts [format "ea_gain_db = %.2f" [expr {20 * log10([dict get $amplifier gain])}]]
    puts [format "ea_pole_hz = %.4g" [dict get $amplifier pole_hz]]
    puts [format "ea_zero_khz = %.4g" [expr {1e-3 * [dict get $amplifier zero_hz]}]]
    puts [format "ea_gate_pole_khz = %.4g" [expr {1e-3 * [dict get $amplifier gate_pole_hz]}]]
    puts [format "boost_zero_hz = %.4g" [dict get $boost zero_hz]]
    puts [format "boost_pole_hz = %.4g" [dict get $boost pole_hz]]
    puts [format "boost_plateau = %.4g" [expr {[dict get $boost pole_hz] / [dict get $boost zero_hz]}]]
    puts [format "aux_bandwidth_khz = %.4g" [expr {1e-3 * [dict get $boost bandwidth_hz]}]]
    puts [format "divider_ratio = %.5f" [dict get $divider ratio]]
    puts [format "divider_zero_khz = %.4g" [expr {1e-3 * [dict get $divider zero_hz]}]]
    puts [format "divider_pole_khz = %.4g" [expr {1e-3 * [dict get $divider pole_hz]}]]
    foreach name {ref ea aux divider r3} {
        puts [format "${name}_white_nv = %.4g" [expr {1e9 * [dict get $sources $name white]}]]
    }
    foreach name {ea aux} {
        set fit [dict get $sources $name]
        puts [format "${name}_flicker_10hz_nv = %.4g" [expr {1e9 * [dict get $fit flicker]
                * pow(10, -[dict get $fit slope] / 2)}]]
        puts [format "${name}_slope = %.4f" [dict get $fit slope]]
    }
    puts [format "pass_gm_ms = %.4g" [figure $figures pass_gm_ms]]
    puts [format "pass_ro_ohm = %.5g" [figure $figures pass_ro_ohm]]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
