# Figures of the noise testbench from the spectra it writes

source [file join [file dirname [info script]] noise_contributions.tcl]

if {[catch {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [lindex $argv 0]
    }
    set output [file join $folder noise_vout.txt]
    set own [file join $folder noise_ref.txt]

    lassign [contributions $output {total=1 reference=2,3}] - total - reference
    lassign [contributions $own {own=1,2}] - reference_own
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
