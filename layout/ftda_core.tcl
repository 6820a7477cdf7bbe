# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ftda_core.tcl
# writes build/layout/ftda_core.gds; all sizes in um on the 5 nm grid

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag]

proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

# the bank is drawn in its own coordinates, shifted by origin
set origin {0 0}

proc rect {layer x1 y1 x2 y2} {
    lassign $::origin ox oy
    box values [snap [expr {$x1 + $ox}]] [snap [expr {$y1 + $oy}]] [snap [expr {$x2 + $ox}]] [snap [expr {$y2 + $oy}]]
    paint $layer
}

# square of half-size h around x y
proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc label_on {layer x y text} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
    port make
}

# Via stacks. The metal around each cut reaches 0.05 past it along the wire and 0.01
# across it, so that a landing is no wider than the wire that it sits on. Wires turn
# at each level, so the first metal runs along and the next one across. A metal that
# only joins two cuts is a square of its minimum area.
proc via {from to x y {along h}} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level <= $to} {incr level} {
        set across [expr {$level == 1 ? 0.105 : 0.1}]
        lassign [expr {$along eq "h" ? [list 0.145 $across] : [list $across 0.145]}] hx hy
        if {$level > $from && $level < $to} {
            lassign {0.19 0.19} hx hy
        }
        rect [lindex $metals $level-1] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        if {$level < $to} {
            square via$level $x $y 0.1
        }
        set along [expr {$along eq "h" ? "v" : "h"}]
    }
}

# poly contact with its pad, and the metal over it
proc poly_contact {x y} {
    square poly $x $y 0.15
    square pc $x $y 0.08
}

# A chain is one diffusion strip: contact, gate, contact, gate, ... contact, centred on yc.
# Each gate is {w l}. Where a contact is taller than the gate beside it, the gate keeps
# 0.14 from the contact instead of 0.11, so that the dogbone clears the poly (Gat.d).
# chain_layout gives {contact centres} {gate left and right edges} {contact heights}.
proc chain_layout {x0 gates} {
    set count [llength $gates]
    set heights {}
    for {set i 0} {$i <= $count} {incr i} {
        set h 0.30
        foreach j [list [expr {$i - 1}] $i] {
            if {$j >= 0 && $j < $count} {
                set h [expr {max($h, [lindex $gates $j 0])}]
            }
        }
        lappend heights $h
    }
    set centres {}
    set edges {}
    set cx [expr {$x0 + 0.15}]
    for {set i 0} {$i < $count} {incr i} {
        lappend centres $cx
        lassign [lindex $gates $i] w l
        set gl [expr {$cx + 0.08 + ([lindex $heights $i] > $w + 0.001 ? 0.14 : 0.11)}]
        set gr [expr {$gl + $l}]
        lappend edges [list $gl $gr]
        set cx [expr {$gr + 0.08 + ([lindex $heights $i+1] > $w + 0.001 ? 0.14 : 0.11)}]
    }
    lappend centres $cx
    list $centres $edges $heights
}

proc chain {type x0 yc gates} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    lassign [chain_layout $x0 $gates] centres edges heights
    foreach cx $centres h $heights {
        rect $diff [expr {$cx - 0.15}] [expr {$yc - $h / 2}] [expr {$cx + 0.15}] [expr {$yc + $h / 2}]
    }
    foreach gate $gates left [lrange $centres 0 end-1] right [lrange $centres 1 end] edge $edges {
        set w [lindex $gate 0]
        set bottom [snap [expr {$yc - $w / 2}]]
        rect $diff $left $bottom $right [expr {$bottom + $w}]
        rect poly [lindex $edge 0] [expr {$bottom - 0.18}] [lindex $edge 1] [expr {$bottom + $w + 0.18}]
    }
    foreach cx $centres h $heights {
        rect $cont [expr {$cx - 0.08}] [expr {$yc - $h / 2 + 0.07}] [expr {$cx + 0.08}] [expr {$yc + $h / 2 - 0.07}]
    }
    list $centres $edges [lmap h $heights {expr {$h / 2}}]
}

# trim legs: mirror PMOS then switch PMOS, from trim_leg.sch
set leg_mirror {0.15 3.4}
set leg_switch {0.3 0.13}
set leg_nets {gate s r r}

# Legs are stacked top to bottom as A0 B0 B1 A1 A2 B2 B3 A3 ... A23 between two dummies.
# Every other leg is flipped, so that leg k of A and of B share one switch gate pad
# (trim_n k) and neighbours of one generator share one mirror gate pad.
set leg_switch_pitch 0.86
set leg_mirror_pitch 0.86
set leg_dummy_pitch 2.0

