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
# One vertical metal3 trunk per net, left of the devices. Every device row
# reaches them with its own metal2 buses, so no two buses share a height.
set nets {VSS VIN INP INN OUT IBIAS TAIL S1 S2 D1 P1 P2 VCP VCN RP RN}
set pitch 1.6
set index 0
foreach net $nets {
    set trunk($net) [expr {1.0 + $index * $pitch}]
    incr index
}
set left [expr {1.0 + $index * $pitch + 3.0}]

proc bus {net y x2} {
    global trunk
    rect metal2 [expr {$trunk($net) - 0.3}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    via2 $trunk($net) $y
}

# The device generators change the snap setting, so it is set back to
# internal units after every call.
snap internal
load cowlrail_aux -silent
box values 0 0 0 0

# DEVICE ROWS
# A row holds one generated device with its own guard ring. Strips are given
# left to right as nets, gates finger by finger as net, net/bottom or DUMMY.
set y 2.0

# Pad, ring and outline offsets are those the kit's generator draws for its
# 5 V devices with a guard ring.
proc row {type w l nf strips gates} {
    global y left
    if {$type eq "n"} {
        set device sky130::sky130_fd_pr__nfet_g5v0d10v5
        set ring VSS
        set padoffset 0.275
        set ringoffset 0.325
        set marginx 0.995
        set marginy 1.29
    } else {
        set device sky130::sky130_fd_pr__pfet_g5v0d10v5
        set ring VIN
        set padoffset 0.32
        set ringoffset 0.475
        set marginx 1.145
        set marginy 1.485
    }
    set cell [magic::gencell_makecell $device w $w l $l nf $nf guard 1 \
        viagt 100 viagb 100]
    snap internal
    set spacing [expr {$l + 0.29}]
    set halfwidth [expr {$nf * $spacing / 2.0 + $marginx}]
    set halfheight [expr {$w / 2.0 + $marginy}]
    set x [expr {$left + $halfwidth}]
    set center [expr {$y + $halfheight}]
    box values [unit $x] [unit $center] [unit $x] [unit $center]
    getcell $cell child 0 0 parent [unit $x] [unit $center]

    # ring tap and its bus
    set ringy [expr {$center + $halfheight - $ringoffset}]
    via1 [expr {$x - $halfwidth + 1.2}] $ringy h
    bus $ring $ringy [expr {$x - $halfwidth + 1.4}]

    # source and drain strips, one bus height per net
    set levels {}
    foreach net $strips {
        if {[lsearch $levels $net] < 0} { lappend levels $net }
    }
    set span [expr {$w - 1.0}]
    set step [expr {[llength $levels] > 1 ? $span / ([llength $levels] - 1) : 0}]
    foreach net $levels {
        set level($net) [expr {$center - $span / 2.0 + [lsearch $levels $net] * $step}]
        set far($net) $x
    }
    set k 0
    foreach net $strips {
        set sx [expr {$x + ($k - $nf / 2.0) * $spacing}]
        via1 $sx $level($net) v
        if {$sx > $far($net)} { set far($net) $sx }
        incr k
    }
    foreach net $levels {
        bus $net $level($net) [expr {$far($net) + 0.2}]
    }

    # gates from the top pads, or the bottom pads where marked
    set k 0
    foreach gate $gates {
        set gx [expr {$x + ($k - ($nf - 1) / 2.0) * $spacing}]
        lassign [split $gate /] net side
        if {$net eq "DUMMY"} {
            # dummy gate strapped to its outer strip, so the device is shorted
            set sx [expr {$k == 0 ? $gx - $spacing / 2.0 : $gx + $spacing / 2.0}]
            set x1 [expr {min($sx, $gx) - 0.115}]
            set x2 [expr {max($sx, $gx) + 0.115}]
            rect metal1 $x1 [expr {$center + $w / 2.0 - 0.3}] $x2 [expr {$center + $w / 2.0 + 0.35}]
        } else {
            set sign [expr {$side eq "bottom" ? -1 : 1}]
            set py [expr {$center + $sign * ($w / 2.0 + $padoffset)}]
            via1 $gx $py h
            set key $net/$sign
            if {![info exists gatefar($key)] || $gx > $gatefar($key)} { set gatefar($key) $gx }
            set gatey($key) $py
        }
        incr k
    }
    foreach key [array names gatefar] {
        bus [lindex [split $key /] 0] $gatey($key) [expr {$gatefar($key) + 0.2}]
    }
    set y [expr {$y + 2 * $halfheight + 3.0}]
}

# common-centroid order of two devices over units of two fingers
proc centroid {units} {
    set order {}
    for {set k 0} {$k < $units} {incr k} {
        lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

# TAIL AND REFERENCE
# 45 fingers of 4/4: dummy, 41 tail fingers with the two MB fingers in the
# middle, dummy. The last tail strip serves one finger only.
set strips {VSS VSS}
set gates {DUMMY}
for {set k 1} {$k <= 22} {incr k} {
    lappend strips [expr {$k == 11 ? "IBIAS" : "TAIL"}]
    if {$k < 22} { lappend strips VSS }
}
lappend strips TAIL
for {set k 1} {$k <= 43} {incr k} { lappend gates IBIAS }
lappend gates DUMMY
row n 4 4 45 $strips $gates

# INPUT PAIR
# 20 units of two fingers in ABBA order between dummies
set strips {TAIL TAIL}
set gates {DUMMY}
foreach owner [centroid 20] {
    if {$owner eq "A"} {
        lappend strips S1 TAIL
        lappend gates INP INP
    } else {
        lappend strips S2 TAIL
        lappend gates INN/bottom INN/bottom
    }
}
lappend strips TAIL
lappend gates DUMMY
row n 10 1 42 $strips $gates

# NMOS CASCODES AND BIAS
row n 10 2 4 {S1 D1 S1 D1 S1} {VCN VCN VCN VCN}
row n 10 2 4 {S2 OUT S2 OUT S2} {VCN VCN VCN VCN}
row n 4 4 1 {VSS VCP} {IBIAS}
row n 2 2 1 {RN VCN} {VCN}

# RESISTORS
# Five segments each in series, joined at alternate ends on metal1
proc resistor {length first last} {
    global y left
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $length nx 1 guard 0]
    snap internal
    set center [expr {$y + $length / 2.0 + 3.0}]
    set end [expr {$length / 2.0 + 1.0}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$left + 2.0 + 4.0 * $k}]
        box values [unit $x] [unit $center] [unit $x] [unit $center]
        getcell $cell child 0 0 parent [unit $x] [unit $center]
        if {$k > 0} {
            set side [expr {$k % 2 ? 1 : -1}]
            rect metal1 [expr {$x - 4.125}] [expr {$center + $side * $end - 0.15}] \
                [expr {$x + 0.125}] [expr {$center + $side * $end + 0.15}]
        }
    }
    via1 [expr {$left + 2.0}] [expr {$center - $end}] v
    bus $first [expr {$center - $end}] [expr {$left + 2.2}]
    via1 $x [expr {$center + $end}] v
    bus $last [expr {$center + $end}] [expr {$x + 0.2}]
    set y [expr {$y + $length + 9.0}]
}
resistor 50 TAIL RN
resistor 35 RP VIN

