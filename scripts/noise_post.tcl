# Figures of the noise testbench from the spectra it writes

source [file join [file dirname [info script]] noise_integrate.tcl]

proc quadrature {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + $value*$value}]
    }
    return [expr {sqrt($sum)}]
}

proc band_rms {path column} {
    noise::integrate [noise::read_spectrum $path $column] 10 1e5
}

if {[catch {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [lindex $argv 0]
    }
    set output [file join $folder noise_vout.txt]
    set own [file join $folder noise_ref.txt]

    set total [band_rms $output 1]
    set reference [quadrature [band_rms $output 2] [band_rms $output 3]]
    set reference_own [quadrature [band_rms $own 1] [band_rms $own 2]]
    if {$reference_own <= 0} {
        error "the reference resistor shows no noise of its own"
    }

    puts [format "vout_uvrms = %.4f" [expr {1e6*$total}]]
    puts [format "ref_out_uvrms = %.4f" [expr {1e6*$reference}]]
    puts [format "ref_own_uvrms = %.4f" [expr {1e6*$reference_own}]]
    puts [format "ref_ratio = %.4f" [expr {$reference/$reference_own}]]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}