# A dummy has every terminal on one metal plate, tied to vdd by the rail.
proc dummy_leg {yc flipped} {
    global leg_mirror leg_switch
    lassign [chain p 0 $yc [list $leg_mirror $leg_switch]] centres edges
    set side [expr {$flipped ? -1 : 1}]
    set pads [list [lindex $edges 0] [expr {$yc + $side * ([lindex $leg_mirror 0] / 2 + 0.22)}] \
        [lindex $edges 1] [expr {$yc - $side * ([lindex $leg_switch 0] / 2 + 0.22)}]]
    foreach {edge y} $pads {
        lassign $edge left right
        set x [expr {($left + $right) / 2}]
        rect poly $left [expr {min($yc, $y)}] $right [expr {max($yc, $y)}]
        poly_contact $x $y
        rect m1 [expr {$x - 0.08}] [expr {min($yc, $y - 0.13)}] [expr {$x + 0.08}] [expr {max($yc, $y + 0.13)}]
    }
    rect m1 -0.85 [expr {$yc - 0.13}] [expr {[lindex $centres 2] + 0.11}] [expr {$yc + 0.13}]
}

# Draws both banks. The r tracks of A and B sit r_spread either side of x = 0 and the
# mirror gate tracks gate_spread either side of the middle of the mirror gates, so that
# they meet the columns of those nets with equal lengths. Trim lines run right to
# trim_end. Returns the places of the nets that the level above wires to, as {net x y}.
proc trim_bank {top r_spread gate_spread trim_end} {
    global leg_mirror leg_switch leg_nets leg_switch_pitch leg_mirror_pitch leg_dummy_pitch origin
    set order {a b b a}
    set count 48
    set places {}
    lassign [chain_layout 0 [list $leg_mirror $leg_switch]] centres edges
    lassign $centres vdd_x tail_x r_x
    lassign $edges mirror switch
    set r_track(a) [expr {$r_x + 0.75}]
    set r_track(b) [expr {$r_track(a) + 2 * $r_spread}]
    set ox [expr {-($r_track(a) + $r_track(b)) / 2}]
    set oy [expr {$top - $leg_dummy_pitch - 0.46}]
    set origin [list $ox $oy]
    set trim_end [expr {$trim_end - $ox}]
    set mirror_x [expr {([lindex $mirror 0] + [lindex $mirror 1]) / 2}]
    set switch_x [expr {([lindex $switch 0] + [lindex $switch 1]) / 2}]
    set gate_track(a) [expr {$mirror_x - $gate_spread}]
    set gate_track(b) [expr {$mirror_x + $gate_spread}]

    # leg rows
    set yc 0.0
    for {set i 0} {$i < $count} {incr i} {
        set y($i) $yc
        set yc [expr {$yc - ($i % 2 ? $leg_mirror_pitch : $leg_switch_pitch)}]
    }
    set last [expr {$count - 1}]
    set high [expr {$y(0) + $leg_dummy_pitch}]
    set low [expr {$y($last) - $leg_dummy_pitch}]
    dummy_leg $high 0
    dummy_leg $low 1
    for {set i 0} {$i < $count} {incr i} {
        chain p 0 $y($i) [list $leg_mirror $leg_switch]
        rect m1 [expr {$tail_x - 0.29}] [expr {$y($i) - 0.13}] [expr {$tail_x + 0.11}] [expr {$y($i) + 0.13}]
    }

    # r of each leg to its own track; A's stubs run on to B's track, so that both load alike
    for {set i 0} {$i < $count} {incr i} {
        set gen [lindex $order [expr {$i % 4}]]
        rect m1 [expr {$r_x - 0.11}] [expr {$y($i) - 0.13}] [expr {$r_track(b) + 0.145}] [expr {$y($i) + 0.13}]
        via 1 2 $r_track($gen) $y($i)
    }

    # switch pads, one for each trim line, between leg k of A and of B
    for {set i 0} {$i < $count} {incr i 2} {
        set k [expr {$i / 2}]
        set j [expr {$i + 1}]
        set mid [expr {($y($i) + $y($j)) / 2}]
        rect poly {*}[lindex $switch 0] $y($j) {*}[lindex $switch 1] $y($i)
        poly_contact $switch_x $mid
        rect m1 [expr {$switch_x - 0.13}] [expr {$mid - 0.08}] $trim_end [expr {$mid + 0.08}]
        lappend places [list trim_n$k [expr {$trim_end - 0.1 + $ox}] [expr {$mid + $oy}]]
    }

    # mirror pads, shared by neighbours of one generator, and one more at each end
    set pads {}
    for {set i 1} {$i < $last} {incr i 2} {
        set j [expr {$i + 1}]
        lappend pads [expr {($y($i) + $y($j)) / 2}] [list $y($i) $y($j)] [lindex $order [expr {$i % 4}]]
    }
    lappend pads [expr {$y(0) + $leg_mirror_pitch / 2}] $y(0) a
    lappend pads [expr {$y($last) - $leg_mirror_pitch / 2}] $y($last) a
    foreach {mid legs gen} $pads {
        set ends [list {*}$legs [expr {$mid - 0.15}] [expr {$mid + 0.15}]]
        rect poly [lindex $mirror 0] [tcl::mathfunc::min {*}$ends] [lindex $mirror 1] [tcl::mathfunc::max {*}$ends]
        poly_contact $gate_track($gen) $mid
        rect m1 [expr {$gate_track($gen) - 0.2}] [expr {$mid - 0.13}] [expr {$gate_track($gen) + 0.2}] [expr {$mid + 0.13}]
        via 1 2 $gate_track($gen) $mid
    }

    # tracks, which end at the top of the bank
    set gate_low [expr {$y($last) - $leg_mirror_pitch / 2 - 0.145}]
    foreach gen {a b} {
        set gate_top [expr {$high + ($gen eq "a" ? 0.8 : 0.3)}]
        rect m2 [expr {$gate_track($gen) - 0.1}] $gate_low [expr {$gate_track($gen) + 0.1}] [expr {$gate_top + 0.1}]
        rect m2 [expr {$r_track($gen) - 0.1}] [expr {$y($last) - 0.145}] [expr {$r_track($gen) + 0.1}] [expr {$y(0) + 0.4}]
        lappend places [list [net $gen [dict get $leg_nets gate]] [expr {$gate_track($gen) + $ox}] [expr {$gate_top + $oy}]]
        lappend places [list [net $gen [dict get $leg_nets r]] [expr {$r_track($gen) + $ox}] [expr {$y(0) + 0.255 + $oy}]]
    }

    # vdd rail over the sources, on an n tap that runs the height of the bank
    set rail_low [expr {$low - 0.13}]
    set rail_high [expr {$high + 0.13}]
    rect nsd -0.80 $rail_low -0.50 $rail_high
    rect nsc -0.73 [expr {$rail_low + 0.07}] -0.57 [expr {$rail_high - 0.07}]
    rect m1 -0.85 $rail_low [expr {$vdd_x + 0.11}] $rail_high
    rect nwell -1.05 [expr {$low - 0.46}] [expr {$r_x + 0.46}] [expr {$high + 0.46}]
    foreach end [list $low $high] {
        lappend places [list vdd [expr {-0.85 + $ox}] [expr {$end + $oy}]]
    }
    set origin {0 0}
    return $places
}

