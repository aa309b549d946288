set cell [file rootname [file tail [info script]]]

# SHAPES
proc unit {value} { return [expr {int(round($value * 200.0))}] } ;# um to Magic's 5 nm unit

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# Via1 lands on a vertical strip or a horizontal pad, both narrower than the
# via, so metal1 is widened 30 nm past the via along the run of the wire.
proc via1 {x y run} {
    set along [expr {$run eq "v" ? 0.16 : 0.13}]
    set across [expr {$run eq "v" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

# TRUNKS
# One vertical metal3 trunk per net between two columns of devices, reached
# by metal2 buses of the device rows and by metal4 buses of the capacitor
# array. The right column holds the input stage, the resistors and the
# capacitors, the left one the PMOS devices and the small NMOS devices.
# Nets of the left column alone come first and those of the right column
# alone last, so that few buses of the two columns meet over the trunks.
set nets {
    VIN HOLD replica replica_mid stack m3d m4d m5d m6d
    VSS INP INN OUT inp_shift inn_shift pull pmirror da db g5 dc
    IBIAS sb s0 tail gt m7d m8d s1 s2 s3 s4
}
set pitch 1.6
set index 0
foreach net $nets {
    set trunk($net) [expr {1.0 + $index * $pitch}]
    incr index
}
set left [expr {1.0 + $index * $pitch + 3.0}]
set start(1) $left
set start(-1) -2.3

# Every metal2 bus is kept, so that rows of the left column can avoid those
# of the right column where both cross the trunks.
set drawn {}

proc bus {net y x} {
    global trunk drawn
    set x1 [expr {min($trunk($net) - 0.3, $x)}]
    set x2 [expr {max($trunk($net) + 0.3, $x)}]
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    via2 $trunk($net) $y
    lappend drawn $net $y $x1 $x2
}

# The device generators change the snap setting, so it is set back to
# internal units after every call.
snap internal
drc off
load ${cell}_parts -silent
box values 0 0 0 0
set y 2.0
set yleft 2.0

# DEVICE ROWS
# A row holds devices of one type and width side by side, each with its own
# guard ring, placed outwards from the trunks in the given direction (1 to
# the right, -1 to the left). A device is {l nf ring strips gates}. The ring
# net is tapped at the top, or at the bottom as net/bottom. Strips are the
# source and drain nets left to right, gates go finger by finger as net,
# net/bottom or DUMMY. Every metal2 height of a row carries one net only.
proc claim {net height x} {
    global direction
    upvar owner owner far far
    set key [format %.3f $height]
    if {[info exists owner($key)] && $owner($key) ne $net} {
        error "row at $height: $net and $owner($key) share a bus"
    }
    set owner($key) $net
    set x [expr {$x + $direction * 0.2}]
    if {![info exists far($key)] || $direction * ($x - $far($key)) > 0} { set far($key) $x }
}

# True if a bus of the row, ending at its trunk, would come near a bus of
# another net already drawn
proc crossing {buses center} {
    global trunk drawn
    upvar $buses owner
    foreach key [array names owner] {
        set net $owner($key)
        set height [expr {$center + $key}]
        foreach {other y x1 x2} $drawn {
            if {$other ne $net && abs($y - $height) < 0.6 && $x1 < $trunk($net) + 0.45} { return 1 }
        }
    }
    return 0
}

# Pad, ring and outline offsets are those the kit's generators draw for
# their 5 V and native devices with a guard ring.
proc row {type w devices} {
    global direction start
    upvar #0 [expr {$direction > 0 ? "y" : "yleft"}] y
    switch $type {
        n { lassign {nfet_g5v0d10v5 0.275 0.325 0.995 1.29} name padoffset ringoffset marginx marginy }
        nvt { lassign {nfet_05v0_nvt 0.275 0.325 0.995 1.29} name padoffset ringoffset marginx marginy }
        p { lassign {pfet_g5v0d10v5 0.32 0.475 1.145 1.485} name padoffset ringoffset marginx marginy }
    }
    set halfheight [expr {$w / 2.0 + $marginy}]

    # one strip level per net over the whole row, above the centre line
    set levels {}
    foreach device $devices {
        foreach net [lindex $device 3] {
            if {[lsearch -exact $levels $net] < 0} { lappend levels $net }
        }
    }
    set span [expr {$w - 1.0}]
    set step [expr {[llength $levels] > 1 ? $span / ([llength $levels] - 1) : 0}]
    foreach net $levels {
        set level($net) [expr {-$span / 2.0 + [lsearch -exact $levels $net] * $step}]
    }

    # PLAN
    # Heights are taken from the centre line until the row is placed.
    set cells {}
    set vias {}
    set straps {}
    set x $start($direction)
    foreach device $devices {
        lassign $device l nf ring strips gates
        if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
            error "device of $nf fingers with [llength $strips] strips and [llength $gates] gates"
        }
        set gencell [magic::gencell_makecell sky130::sky130_fd_pr__$name w $w l $l nf $nf \
            guard 1 viagt 100 viagb 100]
        snap internal
        set spacing [expr {$l + 0.29}]
        set halfwidth [expr {$nf * $spacing / 2.0 + $marginx}]
        set middle [expr {$x + $direction * $halfwidth}]
        lappend cells $gencell $middle

        # ring tap
        lassign [split $ring /] net end
        set ringy [expr {($end eq "bottom" ? -1 : 1) * ($halfheight - $ringoffset)}]
        set tapx [expr {$middle - $halfwidth + 1.2}]
        lappend vias $tapx $ringy h
        claim $net $ringy $tapx

        # source and drain strips
        set k 0
        foreach net $strips {
            set stripx [expr {$middle + ($k - $nf / 2.0) * $spacing}]
            lappend vias $stripx $level($net) v
            claim $net $level($net) $stripx
            incr k
        }

        # gates from the top pads, or the bottom pads where marked
        set k 0
        foreach gate $gates {
            set gatex [expr {$middle + ($k - ($nf - 1) / 2.0) * $spacing}]
            lassign [split $gate /] net end
            if {$net eq "DUMMY"} {
                # dummy gate strapped to its outer strip, so the device is shorted
                set stripx [expr {$k == 0 ? $gatex - $spacing / 2.0 : $gatex + $spacing / 2.0}]
                lappend straps [expr {min($stripx, $gatex) - 0.115}] [expr {max($stripx, $gatex) + 0.115}]
            } else {
                set pady [expr {($end eq "bottom" ? -1 : 1) * ($w / 2.0 + $padoffset)}]
                lappend vias $gatex $pady h
                claim $net $pady $gatex
            }
            incr k
        }
        set x [expr {$x + $direction * (2 * $halfwidth + 3.0)}]
    }

    # The left column's buses cross the trunks that the right column's buses
    # start from, so a left row moves up until they keep clear of each other.
    set center [expr {$y + $halfheight}]
    if {$direction < 0} {
        while {[crossing owner $center]} { set center [expr {$center + 0.1}] }
    }

    # PAINT
    foreach {gencell middle} $cells {
        box values [unit $middle] [unit $center] [unit $middle] [unit $center]
        getcell $gencell child 0 0 parent [unit $middle] [unit $center]
    }
    foreach {x height run} $vias {
        via1 $x [expr {$center + $height}] $run
    }
    # Straps reach down over the highest strip level to avoid a notch there.
    foreach {x1 x2} $straps {
        rect metal1 $x1 [expr {$center + $span / 2.0 - 0.16}] $x2 [expr {$center + $w / 2.0 + 0.35}]
    }
    foreach key [array names owner] {
        bus $owner($key) [expr {$center + $key}] $far($key)
    }
    set y [expr {$center + $halfheight + 3.0}]
}

# Strips and gates of a device between two shorted dummies
proc fingers {outer pattern} {
    upvar strips strips gates gates
    set strips [list $outer]
    set gates {DUMMY}
    foreach {strip gate} $pattern {
        lappend strips $strip
        if {$gate ne ""} { lappend gates $gate }
    }
    lappend strips [lindex $strips end]
    lappend gates DUMMY
}

# One device of nf fingers between dummies, with a source strip first
proc device {l nf ring source drain gate} {
    set pattern {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend pattern [expr {$k % 2 ? $drain : $source}] $gate
    }
    lappend pattern [expr {$nf % 2 ? $drain : $source}] ""
    fingers [lindex $pattern 0] $pattern
    return [list $l [expr {$nf + 2}] $ring $strips $gates]
}

# common-centroid order of two devices over units of two fingers
proc centroid {units} {
    set order {}
    for {set k 0} {$k < $units} {incr k} {
        lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

# RIGHT COLUMN
set direction 1

# TAIL AND BIAS MIRROR
row n 10 [list [device 4 24 VSS s0 tail gt] [device 4 6 VSS sb IBIAS IBIAS/bottom]]

# INPUT PAIR
# 8 units of two fingers in ABBA order
set pattern {}
foreach owner [centroid 8] {
    if {$owner eq "A"} {
        lappend pattern tail INP da INP
    } else {
        lappend pattern tail INN/bottom db INN/bottom
    }
}
fingers tail [concat $pattern tail {""}]
row n 20 [list [list 4 18 VSS $strips $gates]]

# OUTPUT SINK MIRROR
# M7 takes one unit of two fingers among the five of M8
set pattern {}
foreach drain {m8d m8d m7d m8d m8d m8d} {
    lappend pattern VSS dc $drain dc
}
fingers VSS [concat $pattern VSS {""}]
row n 6 [list [list 16 14 VSS $strips $gates]]

# DROOP SINKS
row n 7.5 [list [device 4 2 VSS s1 inp_shift gt] [device 4 2 VSS s2 inn_shift gt] \
    [device 4 2 VSS s3 pmirror gt] [device 4 4 VSS s4 pull gt]]

# NATIVE CASCODES
row nvt 12 [list [device 2 2 VSS m7d dc dc] [device 2 10 VSS m8d OUT dc]]

# RESISTORS
# Segments stand side by side and join at alternate ends on metal1. The ends
# of each resistor drop on metal1 to a metal2 track per net below or above
# the row. A resistor is {segments length first last}.
proc resistors {list} {
    global y left
    set pitch 2.5
    set below {}
    set above {}
    set longest 0
    foreach resistor $list {
        lassign $resistor count length first last
        if {[lsearch -exact $below $first] < 0} { lappend below $first }
        set side [expr {$count % 2 ? "above" : "below"}]
        if {[lsearch -exact [set $side] $last] < 0} { lappend $side $last }
        set longest [expr {max($longest, $length)}]
    }
    foreach net $below {
        set track(below,$net) [expr {$y + 0.5 + [lsearch -exact $below $net] * 0.9}]
    }
    set base [expr {$y + 0.5 + [llength $below] * 0.9 + 2.5}]
    foreach net $above {
        set track(above,$net) [expr {$base + $longest + 3.0 + [lsearch -exact $above $net] * 0.9}]
    }

    set x [expr {$left + 2.0}]
    foreach resistor $list {
        lassign $resistor count length first last
        set gencell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w 0.35 l $length nx 1 guard 0]
        snap internal
        set center [expr {$base + $length / 2.0}]
        set end [expr {$length / 2.0 + 1.0}]
        for {set k 0} {$k < $count} {incr k} {
            set segment [expr {$x + $k * $pitch}]
            box values [unit $segment] [unit $center] [unit $segment] [unit $center]
            getcell $gencell child 0 0 parent [unit $segment] [unit $center]
            if {$k > 0} {
                set endy [expr {$center + ($k % 2 ? 1 : -1) * $end}]
                rect metal1 [expr {$segment - $pitch - 0.125}] [expr {$endy - 0.15}] \
                    [expr {$segment + 0.125}] [expr {$endy + 0.15}]
            }
        }
        set ends [list $x [expr {$center - $end}] below $first]
        lappend ends $segment [expr {$center + ($count % 2 ? 1 : -1) * $end}] \
            [expr {$count % 2 ? "above" : "below"}] $last
        foreach {endx endy side net} $ends {
            set tracky $track($side,$net)
            rect metal1 [expr {$endx - 0.15}] [expr {min($endy, $tracky)}] \
                [expr {$endx + 0.15}] [expr {max($endy, $tracky)}]
            via1 $endx $tracky v
            if {![info exists far($side,$net)] || $endx > $far($side,$net)} {
                set far($side,$net) $endx
            }
        }
        set x [expr {$segment + 2 * $pitch}]
    }
    foreach key [array names track] {
        bus [lindex [split $key ,] 1] $track($key) [expr {$far($key) + 0.2}]
    }
    set y [expr {$base + $longest + 3.0 + [llength $above] * 0.9 + 3.0}]
}

set resistor_y $y
resistors {
    {3 19.5 sb VSS}
    {1 14.6 s0 VSS}
    {2 117 s1 VSS}
    {2 117 s2 VSS}
    {2 117 s3 VSS}
    {1 117 s4 VSS}
    {40 100 IBIAS gt}
    {32 100 da g5}
}

# CAPACITOR ARRAY
# Units of 30 um x 30 um, as in the feedback network: top plates take their
# own net's metal5 strap through via4, bottom plates reach theirs through a
# metal4 stub in the gap below the row. The array lies over the resistors,
# with CF over RF, and its buses run over the native cascodes below.
set columns 7
set rows 4
set pitch_x 33.5
set pitch_y 33.5
set capnets {OUT g5 gt VSS}
array set top_net {CC OUT CF gt}
array set bottom_net {CC g5 CF VSS}
set array_x $left
set array_y [expr {$resistor_y + 1.5}]

proc unit_of {column row} {
    expr {$column >= 1 && $column <= 3 && $row < 2 ? "CF" : "CC"}
}

proc strap_x {column net} {
    global pitch_x capnets array_x
    expr {$array_x + $column * $pitch_x + 2.0 + 6.0 * [lsearch $capnets $net]}
}

proc bus_y {net} {
    global capnets array_y
    expr {$array_y - 8.0 - 5.0 * [lsearch $capnets $net]}
}

set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1]
snap internal
set count {CC 0 CF 0}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set unit [unit_of $column $row]
        dict incr count $unit
        set ux [expr {$array_x + $column * $pitch_x}]
        set uy [expr {$array_y + $row * $pitch_y}]
        # the unit's origin is 15.93 um right of and 15.2 um above its lower left corner
        box values [unit [expr {$ux + 15.93}]] [unit [expr {$uy + 15.2}]] [unit [expr {$ux + 15.93}]] [unit [expr {$uy + 15.2}]]
        getcell $capcell child 0 0 parent [unit [expr {$ux + 15.93}]] [unit [expr {$uy + 15.2}]]

        set strap [strap_x $column $top_net($unit)]
        rect via4 [expr {$strap + 0.75}] [expr {$uy + 14.25}] [expr {$strap + 2.25}] [expr {$uy + 15.75}]

        set strap [strap_x $column $bottom_net($unit)]
        rect metal4 [expr {$ux + 31.36}] [expr {$uy - 2.7}] [expr {$ux + 31.84}] [expr {$uy + 1.0}]
        rect metal4 $strap [expr {$uy - 2.7}] [expr {$ux + 31.84}] [expr {$uy - 0.5}]
        rect via4 [expr {$strap + 0.9}] [expr {$uy - 2.2}] [expr {$strap + 2.1}] [expr {$uy - 1.0}]
    }
}
if {$count ne {CC 22 CF 6}} { error "unit count $count" }

