# device sizes: kind {device W L nf}, W is the whole width of all fingers
array set size {
    unit     {pfet_01v8         50    1    4}
    pair     {pfet_01v8_lvt     80    0.5  16}
    cascode  {pfet_01v8_lvt     160   1    32}
    mirror   {nfet_01v8_lvt     32    2    4}
    mirrorc  {nfet_01v8         32    0.5  8}
    output   {nfet_01v8_lvt     16    0.5  2}
    s1n      {nfet_01v8_lvt     100   0.15 10}
    s1p      {pfet_01v8_lvt     400   0.35 40}
    s3n      {nfet_01v8_lvt     40    0.15 8}
    s3p      {pfet_01v8_lvt     80    0.35 16}
    s2n      {nfet_01v8_lvt     2.2   0.15 1}
    s2p      {pfet_01v8_lvt     0.42  0.35 1}
    gatecap  {pfet_01v8_lvt     6     1    1}
    unitcap  {cap_mim_m3_1      10    10   1}
    rz       {res_high_po_5p73  5.73  6.8  1}
    rd       {res_high_po_1p41  1.41  9.2  1}
}

# input pair units per device, interleaved ABBA
set pair_units 4

# Rz as parallel units of the size above
set rz_units 2

set out build/layout
file delete -force $out
file mkdir $out/cells
snap internal

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# contact rectangles of a generated cell, read back from its saved view
proc contacts {cell layers} {
    global out
    set found {}
    set current ""
    set file [open $out/cells/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[lsearch $layers $current] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return [lsort -integer -index 0 $found]
}

# a multi-finger device shorter than 0.26 um gets its gate contacts on both
# sides from the generator, which the row wiring cannot reach, so it is
# drawn as single fingers in parallel
proc single_fingers {kind} {
    lassign $::size($kind) device width length fingers
    return [expr {[string match *fet* $device] && $fingers > 1 && $length < 0.26}]
}

proc expand {slots} {
    set result {}
    foreach slot $slots {
        set kind [lindex $slot 0]
        if {$slot ne "gap" && [info exists ::size($kind)] && [single_fingers $kind]} {
            set single [lreplace $slot 0 0 $kind/1]
            set result [concat $result [lrepeat [lindex $::size($kind) 3] $single]]
        } else {
            lappend result $slot
        }
    }
    return $result
}

# one generated cell for each kind, or kind/fingers, with its box and
# terminals
proc make {key} {
    global size cell
    if {[info exists cell($key)]} return
    lassign [split $key /] kind fingers
    lassign $size($kind) device width length count
    set finger [expr {double($width) / $count}]
    if {$fingers eq ""} {set fingers $count}
    switch -glob $device {
        *fet* {
            set name [magic::gencell_makecell sky130::sky130_fd_pr__$device \
                w $finger l $length nf $fingers m 1 guard 0 topc 1 botc 0]
            set bottom {ndiffc pdiffc}
            set top {polycont}
        }
        res_high_po* {
            set name [magic::gencell_makecell sky130::sky130_fd_pr__$device \
                w $width l $length m 1 nx 1 guard 0]
            set bottom {xpolycontact}
            set top {xpolycontact}
        }
        cap_mim_m3_1 {
            set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                w $width l $length nx 1 ny 1]
            set bottom {via3}
            set top {mimcapcontact}
        }
    }
    load $name
    select top cell
    set bbox [box values]
    # save from inside the folder, because saving to a path renames the cell
    if {![file exists $::out/cells/$name.mag]} {
        set here [pwd]
        cd $::out/cells
        save $name
        cd $here
    }
    set lower [contacts $name $bottom]
    set upper [contacts $name $top]
    if {[string match res_high_po* $device]} {
        set lower [lrange [lsort -integer -index 1 $lower] 0 0]
        set upper [lrange [lsort -integer -index 1 $upper] end end]
    }
    set cell($key) [dict create name $name bbox $bbox lower $lower upper $upper]
}

# every cell is generated before the top cell is opened
foreach kind [array names size] {
    make $kind
}
foreach kind {mirror output unit pair} {
    make $kind/1
}
foreach kind [array names size] {
    if {[single_fingers $kind]} {make $kind/1}
}
if {$pair_units % 2 != 0 || [lindex $size(pair) 3] % $pair_units != 0} {
    error "pair fingers [lindex $size(pair) 3] do not split into $pair_units units"
}
make pair/[expr {[lindex $size(pair) 3] / $pair_units}]

