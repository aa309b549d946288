set cell [file rootname [file tail [info script]]]
set output [file join build layout $cell.gds]

drc off
units internal
load ${cell}_units

# Coordinates are in um, and Magic's internal grid is 5 nm
proc grid {value} {expr {round($value * 200.0)}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc place {name device x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set corners {}
    foreach value [box values] {lappend corners [expr {$value * 0.005}]}
    select clear
    return $corners
}

proc via {layer x y size metal} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $metal}]
    foreach type [list {*}[dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer] $layer] {
        set extent [expr {$type eq $layer ? $half : $outer}]
        rect $type [expr {$x - $extent}] [expr {$y - $extent}] [expr {$x + $extent}] [expr {$y + $extent}]
    }
}

# CAPACITOR ARRAY
# Every unit is 30 um x 30 um. Top plates take their own net's met5 strap
# through via4, and bottom plates reach theirs through a met4 stub in the gap
# below the row. Column 0 is on the left and row 0 at the bottom.
set columns 16
set rows 12
set pitch_x 33.5
set pitch_y 33.5
set nets {VOUT X FBO N VSS}
array set top_net {CB X C3 N C4 N}
array set bottom_net {CB VOUT C3 FBO C4 VSS}

# C_B surrounds a core of 11 x 10 units, so every core unit has a neighbour on
# each side. C3 takes core rows 3 and 8, mirrored about the middle, so C3 and
# C4 share their centroid.
proc unit_of {column row} {
    if {$column < 2 || $column > 12 || $row < 1 || $row > 10} {return CB}
    if {$row == 3 || $row == 8} {return C3}
    return C4
}

proc strap_x {column net} {
    global pitch_x nets
    expr {$column * $pitch_x + 2.0 + 6.0 * [lsearch $nets $net]}
}

# Buses below the array, one per net
proc bus_y {net} {
    global nets
    expr {-8.0 - 5.0 * [lsearch $nets $net]}
}

set count {CB 0 C3 0 C4 0}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set unit [unit_of $column $row]
        dict incr count $unit
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        place c_${column}_$row sky130_fd_pr__cap_mim_m3_1 $x $y w 30 l 30 nx 1 ny 1

        set strap [strap_x $column $top_net($unit)]
        rect via4 [expr {$strap + 0.75}] [expr {$y + 14.25}] [expr {$strap + 2.25}] [expr {$y + 15.75}]

        set strap [strap_x $column $bottom_net($unit)]
        rect m4 [expr {$x + 31.36}] [expr {$y - 2.7}] [expr {$x + 31.84}] [expr {$y + 1.0}]
        rect m4 $strap [expr {$y - 2.7}] [expr {$x + 31.84}] [expr {$y - 0.5}]
        rect via4 [expr {$strap + 0.9}] [expr {$y - 2.2}] [expr {$strap + 2.1}] [expr {$y - 1.0}]
    }
}
if {$count ne {CB 82 C3 22 C4 88}} {error "unit count $count"}

# STRAPS AND BUSES
set right [expr {$columns * $pitch_x + 40.0}]
set array_top [expr {$rows * $pitch_y}]
foreach net $nets {
    set y [bus_y $net]
    rect m4 -2.0 [expr {$y - 3.0}] $right $y
    for {set column 0} {$column < $columns} {incr column} {
        set x [strap_x $column $net]
        rect m5 $x [expr {[bus_y VSS] - 3.0}] [expr {$x + 3.0}] $array_top
        rect via4 [expr {$x + 0.75}] [expr {$y - 2.25}] [expr {$x + 2.25}] [expr {$y - 0.75}]
    }
}

# Join a met1 or met2 point to a bus by a met3 riser
proc drop {x y net from} {
    set bus [expr {[bus_y $net] - 1.5}]
    if {$from eq "m1"} {via via1 $x $y 0.3 0.1}
    via via2 $x $y 0.4 0.2
    rect m3 [expr {$x - 0.4}] [expr {min($y, $bus) - 0.4}] [expr {$x + 0.4}] [expr {max($y, $bus) + 0.4}]
    via via3 $x $bus 0.4 0.3
}

# R3
# Ten 399.5 um units side by side, joined alternately at the top and bottom
set r3_x [expr {$columns * $pitch_x + 6.0}]
set r3_pitch 2.5
for {set index 0} {$index < 10} {incr index} {
    lassign [place r3_$index sky130_fd_pr__res_high_po_0p35 [expr {$r3_x + $index * $r3_pitch}] 0 l 399.5 guard 0] x1 y1 x2 y2
    set center($index) [expr {($x1 + $x2) / 2.0}]
    set low($index) [expr {$y1 + 1.3}]
    set high($index) [expr {$y2 - 1.3}]
}
for {set index 0} {$index < 9} {incr index} {
    set next [expr {$index + 1}]
    set y [expr {$index % 2 ? $low($index) : $high($index)}]
    rect m1 [expr {$center($index) - 0.125}] [expr {$y - 0.4}] [expr {$center($next) + 0.125}] [expr {$y + 0.4}]
}
drop $center(0) $low(0) FBO m1
drop $center(9) $low(9) N m1