# generator devices from fog.sch: name type w l fingers drain gate source
set devices {
    M1  n 1.5  1    2 n1x  in1  vss
    M2  n 12   0.13 8 sd   r    n1x
    M3  p 0.5  0.13 1 sd   in1  vdd
    M4  p 0.5  0.13 1 sd   r    vdd
    M5  n 4    0.13 4 n2x  in2  vss
    M6  n 1.6  1    2 r    shi  n2x
    M7  n 0.33 4.5  2 r    vdd  n2x
    M8  p 0.5  0.13 1 r    in2  vdd
    M9  p 5    0.13 4 shin s    vdd
    M10 n 0.15 6    1 shin vdd  vss
    M11 p 0.5  0.13 2 shi  shin vdd
    M12 n 2    0.13 2 shi  shin vss
    M13 p 20   0.13 8 sd   s    vdd
    M14 p 0.15 3.4  1 r    s    vdd
    M15 n 1    0.13 1 sh_n s    vss
    M16 p 0.15 0.5  1 sh_n s    vdd
    M17 n 0.3  0.13 1 sh   sh_n vss
    M18 p 0.6  0.13 1 sh   sh_n vdd
    M19 n 0.3  0.13 1 r_n  r    vss
    M20 p 0.6  0.13 1 r_n  r    vdd
    M21 n 0.6  0.13 1 x_n  sh   xx1
    M22 n 0.6  0.13 1 xx1  r    vss
    M23 n 0.6  0.13 1 x_n  sh_n xx2
    M24 n 0.6  0.13 1 xx2  r_n  vss
    M25 p 1.2  0.13 1 xx3  sh_n vdd
    M26 p 1.2  0.13 1 x_n  r    xx3
    M27 p 1.2  0.13 1 xx4  sh   vdd
    M28 p 1.2  0.13 1 x_n  r_n  xx4
    M29 n 0.5  0.13 1 y_b  x_n  vss
    M30 p 1    0.13 1 y_b  x_n  vdd
    M31 n 1.5  0.13 1 y    y_b  vss
    M32 p 3    0.13 2 y    y_b  vdd
}