# Straps, and buses down to the trunks through via3
set right [expr {$array_x + $columns * $pitch_x}]
set array_top [expr {$array_y + $rows * $pitch_y}]
foreach net $capnets {
    set busy [bus_y $net]
    rect metal4 [expr {$trunk($net) - 1.0}] [expr {$busy - 3.0}] $right $busy
    rect via3 [expr {$trunk($net) - 0.2}] [expr {$busy - 1.7}] [expr {$trunk($net) + 0.2}] [expr {$busy - 1.3}]
    for {set column 0} {$column < $columns} {incr column} {
        set strapx [strap_x $column $net]
        rect metal5 $strapx [expr {[bus_y VSS] - 3.0}] [expr {$strapx + 3.0}] $array_top
        rect via4 [expr {$strapx + 0.75}] [expr {$busy - 2.25}] [expr {$strapx + 2.25}] [expr {$busy - 0.75}]
    }
}

# LEFT COLUMN
set direction -1

# LEVEL SHIFTERS AND DROOP PULL-DOWN
fingers inp_shift {inp_shift INP VIN INN/bottom inn_shift INN/bottom VIN INP inp_shift ""}
row n 5 [list [list 1 6 VSS $strips $gates]]
row n 10 [list [device 1 20 VSS VSS OUT pull]]
row n 2 [list [device 1 1 VSS VSS pull pull]]
row n 4 [list [device 1 1 VSS VSS pull HOLD]]
row nvt 10 [list [device 0.9 2 VSS replica_mid replica replica]]
row nvt 5 [list [device 0.9 2 VSS stack VIN replica]]