load amp_core -force
snap internal
box values 0 0 0 0

# layout constants in internal units
set pitch_bus [um 1.0]
set via1_half [um 0.16]
set via2_half [um 0.17]
set gap_device [um 0.6]
set gap_type [um 2.0]
set margin [um 0.8]
set track_pitch [um 1.2]
set track_half [um 0.25]
set power_half [um 1.0]

# bus ends gathered for the channel: net -> {layer y x}
array set reach {}

proc via1 {x y} {
    global via1_half
    rect via1 [expr {$x - $via1_half}] [expr {$y - $via1_half}] [expr {$x + $via1_half}] [expr {$y + $via1_half}]
}

proc bus {net y x1 x2} {
    set half [expr {[height $net] * $::pitch_bus / 2 - [um 0.28]}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend ::reach($net) [list metal2 $y $x1]
}

# power buses take two places
proc height {net} {
    return [expr {$net in {vdd vss} ? 2 : 1}]
}

# centres of stacked buses from a base
proc stack {nets base} {
    set centres {}
    set y $base
    foreach net $nets {
        set h [expr {[height $net] * $::pitch_bus}]
        lappend centres [expr {$y + $h / 2}]
        incr y $h
    }
    return [list $centres $y]
}

# tap diffusion under a local interconnect strip
proc tap_strip {kind x1 y x2} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    rect $diffusion $x1 $y $x2 [expr {$y + [um 0.6]}]
    rect $contact [expr {$x1 + [um 0.2]}] [expr {$y + [um 0.13]}] [expr {$x2 - [um 0.2]}] [expr {$y + [um 0.47]}]
    rect locali [expr {$x1 + [um 0.1]}] [expr {$y + [um 0.05]}] [expr {$x2 - [um 0.1]}] [expr {$y + [um 0.55]}]
}

# tap strip with its metal2 bus
proc tap {kind net x1 y x2} {
    tap_strip $kind $x1 $y $x2
    rect viali [expr {$x1 + [um 0.3]}] [expr {$y + [um 0.2]}] [expr {$x2 - [um 0.3]}] [expr {$y + [um 0.4]}]
    rect metal1 [expr {$x1 + [um 0.2]}] [expr {$y + [um 0.1]}] [expr {$x2 - [um 0.2]}] [expr {$y + [um 1.6]}]
    set middle [expr {$y + [um 1.2]}]
    rect metal2 [expr {$x1 + [um 0.2]}] [expr {$middle - [um 0.22]}] [expr {$x2 - [um 0.2]}] [expr {$middle + [um 0.22]}]
    for {set x [expr {$x1 + [um 0.5]}]} {$x < $x2 - [um 0.5]} {incr x [um 2]} {
        via1 $x $middle
    }
    lappend ::reach($net) [list metal2 $middle [expr {$x1 + [um 0.2]}]]
}