# R1 AND R2
# Units in the order D R2A R1A R2B R2C R1B R2D D, so both halves share one
# centroid. Each end reaches a met2 track above or below the row.
set divider {
    {VSS VSS} {X DIV2} {VOUT DIV1} {DIV3 DIV2} {DIV3 DIV4} {X DIV1} {VSS DIV4} {VSS VSS}
}
set top_tracks {VOUT X DIV3 VSS}
set bottom_tracks {DIV1 DIV2 DIV4 VSS}
set divider_x 20.0
set divider_pitch 2.5
set track_left 8.0
set track_right [expr {$divider_x + [llength $divider] * $divider_pitch + 1.0}]
set divider_top [expr {[bus_y VSS] - 13.0 - 1.5 * [llength $top_tracks]}]
set divider_bottom [expr {$divider_top - 54.16}]

proc track_y {side net} {
    global top_tracks bottom_tracks divider_top divider_bottom
    if {$side eq "top"} {
        return [expr {$divider_top + 2.0 + 1.5 * [lsearch $top_tracks $net]}]
    }
    expr {$divider_bottom - 2.0 - 1.5 * [lsearch $bottom_tracks $net]}
}

foreach side {top bottom} tracks [list $top_tracks $bottom_tracks] {
    foreach net $tracks {
        set y [track_y $side $net]
        rect m2 $track_left [expr {$y - 0.3}] $track_right [expr {$y + 0.3}]
    }
}
set index 0
foreach ends $divider {
    lassign [place r12_$index sky130_fd_pr__res_high_po_0p35 [expr {$divider_x + $index * $divider_pitch}] $divider_bottom l 49.6 guard 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    foreach side {top bottom} net $ends pad [list [expr {$y2 - 1.3}] [expr {$y1 + 1.3}]] {
        set y [track_y $side $net]
        rect m1 [expr {$x - 0.15}] [expr {min($y, $pad) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $pad) + 0.15}]
        via via1 $x $y 0.3 0.1
    }
    incr index
}
set x [expr {$track_left + 1.0}]
rect m1 [expr {$x - 0.25}] [track_y bottom VSS] [expr {$x + 0.25}] [track_y top VSS]
via via1 $x [track_y bottom VSS] 0.3 0.1
via via1 $x [track_y top VSS] 0.3 0.1
foreach net {VOUT X VSS} x {11.0 13.0 15.0} {
    drop $x [track_y top $net] $net m2
}

# RANGE SWITCH
# Drains on a met2 strap above the middle and sources on one below it. The
# guard ring is the substrate tie of the whole block.
lassign [place msw sky130_fd_pr__nfet_05v0_nvt 60.0 [expr {$divider_bottom + 20.0}] w 10 l 0.9 nf 8 guard 1] x1 y1 x2 y2
set x0 [expr {($x1 + $x2) / 2.0}]
set y0 [expr {($y1 + $y2) / 2.0}]
for {set finger 0} {$finger <= 8} {incr finger} {
    set x [expr {$x0 - 4.76 + 1.19 * $finger}]
    via via1 $x [expr {$y0 + ($finger % 2 ? 2.25 : -2.25)}] 0.3 0.1
}
rect m2 [expr {$x0 - 5.0}] [expr {$y0 + 1.85}] [expr {$x0 + 8.4}] [expr {$y0 + 2.65}]
rect m2 [expr {$x0 - 5.0}] [expr {$y0 - 2.65}] [expr {$x0 + 10.4}] [expr {$y0 - 1.85}]
drop [expr {$x0 + 8.0}] [expr {$y0 + 2.25}] VOUT m2
drop [expr {$x0 + 10.0}] [expr {$y0 - 2.25}] X m2

rect m1 [expr {$x0 - 4.595}] [expr {$y0 + 5.16}] [expr {$x0 + 4.595}] [expr {$y0 + 5.39}]
rect m1 [expr {$x0 - 0.3}] [expr {$y0 + 5.16}] [expr {$x0 + 0.3}] [expr {$y0 + 8.5}]
set rangeb [list [expr {$x0 - 0.3}] [expr {$y0 + 7.9}] [expr {$x0 + 0.3}] [expr {$y0 + 8.5}]]

rect viali [expr {$x0 - 5.0}] [expr {$y0 - 6.05}] [expr {$x0 + 5.0}] [expr {$y0 - 5.88}]
rect m1 [expr {$x0 - 8.0}] [expr {$y0 - 6.11}] [expr {$x0 + 5.06}] [expr {$y0 - 5.82}]
rect m1 [expr {$x0 - 7.8}] [expr {$y0 - 6.9}] [expr {$x0 - 7.2}] [expr {$y0 - 5.82}]
drop [expr {$x0 - 7.5}] [expr {$y0 - 6.6}] VSS m1

# FLAT TOP CELL
# The top cell is written flat because Magic refuses vias that land on a
# generated unit's metal across the cell boundary.
select top cell
flatten $cell
load $cell

# PORTS
set index 0
foreach net {VOUT X FBO N RANGEB VSS} {
    if {$net eq "RANGEB"} {
        lassign $rangeb x1 y1 x2 y2
        set layer m1
    } else {
        set y [bus_y $net]
        lassign [list -2.0 [expr {$y - 3.0}] 2.0 $y] x1 y1 x2 y2
        set layer m4
    }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make [incr index]
}

gds write $output
quit -noprompt