# PMOS MIRRORS
row p 5 [list [device 4 2 VIN VIN pmirror pmirror] [device 4 2 VIN VIN replica pmirror] \
    [device 1 2 VIN stack pull inp_shift/bottom]]
row p 10 [list [device 1 2 VIN replica_mid VSS inn_shift]]

# M6 takes the two outer fingers and one more on the right, M4 the middle two
fingers VIN {VIN db m6d db VIN db m4d db VIN db m6d ""}
row p 5.33 [list [list 6 7 VIN $strips $gates]]
row p 16 [list [device 6 1 VIN VIN m3d da] [device 1 4 m3d/bottom m3d da da]]
row p 12 [list [device 6 10 VIN VIN m5d g5]]

# PMOS CASCODES
# Each cascode sits in its own n-well, tied to its source.
row p 32 [list [device 1 2 m4d m4d db db] [device 1 3 m6d/bottom m6d dc db]]
row p 24 [list [device 1 20 m5d m5d OUT g5]]

# TRUNK METAL
foreach net $nets {
    rect metal3 [expr {$trunk($net) - 0.3}] 0.5 [expr {$trunk($net) + 0.3}] [expr {max($y, $yleft) - 1.0}]
}

# FLAT TOP CELL
# The top cell is written flat because Magic refuses vias that land on a
# generated device's metal across the cell boundary.
select top cell
flatten $cell
load $cell

# PORTS
set order 1
foreach port {VIN VSS INP INN OUT IBIAS HOLD} {
    box values [unit [expr {$trunk($port) - 0.3}]] [unit 0.5] [unit [expr {$trunk($port) + 0.3}]] [unit 1.5]
    label $port c metal3
    port make $order
    incr order
}

select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