# a row of devices: gates and top terminals up to the buses above,
# source and drain stripes down to the buses below
# slot: {kind gate source drain}, {kind top bottom} for a resistor,
# {kind dummy net}; "gap" before a slot of another threshold type
proc row {x0 y0 slots well {shield {}}} {
    global cell gap_device gap_type margin pitch_bus

    set slots [expand $slots]
    set lower_nets {}
    set upper_nets {}
    foreach slot $slots {
        if {$slot eq "gap"} continue
        if {[lindex $slot 1] eq "dummy"} {
            set down [lrange $slot 2 2]
            set up {}
        } else {
            set up [lrange $slot 1 1]
            set down [lrange $slot 2 end]
        }
        foreach net $up {
            if {$net ni $upper_nets} {lappend upper_nets $net}
        }
        foreach net $down {
            if {$net ni $lower_nets} {lappend lower_nets $net}
        }
    }

    # lower buses, then devices with their bottoms aligned
    lassign [stack $lower_nets [expr {$y0 + $margin}]] lower_y base
    incr base $margin

    # a second tap under the devices, tied by local interconnect at the
    # left end, keeps every diffusion within 15 um of a tap (LU.2, LU.3)
    lassign $well well_type body
    set y_bottom_tap $base
    incr base [expr {[um 0.6] + $margin}]
    set x $x0
    set top $base
    set placed {}
    foreach slot $slots {
        if {$slot eq "gap"} {
            incr x [expr {$gap_type - $gap_device}]
            continue
        }
        set info $cell([lindex $slot 0])
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        box values $x $base $x $base
        getcell [dict get $info name]
        lappend placed [list $slot [expr {$x - $bx1}] [expr {$base - $by1}]]
        set top [expr {max($top, $base - $by1 + $by2)}]
        incr x [expr {$bx2 - $bx1 + $gap_device}]
    }
    set x_end [expr {$x - $gap_device}]
    lassign [stack $upper_nets [expr {$top + $margin}]] upper_y y_tap

    array set span {}
    foreach item $placed {
        lassign $item slot dx dy
        set info $cell([lindex $slot 0])
        set lower [dict get $info lower]
        set upper [dict get $info upper]
        if {[lindex $slot 1] eq "dummy"} {
            set down [lrepeat [llength $lower] [lindex $slot 2]]
            set up ""
        } else {
            set up [lindex $slot 1]
            set down {}
            for {set i 0} {$i < [llength $lower]} {incr i} {
                lappend down [lindex $slot [expr {$i % 2 == 0 ? 2 : [llength $slot] - 1}]]
            }
        }

        # upper contacts joined on metal1
        set ux1 [expr {$dx + [lindex $upper 0 0] - 12}]
        set ux2 [expr {$dx + [lindex $upper end 2] + 12}]
        set uy1 [expr {$dy + [lindex $upper 0 1] - 6}]
        set uy2 [expr {$dy + [lindex $upper 0 3] + 6}]
        rect metal1 $ux1 $uy1 $ux2 $uy2

        if {$up eq ""} {
            # dummy: gate, source and drain shorted over the device
            set sy [expr {$dy + [lindex $lower 0 3]}]
            set sx1 [expr {$dx + [lindex $lower 0 0] - 6}]
            set sx2 [expr {$dx + [lindex $lower end 2] + 6}]
            rect metal1 [expr {min($sx1, $ux1)}] [expr {$sy - 12}] [expr {max($sx2, $ux2)}] $uy2
        } else {
            set y_bus [lindex $upper_y [lsearch $upper_nets $up]]
            set xs [expr {($ux1 + $ux2) / 2}]
            rect metal1 [expr {$xs - [um 0.15]}] $uy1 [expr {$xs + [um 0.15]}] [expr {$y_bus + [um 0.22]}]
            via1 $xs $y_bus
            lappend span(up,$up) $xs
        }

        foreach contact $lower net $down {
            lassign $contact cx1 cy1 cx2 cy2
            set xs [expr {$dx + ($cx1 + $cx2) / 2}]
            set y_bus [lindex $lower_y [lsearch $lower_nets $net]]
            rect metal1 [expr {$xs - 23}] [expr {$y_bus - [um 0.22]}] [expr {$xs + 23}] [expr {$dy + $cy2}]
            via1 $xs $y_bus
            lappend span(down,$net) $xs
        }
    }

    # buses start at the row's left end, where the channel picks them up
    foreach net $lower_nets y $lower_y {
        set xs [lsort -integer $span(down,$net)]
        bus $net $y [expr {min($x0, [lindex $xs 0]) - [um 0.3]}] [expr {[lindex $xs end] + [um 0.3]}]
    }
    foreach net $upper_nets y $upper_y {
        set xs [lsort -integer $span(up,$net)]
        bus $net $y [expr {min($x0, [lindex $xs 0]) - [um 0.3]}] [expr {[lindex $xs end] + [um 0.3]}]
    }

    # local interconnect under one upper bus, tied at the row's right end to
    # a lower bus, so that the bus couples to that net rather than the well
    if {$shield ne ""} {
        lassign $shield shielded tie
        set y_shield [lindex $upper_y [lsearch $upper_nets $shielded]]
        set y_tie [lindex $lower_y [lsearch $lower_nets $tie]]
        set x_tie [expr {$x_end + [um 1.0]}]
        rect locali [expr {$x0 + [um 0.2]}] [expr {$y_shield - [um 0.45]}] [expr {$x_tie + [um 0.3]}] [expr {$y_shield + [um 0.45]}]
        rect viali [expr {$x_tie - [um 0.1]}] [expr {$y_shield - [um 0.1]}] [expr {$x_tie + [um 0.1]}] [expr {$y_shield + [um 0.1]}]
        rect metal1 [expr {$x_tie - [um 0.16]}] [expr {$y_tie - [um 0.22]}] [expr {$x_tie + [um 0.16]}] [expr {$y_shield + [um 0.2]}]
        rect metal2 [expr {[lindex [lsort -integer $span(down,$tie)] end]}] [expr {$y_tie - [um 0.22]}] [expr {$x_tie + [um 0.3]}] [expr {$y_tie + [um 0.22]}]
        via1 $x_tie $y_tie
    }

    # body tap above the upper buses
    incr y_tap $margin
    tap $well_type $body $x0 $y_tap $x_end
    tap_strip $well_type [expr {$x0 - [um 1.0]}] $y_bottom_tap $x_end
    rect locali [expr {$x0 - [um 0.9]}] $y_bottom_tap [expr {$x0 - [um 0.4]}] [expr {$y_tap + [um 0.55]}]
    rect locali [expr {$x0 - [um 0.9]}] [expr {$y_tap + [um 0.05]}] [expr {$x0 + [um 0.2]}] [expr {$y_tap + [um 0.55]}]
    if {$well_type eq "n"} {
        rect nwell [expr {$x0 - [um 1.2]}] [expr {$y_bottom_tap - [um 0.2]}] [expr {$x_end + [um 0.6]}] [expr {$y_tap + [um 1.0]}]
    }
    return [list $x_end [expr {$y_tap + [um 1.6] + $margin}]]
}