# Rows from the bottom up: the type, then the left half from its outer end to the centre.
# The right half is the mirror image. A device marked a or b is matched: each generator
# has half of its fingers in each half, so that the row reads A B B A for it. A device
# marked home sits whole in its own generator's half, A on the left and B on the right.
set rows {
    {n {M2 a} {M2 b}}
    {n {M1 a} {M5 a} {M5 b} {M1 b}}
    {n {M6 a} {M7 a} {M7 b} {M6 b}}
    {n {M19 home} {M17 home} {M15 home} {M10 home} {M12 a} {M12 b}}
    {n {M31 home} {M29 home} {M24 home} {M23 home} {M22 home} {M21 home}}
    {p {M20 home} {M18 home} {M16 home} {M14 home} {M8 home} {M4 home} {M3 home}}
    {p {M13 a} {M13 b}}
    {p {M9 a} {M11 a} {M11 b} {M9 b}}
    {p {M32 home} {M30 home} {M28 home} {M27 home} {M26 home} {M25 home}}
}

# vertical wires of the generator nets, A's left of the axis and B's right, nearest first
set column_nets {r s in1 in2 y shi shin n1x n2x sh sh_n r_n x_n y_b}

# fog B takes its inputs crossed, and sd is joined to s at this level
proc net {gen local} {
    if {$local in {vdd vss}} {
        return $local
    }
    set local [string map {sd s} $local]
    if {$gen eq "b" && $local in {in1 in2}} {
        return [dict get {in1 in2_b in2 in1_b} $local]
    }
    return ${local}_$gen
}

proc device {name} {
    global devices
    foreach {device type w l fingers drain gate source} $devices {
        if {$device eq $name} {
            return [list $type $w $l $fingers $drain $gate $source]
        }
    }
    error "no device $name"
}

proc unit_width {w l fingers} {
    lassign [chain_layout 0 [lrepeat $fingers [list $w $l]]] centres
    expr {[lindex $centres end] + 0.15}
}

# The units of one row, left to right: {device generator fingers mirrored width}.
# A dummy is the device "dummy" with the finger of its neighbour.
proc row_units {entries} {
    set left {}
    foreach entry $entries {
        lassign $entry name kind
        lassign [device $name] type w l fingers
        if {$kind eq "home"} {
            lappend left [list $name a $fingers $kind]
        } else {
            if {$fingers % 2} {
                error "$name has an odd number of fingers and can't be split A B B A"
            }
            lappend left [list $name $kind [expr {$fingers / 2}] $kind]
        }
    }
    set units {}
    foreach half {left right} {
        set list [expr {$half eq "left" ? $left : [lreverse $left]}]
        foreach entry $list {
            lassign $entry name gen fingers kind
            if {$half eq "right" && $kind eq "home"} {
                set gen b
            }
            lassign [device $name] type w l total
            set wf [expr {double($w) / $total}]
            lappend units [list $name $gen $fingers [expr {$half eq "right"}] $wf $l]
        }
    }
    lassign [lindex $units 0] name gen fingers mirrored wf l
    set dummy [list dummy - 1 0 $wf $l]
    list $dummy {*}$units [lreplace $dummy 3 3 1]
}

# contact and gate nets of a unit, as {contact nets} gate
proc unit_nets {unit rail} {
    lassign $unit name gen fingers mirrored
    if {$name eq "dummy"} {
        return [list [lrepeat [expr {$fingers + 1}] $rail] $rail]
    }
    lassign [device $name] type w l total drain gate source
    set contacts {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [net $gen [expr {$i % 2 ? $drain : $source}]]
    }
    if {$mirrored} {
        set contacts [lreverse $contacts]
    }
    list $contacts [net $gen $gate]
}

proc local_of {net} {
    if {$net in {vdd vss}} {
        return [list - $net]
    }
    foreach gen {a b} {
        foreach local $::column_nets {
            if {[net $gen $local] eq $net} {
                return [list $gen $local]
            }
        }
    }
    regexp {^(.*)_([ab])$} $net -> local gen
    list $gen $local
}

set track_pitch 0.44
set column_pitch 0.8

proc rank {local} {
    set k [lsearch $::column_nets $local]
    expr {$k < 0 ? 999 : $k}
}

# Tracks of a channel, nearest the devices first: supplies, then the pairs of nets that
# stay each on its own side of the axis, A on the left and B on the right of one track,
# then the pairs that cross it, on two tracks nested about the middle of the crossing
# group. That group lies between two guard tracks on the rail's net, so that A's track
# and B's see alike neighbours. Which of them lies nearer the devices is chosen net by
# net, to even out the count over the channels so far.
set nearer {}