# PMOS CASCODES AND BIAS
row p 2 4 1 {RP VCN} {VCP}
row p 2 4 1 {RP VCP} {VCP}
row p 10 4 4 {P2 OUT P2 OUT P2} {VCP VCP VCP VCP}
row p 10 4 4 {P1 D1 P1 D1 P1} {VCP VCP VCP VCP}

# MIRROR
# 16 units of two fingers in ABBA order between dummies
set strips {VIN VIN}
set gates {DUMMY}
foreach owner [centroid 16] {
    lappend strips [expr {$owner eq "A" ? "P1" : "P2"}] VIN
    lappend gates D1 D1
}
lappend strips VIN
lappend gates DUMMY
row p 10 2 34 $strips $gates

# TRUNKS AND PORTS
set top [expr {$y - 1.0}]
foreach net $nets {
    rect metal3 [expr {$trunk($net) - 0.3}] 0.5 [expr {$trunk($net) + 0.3}] $top
}
set order 1
foreach port {VIN VSS INP INN OUT IBIAS} {
    box values [unit [expr {$trunk($port) - 0.3}]] [unit 0.5] [unit [expr {$trunk($port) + 0.3}]] [unit 1.5]
    label $port c metal3
    port make $order
    incr order
}

select top cell
file mkdir build/layout
gds write build/layout/cowlrail_aux.gds
quit -noprompt