# MIM array: active rows of Cc (C), the replica Cs (R) and Cl (L) inside a
# ring of shorted dummies; each row's tops and bottoms run left to the
# channel on metal5, except Cl's bottoms, which end on the ring's vss
proc capacitors {x0 y0 rows columns} {
    global cell
    set info $cell(unitcap)
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    lassign [lindex [dict get $info upper] 0] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $info lower] 0] sx1 sy1 sx2 sy2
    set pitch_x [um 13.5]
    set pitch_y [um 12]
    set plate_x [expr {($tx1 + $tx2) / 2}]
    set strip_x1 [expr {$sx1 - 16}]
    set strip_x2 [expr {$strip_x1 + [um 2.0]}]
    set pad_x [expr {$strip_x1 + [um 1.0]}]
    # run each bottom line over the gap above its row, clear of the plates,
    # so that it adds little to the units it passes; the strip of the unit
    # above leaves no room for a via in the gap, so the via sits below it
    set bottom_dy [um 6]
    set via_dy [um 4.2]
    set ox [expr {$x0 - $bx1}]
    set oy [expr {$y0 - $by1}]
    set count_x [expr {$columns + 2}]
    set count_y [expr {[string length $rows] + 2}]

    for {set i 0} {$i < $count_x} {incr i} {
        for {set j 0} {$j < $count_y} {incr j} {
            set cx [expr {$ox + $i * $pitch_x}]
            set cy [expr {$oy + $j * $pitch_y}]
            box values [expr {$cx + $bx1}] [expr {$cy + $by1}] [expr {$cx + $bx1}] [expr {$cy + $by1}]
            getcell [dict get $info name]
            if {$i == 0 || $j == 0 || $i == $count_x - 1 || $j == $count_y - 1} {
                # dummy: top plate to its own bottom contact, and to the
                # next dummy of the ring, which is tied to vss
                rect metal4 [expr {$cx + $tx2 - [um 0.5]}] [expr {$cy - [um 1]}] [expr {$cx + $sx2}] [expr {$cy + [um 1]}]
                if {($j == 0 || $j == $count_y - 1) && $i < $count_x - 1} {
                    rect metal4 [expr {$cx + $sx2 - 10}] [expr {$cy - [um 1]}] [expr {$cx + $pitch_x + $tx1 + 10}] [expr {$cy + [um 1]}]
                }
                if {($i == 0 || $i == $count_x - 1) && $j < $count_y - 1} {
                    rect metal4 [expr {$cx + $plate_x - [um 1]}] [expr {$cy + $ty2 - 10}] [expr {$cx + $plate_x + [um 1]}] [expr {$cy + $pitch_y + $ty1 + 10}]
                }
                if {$i == 0 && $j == 0} {
                    rect metal4 [expr {$x0 - [um 1]}] [expr {$cy - [um 0.5]}] [expr {$cx + $tx1 + 10}] [expr {$cy + [um 0.5]}]
                    lappend ::reach(vss) [list metal4 $cy [expr {$x0 - [um 1]}]]
                }
            } else {
                rect metal4 [expr {$cx + $strip_x1}] [expr {$cy + $via_dy - [um 0.8]}] [expr {$cx + $strip_x2}] [expr {$cy + $via_dy + [um 0.8]}]
                via4 [expr {$cx + $plate_x}] $cy
                via4 [expr {$cx + $pad_x}] [expr {$cy + $via_dy}]
                rect metal5 [expr {$cx + $pad_x - [um 0.8]}] [expr {$cy + $via_dy}] [expr {$cx + $pad_x + [um 0.8]}] [expr {$cy + $bottom_dy}]
            }
        }
    }

    # row lines
    set left [expr {$x0 - [um 1]}]
    set first_plate [expr {$ox + $pitch_x + $plate_x}]
    set last_plate [expr {$ox + $columns * $pitch_x + $plate_x}]
    set last_pad [expr {$ox + $columns * $pitch_x + $pad_x}]
    set ring_plate [expr {$ox + ($count_x - 1) * $pitch_x + $plate_x}]
    array set nets {C {n1 z} R {br ar} L {out vss}}
    for {set r 0} {$r < [string length $rows]} {incr r} {
        set kind [string index $rows $r]
        if {![info exists nets($kind)]} {
            error "unknown capacitor row $kind"
        }
        lassign $nets($kind) top bottom
        set cy [expr {$oy + ($r + 1) * $pitch_y}]
        set yb [expr {$cy + $bottom_dy}]
        rect metal5 $left [expr {$cy - [um 1]}] [expr {$last_plate + [um 1]}] [expr {$cy + [um 1]}]
        lappend ::reach($top) [list metal5 $cy $left]
        if {$kind eq "L"} {
            rect metal5 $first_plate [expr {$yb - [um 0.8]}] [expr {$ring_plate + [um 0.8]}] [expr {$yb + [um 0.8]}]
            via4 $ring_plate $yb
        } else {
            rect metal5 $left [expr {$yb - [um 0.8]}] [expr {$last_pad + [um 0.8]}] [expr {$yb + [um 0.8]}]
            lappend ::reach($bottom) [list metal5 $yb $left]
        }
    }
    return [list [expr {$ox + ($count_x - 1) * $pitch_x + $bx2}] [expr {$oy + ($count_y - 1) * $pitch_y + $by2}]]
}