proc assign_tracks {extents channel} {
    global nearer
    set supplies {}
    set shared {}
    set crossing {}
    dict for {key span} $extents {
        lassign $key which net
        if {$which ne $channel} {
            continue
        }
        lassign [local_of $net] gen local
        if {$gen eq "-"} {
            lappend supplies [list $net]
            continue
        }
        set a [net a $local]
        set b [net b $local]
        set alone [expr {![dict exists $extents [list $channel $a]] || ![dict exists $extents [list $channel $b]]}]
        if {!$alone && [lindex [dict get $extents [list $channel $a]] 1] < -0.31} {
            if {[list $a $b] ni $shared} {
                lappend shared [list $a $b]
            }
        } elseif {$local ni $crossing} {
            lappend crossing $local
        }
    }
    set by_rank {apply {{i j} {expr {[rank $i] != [rank $j] ? [rank $i] - [rank $j] : [string compare $i $j]}}}}
    set shared [lsort -command $by_rank -index 1 [lmap pair $shared {list $pair [lindex [local_of [lindex $pair 0]] 1]}]]
    set near {}
    set far {}
    foreach local [lsort -command $by_rank $crossing] {
        set first [expr {[dict exists $nearer $local] && [dict get $nearer $local] > 0 ? "b" : "a"}]
        set second [expr {$first eq "a" ? "b" : "a"}]
        dict incr nearer $local [expr {$first eq "a" ? 1 : -1}]
        foreach gen [list $first $second] list {near far} {
            if {[dict exists $extents [list $channel [net $gen $local]]]} {
                lappend $list [list [net $gen $local]]
            }
        }
    }
    set guarded [expr {[llength $near] ? [list guard {*}$near {*}[lreverse $far] guard] : {}}]
    concat [lsort $supplies] [lmap pair $shared {lindex $pair 0}] $guarded
}

# Plans a row from its bottom edge: places the units, finds the extent of each track and
# gives it a height, and returns a dict.
proc plan_row {type entries bottom} {
    global track_pitch
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set units [row_units $entries]
    set width [expr {([llength $units] - 1) * 0.6}]
    set high 0.30
    set low 999
    foreach unit $units {
        lassign $unit name gen fingers mirrored wf l
        set width [expr {$width + [unit_width $wf $l $fingers]}]
        set high [expr {max($high, $wf)}]
        set low [expr {min($low, max(0.30, $wf))}]
    }

    # units and pins
    set x [expr {-$width / 2}]
    set placed {}
    set pins {}
    foreach unit $units {
        lassign $unit name gen fingers mirrored wf l
        lassign [unit_nets $unit $rail] contacts gate
        lassign [chain_layout [snap $x] [lrepeat $fingers [list $wf $l]]] centres edges
        lappend placed [list $unit [snap $x] $contacts $gate]
        set x [expr {$x + [unit_width $wf $l $fingers] + 0.6}]
        foreach net $contacts cx $centres {
            if {$net ne $rail} {
                dict lappend pins [list sd $net] $cx
            }
        }
        if {$name ne "dummy"} {
            set gx [expr {([lindex $edges 0 0] + [lindex $edges end 1]) / 2}]
            dict lappend pins [list gates $gate] $gx
        }
    }

    # Each track reaches its pins and its column. The tracks of a pair of nets take the
    # union of their extents, mirrored, so that A and B carry the same length of wire.
    set extents {}
    dict for {key xs} $pins {
        lassign $key channel net
        set column [column_x $net]
        if {[lindex [local_of $net] 0] eq "-"} {
            lappend xs -$column $column
        } elseif {$column ne ""} {
            lappend xs $column
        }
        dict set extents $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set mirrored {}
    dict for {key span} $extents {
        lassign $key channel net
        lassign [local_of $net] gen local
        if {$gen ne "-"} {
            set other [list $channel [net [expr {$gen eq "a" ? "b" : "a"}] $local]]
            if {[dict exists $extents $other]} {
                lassign [dict get $extents $other] left right
                set span [list [expr {min([lindex $span 0], -$right)}] [expr {max([lindex $span 1], -$left)}]]
            }
        }
        lassign $span left right
        if {$right - $left < 0.45} {
            set middle [expr {($left + $right) / 2}]
            set span [list [expr {$middle - 0.225}] [expr {$middle + 0.225}]]
        }
        dict set mirrored $key $span
    }

    # tracks: the strips reach down to the first ones, which lie under the devices
    set sd_slots [assign_tracks $mirrored sd]
    set gate_slots [assign_tracks $mirrored gates]
    set rail_y [snap [expr {$bottom + 0.3}]]
    set count [llength $sd_slots]
    set yc [snap [expr {max($rail_y + 0.65 + $high / 2, $rail_y + 0.54 + ($count - 1) * $track_pitch + 0.165 - $low / 2)}]]
    set tracks {}
    set y [expr {$yc + $low / 2 - 0.165}]
    set guards {}
    foreach slot $sd_slots {
        foreach net $slot {
            if {$net eq "guard"} {
                lappend guards [snap $y]
            } else {
                dict set tracks [list sd $net] [snap $y]
            }
        }
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$yc + $high / 2 + 0.47 + 0.35}]
    foreach slot $gate_slots {
        foreach net $slot {
            if {$net eq "guard"} {
                lappend guards [snap $y]
            } else {
                dict set tracks [list gates $net] [snap $y]
            }
        }
        set y [expr {$y + $track_pitch}]
    }
    set top [snap [expr {$y - $track_pitch + 0.145 + 0.5}]]
    dict create type $type rail $rail units $placed width $width height $high \
        bottom $bottom rail_y $rail_y yc $yc tracks $tracks guards $guards extents $mirrored top $top
}

