lassign $argv folder output

proc figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {model_uvrms transistor_uvrms noise_error_pct model_ref_ratio model_crossover_khz} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "$path has no figure $key"
        }
    }
    return $figures
}

proc table {folder prefix label unit scale} {
    set paths [glob -nocomplain -directory $folder ${prefix}_*.log]
    if {[llength $paths] == 0} {
        error "no ${prefix}_*.log in $folder"
    }
    set rows {}
    foreach path $paths {
        regexp "${prefix}_(\[-0-9.e\]+)\\.log$" [file tail $path] -> value
        lappend rows [list $value [figures $path]]
    }
    set lines [list ".. list-table::" "   :header-rows: 1" "" \
        "   * - $label ($unit)" "     - Model (uVrms)" "     - Transistors (uVrms)" \
        "     - Error (%)" "     - Model reference ratio" "     - Loop crossover (kHz)"]
    foreach row [lsort -real -index 0 $rows] {
        lassign $row value figures
        lappend lines [format "   * - %g" [expr {$value * $scale}]]
        lappend lines [format "     - %.2f" [dict get $figures model_uvrms]]
        lappend lines [format "     - %.2f" [dict get $figures transistor_uvrms]]
        lappend lines [format "     - %.1f" [dict get $figures noise_error_pct]]
        lappend lines [format "     - %.3f" [dict get $figures model_ref_ratio]]
        lappend lines [format "     - %.1f" [dict get $figures model_crossover_khz]]
    }
    join $lines \n
}

if {[catch {
    set text [join [list \
        ".. Written by make model-sweeps (scripts/model_sweeps.tcl) from signoff sim runs of the model bench at tt." \
        "" \
        "Output noise, 10 Hz to 100 kHz, 1.8 V range, tt (3.3 V), 27 C, against load current:" \
        "" \
        [table $folder load "Load" "mA" 1e3] \
        "" \
        "Output noise, 10 Hz to 100 kHz, 1.8 V range, tt (3.3 V), 10 mA, against temperature:" \
        "" \
        [table $folder temp "Temperature" "C" 1] \
        ""] \n]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "model_sweeps: $message"
    exit 1
}