proc via4 {x y} {
    rect via4 [expr {$x - [um 0.8]}] [expr {$y - [um 0.8]}] [expr {$x + [um 0.8]}] [expr {$y + [um 0.8]}]
}

proc via3 {x y} {
    rect via3 [expr {$x - [um 0.2]}] [expr {$y - [um 0.2]}] [expr {$x + [um 0.2]}] [expr {$y + [um 0.2]}]
}

proc via2 {x y} {
    rect via2 [expr {$x - $::via2_half}] [expr {$y - $::via2_half}] [expr {$x + $::via2_half}] [expr {$y + $::via2_half}]
}

# channel: one metal3 track a net on the left, every bus end brought to it
proc channel {x0 tracks ports} {
    global reach track_pitch track_half power_half
    set x $x0
    foreach net $tracks {
        set half [expr {$net in {vdd vss} ? $power_half : $track_half}]
        set centre [expr {$x + $half}]
        set x [expr {$centre + $half + $track_pitch - 2 * $track_half}]
        if {![info exists reach($net)]} {
            error "track $net has no bus"
        }
        set ys {}
        foreach end $reach($net) {
            lassign $end layer y x1
            lappend ys $y
            switch $layer {
                metal2 {
                    rect metal2 [expr {$centre - $half - [um 0.2]}] [expr {$y - [um 0.22]}] $x1 [expr {$y + [um 0.22]}]
                    if {$net in {vdd vss}} {
                        for {set v [expr {$centre - $half + [um 0.3]}]} {$v < $centre + $half - [um 0.2]} {incr v [um 0.6]} {
                            via2 $v $y
                        }
                    } else {
                        via2 $centre $y
                    }
                }
                metal4 {
                    rect metal4 [expr {$centre - [um 0.8]}] [expr {$y - [um 0.5]}] $x1 [expr {$y + [um 0.5]}]
                    via3 $centre $y
                }
                metal5 {
                    rect metal5 [expr {$centre - [um 0.8]}] [expr {$y - [um 1]}] $x1 [expr {$y + [um 1]}]
                    via4 $centre $y
                    via3 $centre $y
                }
            }
        }
        set ys [lsort -integer $ys]
        set y1 [expr {[lindex $ys 0] - [um 1.0]}]
        rect metal3 [expr {$centre - $half}] $y1 [expr {$centre + $half}] [expr {[lindex $ys end] + [um 1.0]}]
        if {$net in $ports} {
            box values [expr {$centre - $half}] $y1 [expr {$centre + $half}] [expr {$y1 + [um 0.5]}]
            label $net c metal3
            port make [expr {[lsearch $ports $net] + 1}]
        }
        unset reach($net)
    }
    foreach net [array names reach] {
        if {[llength $reach($net)] > 1} {
            error "net $net has [llength $reach($net)] buses and no track"
        }
    }
    return $x
}