set column_start 0.4

# x of the vertical wire of a net, or "" for a net that stays in one channel
proc column_x {net} {
    global column_nets column_start column_pitch supply_x
    lassign [local_of $net] gen local
    if {$gen eq "-"} {
        return [dict get $supply_x $net]
    }
    set k [lsearch $column_nets $local]
    if {$k < 0} {
        return ""
    }
    expr {($gen eq "a" ? -1 : 1) * ($column_start + $k * $column_pitch)}
}

proc draw_unit {type x yc unit contacts gate rail row} {
    lassign $unit name gen fingers mirrored wf l
    lassign [chain $type $x $yc [lrepeat $fingers [list $wf $l]]] centres edges
    set h [expr {max(0.30, $wf)}]
    set ytop [expr {$yc + $h / 2}]
    set bar [expr {$ytop + 0.32}]
    set centers {}
    foreach edge $edges {
        lassign $edge gl gr
        rect poly $gl $yc $gr [expr {$ytop + 0.47}]
        lappend centers [expr {($gl + $gr) / 2}]
        poly_contact [lindex $centers end] $bar
    }
    set first [lindex $centers 0]
    set last [lindex $centers end]
    rect poly [expr {min($first - 0.15, [lindex $edges 0 0])}] [expr {$bar - 0.15}] \
        [expr {max($last + 0.15, [lindex $edges end 1])}] [expr {$bar + 0.15}]
    rect m1 [expr {$first - 0.08}] [expr {$bar - 0.13}] [expr {$last + 0.08}] [expr {$bar + 0.13}]

    # strips down to the rail or to a track
    set tracks [dict get $row tracks]
    foreach cx $centres net $contacts {
        set top [expr {$name eq "dummy" ? $bar + 0.13 : $ytop - 0.02}]
        if {$net eq $rail} {
            rect m1 [expr {$cx - 0.11}] [dict get $row rail_y] [expr {$cx + 0.11}] $top
        } else {
            set y [dict get $tracks [list sd $net]]
            rect m1 [expr {$cx - 0.11}] [expr {min($y - 0.145, $yc - $h / 2 + 0.02, $top - 0.41)}] [expr {$cx + 0.11}] $top
            via 1 2 $cx $y v
        }
    }

    # the gate up to its track, or a dummy's gate to its own strips
    if {$name eq "dummy"} {
        rect m1 [expr {[lindex $centres 0] - 0.11}] [expr {$bar - 0.13}] [expr {[lindex $centres end] + 0.11}] [expr {$bar + 0.13}]
    } else {
        set gx [expr {([lindex $edges 0 0] + [lindex $edges end 1]) / 2}]
        set y [dict get $tracks [list gates $gate]]
        rect m1 [expr {$gx - 0.11}] [expr {$bar - 0.13}] [expr {$gx + 0.11}] [expr {$y + 0.145}]
        via 1 2 $gx $y v
    }
}

