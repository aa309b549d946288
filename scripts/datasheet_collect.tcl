proc usage {} {
    error "usage: datasheet_collect.tcl ?-j N? BENCH FILE FOLDER --corner NAMES ?--at NAME=VALUES ...?"
}

proc parse_arguments {arguments} {
    set jobs 2
    if {[lindex $arguments 0] eq "-j"} {
        set jobs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-j takes a positive number of simulations, not \"$jobs\""
    }
    if {[llength $arguments] < 5} {
        usage
    }
    lassign $arguments bench file folder
    set corners {}
    set points 1
    set options {}
    foreach {option value} [lrange $arguments 3 end] {
        switch -- $option {
            --corner {
                set corners [split $value ,]
            }
            --at {
                if {![regexp {^(\w+)=([^,\s]+(,[^,\s]+)*)$} $value -> name values]} {
                    error "--at \"$value\" is not NAME=VALUE,VALUE"
                }
                set points [expr {$points*[llength [split $values ,]]}]
            }
            default {
                usage
            }
        }
        lappend options $option $value
    }
    if {[llength $corners] == 0} {
        error "no corner given"
    }
    dict create jobs $jobs bench $bench file $file folder $folder options $options \
        runs [expr {$points*[llength $corners]}]
}

proc collect {arguments} {
    set settings [parse_arguments $arguments]
    dict with settings {}
    set out build/signoff/cowlrail.sim.$bench

    # RUN
    # signoff empties its own folder first, so nothing found below is left
    # from an earlier run.
    set command [list signoff sim signoff/cowlrail.toml $bench --out $out -j $jobs --samples 0 {*}$options]
    puts [join $command]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        error "signoff sim $bench failed: $message"
    }

    # COPY
    set found [lsort [glob -nocomplain -types d -directory [file join $out spec $bench] *]]
    if {[llength $found] != $runs} {
        error "$runs runs of $bench expected, [llength $found] run folders found in [file join $out spec $bench]"
    }
    set partial $folder.part
    file delete -force $partial
    file mkdir $partial
    foreach run $found {
        set source [file join $run $file]
        if {![file isfile $source] || [file size $source] == 0} {
            error "[file tail $run] wrote no $file"
        }
        file copy $source [file join $partial [file tail $run].txt]
        puts "$source -> [file join $folder [file tail $run].txt]"
    }
    file delete -force $folder
    file rename $partial $folder
}

if {[catch {collect $argv} message]} {
    puts stderr "datasheet_collect: $message"
    exit 1
}