# floorplan, bottom to top: replica switches, mirror, output and comp stage
# with Rz and Rd, PMOS sources, input pair, n1 cascode, PMOS switches, MIM
# array
set ports {inp inn out vin vbp vbnc vbpc p1 p1b p1a p1ab p2 p2b vdd vss}
set tracks {vss vdd out c n1 tail d1 d2 z ar br vin inp vbp vbpc vbnc p1 p1b p1a p1ab p2 p2b inn}
set x_rows [um 32]
set y [um 0]

proc repeat {count slot} {
    return [lrepeat $count $slot]
}

# units of a and b in the order of a pattern of A and B
proc interleave {pattern a b} {
    set slots {}
    foreach unit [split $pattern ""] {
        lappend slots [expr {$unit eq "A" ? $a : $b}]
    }
    return $slots
}

lassign [row $x_rows $y [list {s1n p1 vin ar} {s3n p2 ar c} {s2n p1a br c}] {p vss}] x_end y
lassign [row $x_rows $y [list \
    {mirror/1 dummy vss} {mirror d2 vss x3} {mirror d2 vss x4} {mirror/1 dummy vss} gap \
    {mirrorc vbnc x3 d2} {mirrorc vbnc x4 n1}] \
    {p vss}] x_end y

# M6 and M6c, four units each, on one centroid with equal second moments
lassign [row $x_rows $y [concat \
    [list {output/1 dummy vss}] \
    [interleave ABBABAAB {output n1 vss out} {output n1 vss c}] \
    [list {output/1 dummy vss} gap] [repeat $rz_units {rz z c}] [list {rd out c}]] \
    {p vss}] x_end y

# five units each of M7 and M7c cannot be mirror-symmetric in one row, so
# this pattern puts M7c's centroid a fifth of a unit pitch right of M7's
# and gives both the same second moment about the row's centre
set tail [repeat 2 {unit vbp vdd tail}]
lassign [row $x_rows $y [concat \
    [list {unit/1 dummy vdd}] $tail \
    [interleave ABBAABBAAB {unit vbp vdd out} {unit vbp vdd c}] \
    $tail [list {unit/1 dummy vdd}]] \
    {n vdd}] x_end y
set pair {}
set fingers [expr {[lindex $size(pair) 3] / $pair_units}]
foreach unit [split [string repeat ABBA [expr {$pair_units / 2}]] ""] {
    lappend pair [expr {$unit eq "A" ? "pair/$fingers inp tail d1" : "pair/$fingers inn tail d2"}]
}
lassign [row $x_rows $y [concat [list {pair/1 dummy vdd}] $pair [list {pair/1 dummy vdd}]] \
    {n vdd} {inn tail}] x_end y

# M1c in a well of its own, tied to its source d1
lassign [row $x_rows $y [list {cascode vbpc d1 n1}] {n d1}] x_end y
lassign [row $x_rows $y [list \
    {s1p p1b vin ar} {s3p p2b ar c} {s2p p1ab br c} {gatecap br vdd vdd}] \
    {n vdd}] x_end y

# 25 Cc, 5 replica and 15 Cl units in rows of five; the rows put the
# centroid of every kind exactly on the centre row, with the replica on it
# and Cc and Cl around it
lassign [capacitors $x_rows [expr {$y + [um 3]}] CLCLRCCCL 5] x_end y
channel [um 1] $tracks $ports

gds write $out/amp_core.gds
quit -noprompt