proc draw_row {row} {
    global supply_x wiring
    set type [dict get $row type]
    set rail [dict get $row rail]
    set yc [dict get $row yc]
    set half [expr {[dict get $row width] / 2}]
    set outer [expr {[dict get $supply_x vdd] + 0.4}]

    # rail over a tap the width of the row, tied to the supply columns at both ends
    set ry [dict get $row rail_y]
    rect m1 -$outer [expr {$ry - 0.2}] $outer [expr {$ry + 0.2}]
    rect [expr {$type eq "n" ? "psd" : "nsd"}] -$half [expr {$ry - 0.15}] $half [expr {$ry + 0.15}]
    rect [expr {$type eq "n" ? "psc" : "nsc"}] [expr {0.07 - $half}] [expr {$ry - 0.08}] [expr {$half - 0.07}] [expr {$ry + 0.08}]
    foreach side {-1 1} {
        set x [expr {$side * [dict get $supply_x $rail]}]
        via 1 3 $x $ry h
        dict lappend wiring $rail [list $x $ry]
    }
    if {$type eq "p"} {
        rect nwell [expr {-$half - 0.31}] [expr {$ry - 0.46}] [expr {$half + 0.31}] [expr {$yc + [dict get $row height] / 2 + 0.31}]
    }

    foreach placed [dict get $row units] {
        lassign $placed unit x contacts gate
        draw_unit $type $x $yc $unit $contacts $gate $rail $row
    }

    # tracks, and the vias up to the columns
    set edge [dict get $supply_x $rail]
    foreach y [dict get $row guards] {
        rect m2 [expr {-$edge - 0.145}] [expr {$y - 0.1}] [expr {$edge + 0.145}] [expr {$y + 0.1}]
        foreach x [list -$edge $edge] {
            via 2 3 $x $y h
            dict lappend wiring $rail [list $x $y]
        }
    }
    dict for {key span} [dict get $row extents] {
        lassign $key channel net
        lassign $span left right
        set y [dict get $row tracks $key]
        rect m2 [expr {$left - 0.145}] [expr {$y - 0.1}] [expr {$right + 0.145}] [expr {$y + 0.1}]
        set column [column_x $net]
        if {$column eq ""} {
            continue
        }
        set xs [expr {[lindex [local_of $net] 0] eq "-" ? [list -$column $column] : [list $column]}]
        foreach x $xs {
            via 2 3 $x $y h
            dict lappend wiring $net [list $x $y]
        }
    }
}

# vertical wires, from the points gathered in wiring: net -> {x y} rows
proc draw_columns {} {
    global wiring
    dict for {net points} $wiring {
        set byx {}
        foreach point $points {
            dict lappend byx [lindex $point 0] [lindex $point 1]
        }
        dict for {x ys} $byx {
            if {[llength $ys] == 1} {
                lappend ys [expr {[lindex $ys 0] + 0.45}]
            }
            rect m3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
        }
    }
}

# capacitors from fog.sch: name w l top plate; the bottom plate is vss
set capacitors {
    C1 2    2    s
    C2 10.5 10.5 r
}

# One MIM unit of w by l centred on x y, with its top plate on TopMetal1. The Vmim cuts
# keep 0.36 inside the contact area, which is inset so that at least one fits. Returns
# the x of the edge of the plate that faces the axis.
proc mim_unit {x y w l} {
    set inset [snap [expr {min(0.2, (min($w, $l) - 1.24) / 2)}]]
    set px [expr {max($w / 2 - $inset, 0.82)}]
    set py [expr {max($l / 2 - $inset, 0.82)}]
    rect m5 [expr {$x - $w / 2 - 0.6}] [expr {$y - $l / 2 - 0.6}] [expr {$x + $w / 2 + 0.6}] [expr {$y + $l / 2 + 0.6}]
    rect mimcap [expr {$x - $w / 2}] [expr {$y - $l / 2}] [expr {$x + $w / 2}] [expr {$y + $l / 2}]
    rect m6 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect mimcc [expr {$x - $w / 2 + $inset}] [expr {$y - $l / 2 + $inset}] [expr {$x + $w / 2 - $inset}] [expr {$y + $l / 2 - $inset}]
    expr {$x > 0 ? $x - $px : $x + $px}
}

# A TopMetal1 tab from a plate edge to a TopVia1 on an island of Metal5, then Metal4,
# turning to run at link, to the column of the net.
proc mim_feed {edge y island link column} {
    set side [expr {$island > $edge ? 1 : -1}]
    rect m6 $edge [expr {$y - 0.82}] [expr {$island + $side * 0.82}] [expr {$y + 0.82}]
    square m5 $island $y 0.31
    square via5 $island $y 0.31
    via 4 5 $island $y v
    rect m4 [expr {$island - 0.1}] [expr {min($y, $link) - 0.1}] [expr {$island + 0.1}] [expr {max($y, $link) + 0.1}]
    rect m4 [expr {min($island, $column) - 0.1}] [expr {$link - 0.1}] [expr {max($island, $column) + 0.145}] [expr {$link + 0.1}]
    via 3 4 $column $link v
}

# The two halves of each generator's capacitor sit crosswise, A at top left and bottom
# right. Each half feeds its plate from the side of the axis; the top pair is a mirror
# image, and in the bottom pair the two feeds cross the axis on Metal4, one above the other.
# Returns the middle and top of the quad and the x of its outer edges.
proc mim_quad {local w l bottom} {
    global wiring
    set half [expr {$w * $l / 2.0}]
    set uw [expr {floor(sqrt($half) * 100) / 100}]
    set ul [expr {round($half / $uw * 100) / 100.0}]
    set gap 6.0
    set offset [expr {($uw + $gap) / 2}]
    set island 1.7
    set low [expr {$bottom + 0.6 + $ul / 2}]
    set high [expr {$low + $ul + $gap}]
    set feeds [list a -1 $high $high b 1 $high $high b -1 $low [expr {$low + 0.45}] a 1 $low [expr {$low - 0.45}]]
    foreach {gen sx y link} $feeds {
        set edge [mim_unit [expr {$sx * $offset}] $y $uw $ul]
        set column [column_x [net $gen $local]]
        mim_feed $edge $y [expr {$sx * $island}] $link $column
        dict lappend wiring [net $gen $local] [list $column $link]
    }
    set outer [expr {$offset + $uw / 2 + 0.6}]
    foreach sx {-1 1} {
        rect m5 [expr {$sx * $outer}] [expr {$low - $ul / 2 - 0.6}] [expr {$sx * ($outer - 1.0)}] [expr {$high + $ul / 2 + 0.6}]
    }
    list [expr {($low + $high) / 2}] [expr {$high + $ul / 2 + 0.6}] $outer
}

load ftda_core
set wiring {}
set planned {}
set bottom 0.0
set widest 0
foreach spec $rows {
    set width [expr {-0.6}]
    foreach unit [row_units [lrange $spec 1 end]] {
        lassign $unit name gen fingers mirrored wf l
        set width [expr {$width + [unit_width $wf $l $fingers] + 0.6}]
    }
    set widest [expr {max($widest, $width)}]
}
set supply_x [dict create vss [snap [expr {$widest / 2 + 1.0}]] vdd [snap [expr {$widest / 2 + 1.5}]]]

foreach spec $rows {
    set row [plan_row [lindex $spec 0] [lrange $spec 1 end] $bottom]
    lappend planned $row
    set bottom [dict get $row top]
}

set channels {}
foreach row $planned {
    foreach key [dict keys [dict get $row extents]] {
        dict incr channels [lindex $key 1]
    }
}
dict for {net count} $channels {
    if {$count > 1 && [column_x $net] eq ""} {
        error "$net runs in $count channels but has no column"
    }
}

foreach row $planned {
    draw_row $row
}

# trim banks below the rows
set bank [trim_bank -1.5 [expr {abs([column_x [net a r]])}] [expr {abs([column_x [net a [dict get $leg_nets gate]]])}] \
    [expr {[dict get $supply_x vdd] + 0.4}]]
foreach place $bank {
    lassign $place name x y
    if {[string match trim_n* $name]} {
        label_on m1 $x $y $name
    } elseif {$name eq "vdd"} {
        set column [expr {-[dict get $supply_x vdd]}]
        rect m1 $column [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        via 1 3 $column $y h
        dict lappend wiring vdd [list $column $y]
    } else {
        set column [column_x $name]
        rect m2 [expr {min($x, $column) - 0.1}] [expr {$y - 0.1}] [expr {max($x, $column) + 0.1}] [expr {$y + 0.1}]
        via 2 3 $column $y h
        dict lappend wiring $name [list $column $y]
    }
}

# capacitors over the rows, R's quad below S's
set quad_bottom 6.0
foreach {name w l local} [lsort -stride 4 -index 1 -real -decreasing $capacitors] {
    lassign [mim_quad $local $w $l $quad_bottom] middle top outer
    foreach side {-1 1} {
        set column [expr {$side * [dict get $supply_x vss]}]
        rect m5 [expr {min($side * $outer, $column) - 0.3}] [expr {$middle - 0.5}] [expr {max($side * $outer, $column) + 0.3}] [expr {$middle + 0.5}]
        via 3 5 $column $middle v
        dict lappend wiring vss [list $column $middle]
    }
    set quad_bottom [expr {$top + 2.0}]
}

draw_columns

# ports on the columns, at their top ends
foreach name {in1_a in2_a in1_b in2_b y_a y_b r_a s_a r_b s_b vdd vss} {
    set points [dict get $wiring $name]
    set top [lindex [lsort -real -index 1 $points] end]
    label_on m3 [lindex $top 0] [lindex $top 1] $name
}

gds write ftda_core.gds
quit -noprompt
