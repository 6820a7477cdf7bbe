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

# The banks are drawn in their own coordinates, shifted by origin. B's half of the core
# is A's half turned about the origin, drawn by the same code with turned set.
set origin {0 0}
set turned 0

proc rect {layer x1 y1 x2 y2} {
    lassign $::origin ox oy
    set box [lmap value [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]] {snap $value}]
    if {$::turned} {
        set box [lmap value [list [lindex $box 2] [lindex $box 3] [lindex $box 0] [lindex $box 1]] {expr {-$value}}]
    }
    box values {*}$box
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    lassign $::origin ox oy
    set box [lmap value [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]] {snap $value}]
    if {$::turned} {
        set box [lmap value [list [lindex $box 2] [lindex $box 3] [lindex $box 0] [lindex $box 1]] {expr {-$value}}]
    }
    box values {*}$box
    erase $layer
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

# Sizes come from the netlists that xschem writes, so that a resize needs no edit here.
# Continuation lines are joined first. Values are read in um.
proc read_subckt {path cell} {
    set file [open $path]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    set elements {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside [expr {[lindex $words 1] eq $cell}]}
            .ends {set inside 0}
            x* {
                if {$inside} {
                    set params {}
                    set nets {}
                    foreach word [lrange $words 1 end] {
                        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                            dict set params [string tolower $key] $value
                        } else {
                            lappend nets $word
                        }
                    }
                    lappend elements [list [string range [lindex $words 0] 1 end] [lrange $nets 0 end-1] [lindex $nets end] $params]
                }
            }
        }
    }
    if {![llength $elements]} {
        error "no subcircuit $cell in $path"
    }
    return $elements
}

proc micron {value} {
    if {![regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)u$} [string tolower $value] -> number]} {
        error "can't read $value as um"
    }
    expr {double($number)}
}

# trim legs: mirror PMOS on k, then switch PMOS on en_n
foreach element [read_subckt [file join $root build xschem trim_leg.spice] trim_leg] {
    lassign $element name nets model params
    set size [list [micron [dict get $params w]] [micron [dict get $params l]]]
    switch [lindex $nets 1] {
        k {set leg_mirror $size}
        en_n {set leg_switch $size}
        default {error "trim_leg: unexpected device $name"}
    }
}
set leg_nets {gate k r r}

# Each half of the core holds 24 legs, stacked top to bottom as A B B A ... A between two
# dummies. Every other leg is flipped, so that leg k of A and of B share one switch gate
# pad (trim_n k) and neighbours of one generator share one mirror gate pad.
# Pitches follow the leg sizes: a pad keeps 0.14 of contact to diffusion space, across a
# switch pad the end caps of the mirror gates of A and of B keep 0.25 from a poly strip on
# vdd between them, and a dummy keeps its end cap 0.265 from the end pad of the first leg.
# The strip is there because the facing end caps alone coupled k_a to k_b by some 4 fF.
set leg_half [expr {max(0.30, [lindex $leg_mirror 0], [lindex $leg_switch 0]) / 2}]
set leg_mirror_pitch [snap [expr {max(0.86, 2 * ($leg_half + 0.22))}]]
set leg_switch_pitch [snap [expr {max($leg_mirror_pitch + 0.04, [lindex $leg_mirror 0] + 0.36 + 0.13 + 0.5)}]]
set leg_dummy_pitch [snap [expr {$leg_mirror_pitch / 2 + 0.595 + [lindex $leg_mirror 0] / 2}]]

# A dummy has every terminal on one metal plate, tied to vdd by the rail.
proc dummy_leg {yc flipped} {
    global leg_mirror leg_switch leg_half
    lassign [chain p 0 $yc [list $leg_mirror $leg_switch]] centres edges
    set side [expr {$flipped ? -1 : 1}]
    set pads [list [lindex $edges 0] [expr {$yc + $side * ($leg_half + 0.22)}] \
        [lindex $edges 1] [expr {$yc - $side * ($leg_half + 0.22)}]]
    foreach {edge y} $pads {
        lassign $edge left right
        set x [expr {($left + $right) / 2}]
        rect poly $left [expr {min($yc, $y)}] $right [expr {max($yc, $y)}]
        poly_contact $x $y
        rect m1 [expr {$x - 0.08}] [expr {min($yc, $y - 0.13)}] [expr {$x + 0.08}] [expr {max($yc, $y + 0.13)}]
    }
    set plate [expr {max(0.13, $leg_half - 0.07)}]
    rect m1 -0.85 [expr {$yc - $plate}] [expr {[lindex $centres 2] + 0.11}] [expr {$yc + $plate}]
}

# Draws the legs of one half with its lowest edge at bottom, its r tracks at the x of the
# columns of r and its even trim lines running right to trim_end. The turned half holds
# the odd ones, so that at every even code the legs that are on sit point-symmetric.
# Returns the places where the level above wires to it, as {net x y}.
proc bank_half {bottom trim_end} {
    global leg_mirror leg_switch leg_nets leg_switch_pitch leg_mirror_pitch leg_dummy_pitch leg_half origin
    set order {a b b a}
    set count 24
    set places {}
    lassign [chain_layout 0 [list $leg_mirror $leg_switch]] centres edges heights
    lassign $centres vdd_x tail_x r_x
    # The Metal1 over the tail contact stays under 1 um long, because a wide strip any
    # longer needs 0.22 um to the r contact beside it (M1.e).
    set tail_half [expr {max(0.25, min(0.49, [lindex $heights 1] / 2 - 0.02))}]
    lassign $edges mirror switch
    set hop [expr {$r_x + 0.35}]
    set guard [expr {$hop + 0.5}]
    set r_track(a) [expr {$guard + 0.55}]
    set r_track(b) $r_track(a)
    set ox [expr {[column_x [net a [dict get $leg_nets r]]] - $r_track(a)}]
    set mirror_x [expr {([lindex $mirror 0] + [lindex $mirror 1]) / 2}]
    set switch_x [expr {([lindex $switch 0] + [lindex $switch 1]) / 2}]
    set reach [expr {min(0.85, [lindex $leg_mirror 1] / 2 - 0.4)}]
    set gate_track(a) [expr {$mirror_x - $reach}]
    set gate_track(b) [expr {$mirror_x + $reach}]

    # leg rows, in the bank's own coordinates from the first leg down
    set yc 0.0
    for {set i 0} {$i < $count} {incr i} {
        set y($i) $yc
        set yc [expr {$yc - ($i % 2 ? $leg_mirror_pitch : $leg_switch_pitch)}]
    }
    set last [expr {$count - 1}]
    set high [expr {$y(0) + $leg_dummy_pitch}]
    set low [expr {$y($last) - $leg_dummy_pitch}]
    set oy [expr {$bottom - $low + 0.9}]
    set origin [list $ox $oy]
    dummy_leg $high 0
    dummy_leg $low 1
    for {set i 0} {$i < $count} {incr i} {
        chain p 0 $y($i) [list $leg_mirror $leg_switch]
        rect m1 [expr {$tail_x - 0.11}] [expr {$y($i) - $tail_half}] [expr {$tail_x + 0.11}] [expr {$y($i) + $tail_half}]
    }

    # r of each leg to its own track
    set hops {}
    for {set i 0} {$i < $count} {incr i} {
        set gen [lindex $order [expr {$i % 4}]]
        if {$gen eq "a"} {
            rect m1 [expr {$r_x - 0.11}] [expr {$y($i) - 0.13}] [expr {$r_track(a) + 0.145}] [expr {$y($i) + 0.13}]
            via 1 2 $r_track(a) $y($i)
        } else {
            rect m1 [expr {$r_x - 0.11}] [expr {$y($i) - 0.13}] [expr {$hop + 0.145}] [expr {$y($i) + 0.13}]
            via 1 4 $hop $y($i)
            lappend hops $i
            rect m4 [expr {$hop - 0.1}] [expr {$y($i) - 0.1}] [expr {$r_track(b) + 0.1}] [expr {$y($i) + 0.1}]
        }
    }

    # switch pads, one for each trim line, between leg k of A and of B
    set trim_end [expr {$trim_end - $ox}]
    for {set i 0} {$i < $count} {incr i 2} {
        set j [expr {$i + 1}]
        set mid [expr {($y($i) + $y($j)) / 2}]
        rect poly {*}[lindex $switch 0] $y($j) {*}[lindex $switch 1] $y($i)
        poly_contact $switch_x $mid
        rect m1 [expr {$switch_x - 0.13}] [expr {$mid - 0.08}] $trim_end [expr {$mid + 0.08}]
        rect poly -0.345 [expr {$mid - 0.115}] [expr {[lindex $switch 0] - 0.3}] [expr {$mid + 0.115}]
        rect m1 [expr {$vdd_x + 0.11}] [expr {$mid - 0.3}] [expr {[lindex $mirror 1] - 0.15}] [expr {$mid + 0.3}]
        lappend places [list trim_n$i [expr {$trim_end - 0.1 + $ox}] [expr {$mid + $oy}]]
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

    # A's tracks leave the bank below its lowest dummy, towards the rows, and B's above its
    # highest, towards the outer columns. B's legs hop up to Metal4 beside their r contact
    # and reach their r track, which runs over A's, across the vdd shields below.
    set gate_high [expr {$y(0) + $leg_mirror_pitch / 2 + 0.145}]
    set gate_low(b) $y(0)
    for {set i 1} {$i < $last} {incr i 2} {
        if {[lindex $order [expr {$i % 4}]] eq "b"} {
            set gate_low(b) [expr {min($gate_low(b), ($y($i) + $y([expr {$i + 1}])) / 2)}]
        }
    }
    set r_out [expr {$low - 0.8}]
    set k_out [expr {$low - 1.1}]
    rect m2 [expr {$gate_track(a) - 0.1}] [expr {$k_out - 0.1}] [expr {$gate_track(a) + 0.1}] $gate_high
    rect m2 [expr {$r_track(a) - 0.1}] [expr {$r_out - 0.1}] [expr {$r_track(a) + 0.1}] [expr {$y(0) + 0.145}]
    lappend places [list [net a [dict get $leg_nets gate]] [expr {$gate_track(a) + $ox}] [expr {$k_out + $oy}]]
    lappend places [list [net a [dict get $leg_nets r]] [expr {$r_track(a) + $ox}] [expr {$r_out + $oy}]]

    set k_top [expr {$high + 1.0}]
    set r_top [expr {$high + 1.5}]
    rect m2 [expr {$gate_track(b) - 0.1}] [expr {$gate_low(b) - 0.145}] [expr {$gate_track(b) + 0.1}] [expr {$k_top + 0.1}]
    rect m4 [expr {$r_track(b) - 0.1}] [expr {$y($last) - 0.1}] [expr {$r_track(b) + 0.1}] [expr {$r_top + 0.1}]
    lappend places [list [net b [dict get $leg_nets gate]] [expr {$gate_track(b) + $ox}] [expr {$k_top + $oy}]]
    lappend places [list [net b [dict get $leg_nets r]] [expr {$r_track(b) + $ox}] [expr {$r_top + $oy}]]

    # poly strips between facing mirror gates, on a spine tied to the rail
    rect poly -0.345 [expr {$low - 0.15}] -0.215 [expr {$high + 0.15}]
    foreach end [list $low $high] {
        square poly -0.28 $end 0.15
        square pc -0.28 $end 0.08
    }

    # Metal2 strips between the tracks, and Metal1 on vdd over the mirror gates but for
    # their own pads. The mirror gates of A and of B coupled k_a to k_b by 0.05 fF in each
    # bank under Metal1 that covered only the other generator's track. The end pads, next
    # to the dummies' own pads, keep that narrower cover.
    set strip [expr {max(0.1, $reach - 0.36)}]
    rect m2 [expr {$mirror_x - $strip}] [expr {$low - 0.145}] [expr {$mirror_x + $strip}] [expr {$high + 0.145}]
    rect m2 [expr {$guard - 0.1}] [expr {$low - 0.145}] [expr {$guard + 0.1}] [expr {$high + 0.145}]
    set cap [expr {[lindex $leg_mirror 0] / 2 + 0.18}]
    foreach {mid legs gen} $pads {
        set ends [list [expr {[tcl::mathfunc::min {*}$legs] - $cap}] [expr {[tcl::mathfunc::max {*}$legs] + $cap}] [expr {$mid - 0.15}] [expr {$mid + 0.15}]]
        set low_y [expr {[tcl::mathfunc::min {*}$ends] - 0.05}]
        set high_y [expr {[tcl::mathfunc::max {*}$ends] + 0.05}]
        if {[llength $legs] == 1} {
            set other [expr {$gen eq "a" ? "b" : "a"}]
            set x [list $gate_track($other) $mirror_x]
            rect m1 [expr {[tcl::mathfunc::min {*}$x] - ($gen eq "a" ? 0.2 : 0.3)}] $low_y \
                [expr {[tcl::mathfunc::max {*}$x] + ($gen eq "a" ? 0.3 : 0.2)}] $high_y
        } else {
            set left [expr {$vdd_x + 0.11}]
            set right [expr {[lindex $mirror 1] - 0.15}]
            set hole_left [expr {$gate_track($gen) - 0.38}]
            set hole_right [expr {$gate_track($gen) + 0.38}]
            if {$hole_left - $left < 0.3} {
                set hole_left $left
            }
            if {$right - $hole_right < 0.3} {
                set hole_right $right
            }
            if {$hole_left > $left} {
                rect m1 $left $low_y $hole_left $high_y
            }
            if {$right > $hole_right} {
                rect m1 $hole_right $low_y $right $high_y
            }
            foreach {from to} [list $low_y [expr {$mid - 0.31}] [expr {$mid + 0.31}] $high_y] {
                if {$to - $from >= 0.3} {
                    rect m1 $hole_left $from $hole_right $to
                }
            }
        }
        via 1 2 $mirror_x $mid
    }

    # Metal3 over the bank, open only around B's hops
    rect m3 -0.85 [expr {$low - 0.19}] [expr {$hop - 0.4}] [expr {$high + 0.19}]
    rect m3 [expr {$guard - 0.1}] [expr {$low - 0.19}] [expr {$r_track(a) + 0.3}] [expr {$high + 0.19}]
    for {set i 0} {$i < $count} {incr i} {
        if {$i ni $hops} {
            rect m3 [expr {$hop - 0.4}] [expr {$y($i) - 0.3}] [expr {$guard - 0.1}] [expr {$y($i) + 0.3}]
        }
    }

    # ties to the dummy plates
    foreach end [list $low $high] {
        rect m1 [expr {$r_x}] [expr {$end - 0.13}] [expr {$hop + 0.19}] [expr {$end + 0.13}]
        via 1 3 $hop $end
        rect m2 [expr {$hop - 0.19}] [expr {$end - 0.19}] [expr {$guard}] [expr {$end + 0.19}]
        rect m3 [expr {$hop - 0.19}] [expr {$end - 0.19}] [expr {$r_track(a)}] [expr {$end + 0.19}]
        via 1 2 $mirror_x $end
    }

    # vdd rail over the sources, on an n tap that runs the height of the bank
    set rail_low [expr {$low - 0.13}]
    set rail_high [expr {$high + 0.13}]
    rect nsd -0.80 $rail_low -0.50 $rail_high
    rect nsc -0.73 [expr {$rail_low + 0.07}] -0.57 [expr {$rail_high - 0.07}]
    rect m1 -0.85 $rail_low [expr {$vdd_x + 0.11}] $rail_high
    set margin [expr {max(0.46, $leg_half + 0.35)}]
    rect nwell -1.05 [expr {$low - $margin}] [expr {$r_x + 0.46}] [expr {$high + $margin}]
    foreach end [list $low $high] {
        lappend places [list vdd [expr {-0.85 + $ox}] [expr {$end + $oy}]]
    }
    set origin {0 0}
    lappend places [list top 0 [expr {$high + 0.46 + $oy}]]
    return $places
}

# Generator devices from fog.spice, as name {type w l count drain gate source}. Instances
# that differ only in a last letter a to d are the units of one device, so w is a unit's.
# Where such instances differ in their nets, as in a series stack, each is a device of its
# own under its full name, and stacks lists them under the shared name.
set capacitors {}
set instances {}
foreach element [read_subckt [file join $root build xschem fog.spice] fog] {
    lassign $element name nets model params
    switch -glob -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign $nets drain gate source
            set group [expr {[regexp {^(.*[A-Z0-9])[a-d]$} $name -> stem] ? $stem : $name}]
            dict lappend instances $group [list $name [list [string index $model 8] [micron [dict get $params w]] [micron [dict get $params l]] 1 $drain $gate $source]]
        }
        cap_cmim {
            if {[lindex $nets 1] ne "vss"} {
                error "$name: only MIMs to vss are drawn"
            }
            lappend capacitors $name [micron [dict get $params w]] [micron [dict get $params l]] [lindex $nets 0]
        }
        cparasitic {}
        default {error "fog: no drawing for $name ($model)"}
    }
}
set devices {}
set stacks {}
dict for {group members} $instances {
    set entries [lsort -unique [lmap member $members {lindex $member 1}]]
    if {[llength $entries] == 1} {
        dict set devices $group [lreplace [lindex $entries 0] 3 3 [llength $members]]
    } else {
        foreach member [lsort -index 0 $members] {
            dict set devices {*}$member
            dict lappend stacks $group [lindex $member 0]
        }
    }
}

# Rows of A's half from the axis outwards; B's half is the same turned about the origin.
# Each entry is a device and its arrangement:
#   home   A's whole device here, B's in the turned copy, point-symmetric with it
#   ab     half of each generator's device here as A B
#   abba   a quarter of each generator's device in each of A B B A
#   right  a quarter of each generator's device here, A's right of the axis and B's left
#   left   the same with A's left of the axis and B's right
# A stack of four instances in right and left is spread whole instead: the first two in
# the row right, as A's and B's unit, and the last two in the row left.
# abba, and right with left in another row, leave each generator four units around the
# origin once the half is turned, so that a linear gradient along either axis cancels
# between them. A device may be followed by flip, which puts the drain first.
# The devices whose nets are all static and that set I_s (keeper diode and reference, the
# narrow branch's long device) lie in quarters, right and left, in a band of rows beyond
# the others. Each side of such a row holds one generator, so no track of one passes a
# device of the other. The other devices are home, those whose mismatch moves the timing
# most nearest the axis, because the offset that a gradient leaves in a point-symmetric
# pair grows with their distance from it. The C-PMOS and the end-point inverter are on r,
# so they stay home in the first rows: drawn in the band they doubled the wiring on r and
# on rl and cut the gradient's offset no further. MKD only decouples k, so it stays home on
# a row of its own.
set arrangements {
    home {parts 1 order a}
    ab {parts 2 order {a b}}
    abba {parts 4 order {a b b a}}
    right {parts 4 order {b a}}
    left {parts 4 order {a b}}
}
set rows {
    {p {MEP home} {MGQ home} {MGP home} {MD1P home} {MD2P home}}
    {n {MEN home} {MGN home} {MD2N home} {MGR home} {MD1N home}}
    {n {MWF home} {MWS home} {MW home} {MNS home}}
    {n {MHN home} {MHS home} {MNR home} {MNI home} {MQN home}}
    {p {MC home} {MHR home} {MHI home} {MPR home} {MPI home} {MB home} {MPW home}}
    {n {MX1 home} {MX3 home} {MX5 home} {MX7 home} {MX8 home} {MX9 home} {MX10 home} {MO1 home} {MO3 home}}
    {p {MX2 home} {MX4 home} {MX6 home} {MX11 home} {MX12 home} {MX13 home} {MX14 home} {MO2 home} {MO4 home}}
    {n {MNN right}}
    {p {MK right}}
    {n {MKR right}}
    {n {MKR left}}
    {p {MK left}}
    {n {MNN left}}
    {p {MKD home} {MQP home}}
    {n {MKS home}}
}

# the MIM row is drawn over the rows from the one that holds this device
set mim_over MHN

# Fingers of one unit: up to 2 um wide, or 4 um where l is 1 um or more, and on a 10 nm
# grid, so that both edges of a finger centred on the grid lie on it. MKD is a MOS
# capacitor and stays one square gate.
set single_finger {MKD}
proc finger_count {name w l} {
    if {$name in $::single_finger} {
        return 1
    }
    set widest [expr {$l >= 1 ? 4.0 : 2.0}]
    set fingers [expr {max(1, int(ceil($w / $widest - 1e-6)))}]
    while {abs(round($w / $fingers * 100) / 100.0 * $fingers - $w) > 1e-6} {
        incr fingers
    }
    return $fingers
}

# Vertical wires of the generator nets, nearest the axis first: A's right of x = 0 and
# B's left of it. k and r come first, so that the bank sits on the axis, and the free
# places (-) keep r away from k, nn and s. Nets of the band cross the axis, so k, nn and
# rl, which a band may hold, lie near it.
set column_nets {k - r - nn - rl - s in1 in2 shi dn d1 ng rh nx nw x1 sh sh_n rh_n x_n y_b y nh q}

# Other nets of the band, such as the inner nodes of a stack, also cross the axis and
# take places right after rl.
set extra {}
foreach spec $rows {
    foreach entry [lrange $spec 1 end] {
        lassign $entry name kind
        if {$kind eq "home"} {
            continue
        }
        foreach member [expr {[dict exists $stacks $name] ? [dict get $stacks $name] : [list $name]}] {
            foreach net [lrange [dict get $devices $member] 4 6] {
                if {$net ni [list {*}$column_nets vdd vss {*}$extra]} {
                    lappend extra $net
                }
            }
        }
    }
}
set column_nets [linsert $column_nets [expr {[lsearch $column_nets rl] + 1}] {*}$extra]
set column_start 0.8
set column_pitch 0.6
set track_pitch 0.44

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

# x of the vertical wire of a net, or "" for a net that needs none; supplies have one at
# each side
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
    expr {($gen eq "a" ? 1 : -1) * ($column_start + $k * $column_pitch)}
}

proc device {name} {
    if {![dict exists $::devices $name]} {
        error "no device $name"
    }
    dict get $::devices $name
}

proc unit_width {w l fingers} {
    lassign [chain_layout 0 [lrepeat $fingers [list $w $l]]] centres
    expr {[lindex $centres end] + 0.15}
}

# The units of one row, left to right, as {device generator fingers finger_width l
# flipped}. A row that holds units of both generators gets a dummy at each end that
# copies the finger of its neighbour.
proc row_units {entries} {
    set units {}
    foreach entry $entries {
        lassign $entry name kind flip
        if {[dict exists $::stacks $name]} {
            set members [dict get $::stacks $name]
            if {$kind ni {left right} || [llength $members] != 4} {
                error "$name: a stack is drawn only as four instances right and left"
            }
            set first [expr {$kind eq "right" ? 0 : 2}]
            foreach gen [dict get $::arrangements $kind order] {
                set member [lindex $members [expr {$first + ($gen eq "b")}]]
                lassign [device $member] type w l
                set fingers [finger_count $member $w $l]
                lappend units [list $member $gen $fingers [expr {$w / $fingers}] $l [expr {$flip ne ""}]]
            }
            set sides 1
            continue
        }
        lassign [device $name] type w l count
        set parts [dict get $::arrangements $kind parts]
        if {$count % $parts == 0} {
            set per_instance [finger_count $name $w $l]
            set fingers [expr {$count / $parts * $per_instance}]
            set wf [expr {$w / $per_instance}]
        } else {
            # A device with fewer instances than parts is cut into parallel units of equal
            # width on the 10 nm grid, which LVS merges back within its 1 %.
            set unit_w [expr {round($w * $count / $parts * 100) / 100.0}]
            if {abs($unit_w * $parts - $w * $count) > 0.01 * $w * $count} {
                error "$name can't be cut into $parts units within 1 %"
            }
            set fingers [finger_count $name $unit_w $l]
            set wf [expr {$unit_w / $fingers}]
        }
        foreach gen [dict get $::arrangements $kind order] {
            lappend units [list $name $gen $fingers $wf $l [expr {$flip ne ""}]]
        }
        set sides [expr {$kind in {left right}}]
    }
    if {[lsearch -index 1 $units b] < 0} {
        return $units
    }
    if {!$sides} {
        return [list [dummy_beside [lindex $units 0]] {*}$units [dummy_beside [lindex $units end]]]
    }

    # Each side holds the units of one generator, in the order of the entries outwards
    # from the axis, so that rows right and left mirror each other. The columns that cross
    # the axis pass through a gap between the sides, with a dummy at each side of it.
    set first [lindex $units 0 1]
    set left [lreverse [lsearch -all -inline -index 1 $units $first]]
    set right [lsearch -all -inline -index 1 -not $units $first]
    list [dummy_beside [lindex $left 0]] {*}$left [dummy_beside [lindex $left end]] gap \
        [dummy_beside [lindex $right 0]] {*}$right [dummy_beside [lindex $right end]]
}

# a dummy next to a long gate is 1 um long, to keep the row narrow
proc dummy_beside {unit} {
    list dummy - 1 [lindex $unit 3] [expr {min(1.0, [lindex $unit 4])}] 0
}

# Left edges of the units of a row, its width and the inner edge of its gap. A row
# without a gap is centred on the axis. A row with one keeps its devices 0.6 clear of
# the outermost column that crosses the axis.
proc row_places {units rail} {
    set gap [lsearch -exact $units gap]
    if {$gap < 0} {
        set parts [list $units]
    } else {
        set parts [list [lrange $units 0 [expr {$gap - 1}]] [lrange $units [expr {$gap + 1}] end]]
    }
    set widths {}
    foreach part $parts {
        set width -0.6
        foreach unit $part {
            lassign $unit name gen fingers wf l
            set width [expr {$width + [unit_width $wf $l $fingers] + 0.6}]
        }
        lappend widths $width
    }
    set inner 0
    if {$gap < 0} {
        set starts [list [expr {-[lindex $widths 0] / 2}]]
        set width [lindex $widths 0]
    } else {
        set inner [expr {$::crossing_reach + 0.7}]
        set starts [list [expr {-$inner - [lindex $widths 0]}] $inner]
        set width [expr {2 * ($inner + max([lindex $widths 0], [lindex $widths 1]))}]
    }
    set xs {}
    foreach part $parts start $starts {
        set x $start
        foreach unit $part {
            lassign $unit name gen fingers wf l
            lappend xs $x
            set x [expr {$x + [unit_width $wf $l $fingers] + 0.6}]
        }
    }
    list $xs $width $inner
}

# contact and gate nets of a unit, as {contact nets} gate
proc unit_nets {unit rail} {
    lassign $unit name gen fingers wf l flipped
    if {$name eq "dummy"} {
        return [list [lrepeat [expr {$fingers + 1}] $rail] $rail]
    }
    lassign [device $name] type w l count drain gate source
    set contacts {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [net $gen [expr {$i % 2 ? $drain : $source}]]
    }
    if {$flipped} {
        set contacts [lreverse $contacts]
    }
    list $contacts [net $gen $gate]
}

# Tracks of a channel by the left edge first: each net takes the first track, nearest
# the devices, on which it fits after the nets already there. In a row that holds both
# generators A's tracks come first, then a shield on the rail the width of the row, then
# B's.
proc assign_tracks {extents channel shield} {
    set groups {a {} b {} - {}}
    dict for {key span} $extents {
        if {[lindex $key 0] eq $channel && [lindex $key 1] ne $shield} {
            dict lappend groups [lindex [local_of [lindex $key 1]] 0] [list [lindex $key 1] {*}$span]
        }
    }
    if {![dict exists $extents [list $channel $shield]]} {
        return [pack_tracks [concat {*}[dict values $groups]]]
    }
    set slots [pack_tracks [concat [dict get $groups a] [dict get $groups -]]]
    lappend slots [list $shield]
    concat $slots [pack_tracks [dict get $groups b]]
}

proc pack_tracks {spans} {
    set slots {}
    set ends {}
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net left right
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $left - 0.5} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend slots [list $net]
            lappend ends $right
        } else {
            lset slots $k [list {*}[lindex $slots $k] $net]
            lset ends $k $right
        }
    }
    return $slots
}

# Plans a row from its bottom edge: places the units, finds the extent of each track and
# gives it a height, and returns a dict.
proc plan_row {type entries bottom} {
    global track_pitch
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set units [lsearch -all -inline -exact -not [row_units $entries] gap]
    lassign [row_places [row_units $entries] $rail] xs width inner
    set high 0.30
    set low 999
    foreach unit $units {
        lassign $unit name gen fingers wf l
        set high [expr {max($high, $wf)}]
        set low [expr {min($low, max(0.30, $wf))}]
    }

    # units and pins
    set placed {}
    set pins {}
    foreach unit $units x $xs {
        lassign $unit name gen fingers wf l
        lassign [unit_nets $unit $rail] contacts gate
        lassign [chain_layout [snap $x] [lrepeat $fingers [list $wf $l]]] centres edges
        lappend placed [list $unit [snap $x] $contacts $gate]
        foreach net $contacts cx $centres {
            if {$net ne $rail} {
                dict lappend pins [list sd $net] $cx
            }
        }
        if {$name ne "dummy"} {
            dict lappend pins [list gates $gate] [expr {([lindex $edges 0 0] + [lindex $edges end 1]) / 2}]
        }
    }

    # each track reaches its pins and its column, supplies both of theirs
    set extents {}
    dict for {key xs} $pins {
        set column [column_x [lindex $key 1]]
        if {[lindex [local_of [lindex $key 1]] 0] eq "-"} {
            lappend xs -$column $column
        } elseif {$column ne ""} {
            lappend xs $column
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$right - $left < 0.45} {
            set middle [expr {($left + $right) / 2}]
            lassign [list [expr {$middle - 0.225}] [expr {$middle + 0.225}]] left right
        }
        dict set extents $key [list $left $right]
    }

    # shields between the generators, where a channel holds tracks of both
    foreach channel {sd gates} {
        set gens {}
        foreach key [dict keys $extents] {
            if {[lindex $key 0] eq $channel} {
                lappend gens [lindex [local_of [lindex $key 1]] 0]
            }
        }
        if {"a" in $gens && "b" in $gens} {
            set column [column_x $rail]
            dict set extents [list $channel $rail] [list -$column $column]
        }
    }

    # The first source and drain tracks lie under the devices themselves, as high as the
    # shortest contact lets its strip reach down to them. In a row that holds both
    # generators they lie below the devices, because a track under a gate of the other
    # generator coupled to it by some 0.2 fF.
    set sd_slots [assign_tracks $extents sd $rail]
    set gate_slots [assign_tracks $extents gates $rail]
    set rail_y [snap [expr {$bottom + 0.3}]]
    set count [llength $sd_slots]
    set top_track [expr {$rail_y + 0.54 + ($count - 1) * $track_pitch}]
    if {[dict exists $extents [list sd $rail]]} {
        set yc [snap [expr {$top_track + 0.4 + $high / 2}]]
        set y $top_track
    } else {
        set yc [snap [expr {max($rail_y + 0.65 + $high / 2, $top_track + 0.165 - $low / 2)}]]
        set y [expr {$yc + $low / 2 - 0.165}]
    }
    set tracks {}
    foreach slot $sd_slots {
        foreach net $slot {
            dict set tracks [list sd $net] [snap $y]
        }
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$yc + $high / 2 + 0.47 + 0.35}]
    foreach slot $gate_slots {
        foreach net $slot {
            dict set tracks [list gates $net] [snap $y]
        }
        set y [expr {$y + $track_pitch}]
    }
    set top [snap [expr {$y - $track_pitch + 0.145 + 0.5}]]
    dict create type $type rail $rail units $placed width $width inner $inner height $high \
        bottom $bottom rail_y $rail_y yc $yc tracks $tracks extents $extents top $top
}

proc draw_unit {type x yc unit contacts gate rail row} {
    lassign $unit name gen fingers wf l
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

# A point where a net meets its column. Points are gathered while A's half is drawn, and
# the turned half reuses them.
proc meet {net x y} {
    global wiring turned
    if {!$turned} {
        dict lappend wiring $net [list $x $y]
    }
}

proc draw_row {row} {
    global supply_x
    set type [dict get $row type]
    set rail [dict get $row rail]
    set yc [dict get $row yc]
    set half [expr {[dict get $row width] / 2}]
    set outer [expr {[dict get $supply_x vdd] + 0.4}]

    # rail over a tap the width of the row, tied to the supply columns at both ends
    set ry [dict get $row rail_y]
    rect m1 -$outer [expr {$ry - 0.2}] $outer [expr {$ry + 0.2}]

    # Metal2 over the rail on the axis, which the first rows of A and of B share, keeps
    # their lowest tracks apart.
    if {$ry == 0} {
        rect m2 -$outer -0.2 $outer 0.2
    }
    rect [expr {$type eq "n" ? "psd" : "nsd"}] -$half [expr {$ry - 0.15}] $half [expr {$ry + 0.15}]
    rect [expr {$type eq "n" ? "psc" : "nsc"}] [expr {0.07 - $half}] [expr {$ry - 0.08}] [expr {$half - 0.07}] [expr {$ry + 0.08}]
    foreach side {-1 1} {
        set x [expr {$side * [dict get $supply_x $rail]}]
        via 1 3 $x $ry h
        meet $rail $x $ry
    }
    if {$type eq "p"} {
        rect nwell [expr {-$half - 0.31}] [expr {$ry - 0.46}] [expr {$half + 0.31}] [expr {$yc + [dict get $row height] / 2 + 0.31}]
    }

    foreach placed [dict get $row units] {
        lassign $placed unit x contacts gate
        draw_unit $type $x $yc $unit $contacts $gate $rail $row
    }

    # tracks, and the vias up to the columns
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
            if {[dict get $row inner] > 0 && [lindex [local_of $net] 0] ne "-"} {
                lappend ::band_vias [list $x $y]
            } else {
                via 2 3 $x $y h
            }
            meet $net $x $y
        }
    }
}

# One MIM unit of w by l centred on x y, with its top plate on TopMetal1. The Vmim cuts
# keep 0.36 inside the contact area, which is inset so that at least one fits. The bottom
# plate is drawn by the caller.
proc mim_unit {x y w l} {
    set inset [snap [expr {min(0.2, (min($w, $l) - 1.24) / 2)}]]
    set px [expr {max($w / 2 - $inset, 0.82)}]
    set py [expr {max($l / 2 - $inset, 0.82)}]
    rect mimcap [expr {$x - $w / 2}] [expr {$y - $l / 2}] [expr {$x + $w / 2}] [expr {$y + $l / 2}]
    rect m6 [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect mimcc [expr {$x - $w / 2 + $inset}] [expr {$y - $l / 2 + $inset}] [expr {$x + $w / 2 - $inset}] [expr {$y + $l / 2 - $inset}]
}

# The MIMs of A's half in one row over the devices, each whole. Each unit feeds its plate
# up a TopMetal1 tab to a TopVia1 on an island of Metal5, whence Metal4 runs to the
# column of its net, each feed at its own height. The first unit is centred on its column,
# so that its feed keeps off the Metal4 columns of B left of the axis.
proc mim_row {bottom} {
    global capacitors supply_x
    set units {}
    foreach {name w l local} $capacitors {
        lappend units [list [net a $local] $w $l]
    }
    if {![llength $units]} {
        return
    }
    set gap 1.8
    set width [expr {-$gap}]
    set tall 0
    foreach unit $units {
        lassign $unit net uw ul
        set width [expr {$width + $uw + $gap}]
        set tall [expr {max($tall, $ul)}]
    }
    set x [expr {max(-$width / 2, [column_x [lindex $units 0 0]] - [lindex $units 0 1] / 2)}]
    set y [expr {$bottom + 0.6 + $tall / 2}]
    set plate_top [expr {$y + $tall / 2 + 0.6}]
    rect m5 [expr {$x - 0.6}] [expr {$bottom}] [expr {$x + $width + 0.6}] $plate_top
    set feed [expr {$plate_top + 0.95}]
    foreach unit $units {
        lassign $unit net uw ul
        set cx [expr {$x + $uw / 2}]
        mim_unit $cx $y $uw $ul
        rect m6 [expr {$cx - 0.82}] $y [expr {$cx + 0.82}] [expr {$feed + 0.82}]
        square m5 $cx $feed 0.31
        square via5 $cx $feed 0.31
        via 4 5 $cx $feed h
        set column [column_x $net]
        rect m4 [expr {min($cx, $column) - 0.36}] [expr {$feed - 0.1}] [expr {max($cx, $column) + 0.36}] [expr {$feed + 0.1}]
        via 3 4 $column $feed v
        meet $net $column $feed
        set x [expr {$x + $uw + $gap}]
        lappend ::feeds $feed
        set feed [expr {$feed + 0.5}]
    }

    # bottom plates to vss at both sides
    set middle [expr {$bottom + 0.6 + $tall / 2}]
    foreach side {-1 1} {
        set column [expr {$side * [dict get $supply_x vss]}]
        rect m5 [expr {min(0, $column) - 0.3}] [expr {$middle - 0.5}] [expr {max(0, $column) + 0.3}] [expr {$middle + 0.5}]
        via 3 5 $column $middle v
        meet vss $column $middle
    }
    return $feed
}

# Columns of A's half. A column of a net that B's half also reaches runs down to the axis,
# where it meets the turned copy of its partner's column. Through the band of rows that
# hold both generators such a column is on Metal4, over a Metal3 plate on vdd, so that it
# crosses tracks of the other generator shielded. Below the band B's columns stay on
# Metal4 over a Metal3 strip on vdd, which covers A's rows beneath them.
proc draw_columns {} {
    global wiring shared_top shared_bottom
    dict for {net points} $wiring {
        lassign [local_of $net] gen local
        set byx {}
        foreach point $points {
            dict lappend byx [lindex $point 0] [lindex $point 1]
        }
        dict for {x ys} $byx {
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$gen eq "-" || [dict exists $wiring [net [expr {$gen eq "a" ? "b" : "a"}] $local]]} {
                set low 0
            }
            set high [expr {max($high, $low + 0.45)}]
            if {$gen eq "-" || $shared_top == 0 || $high < $shared_bottom || ($low > $shared_top && $low > 0)} {
                rect m3 [expr {$x - 0.1}] [expr {$low - ($low == 0 ? 0 : 0.145)}] [expr {$x + 0.1}] [expr {$high + 0.145}]
                continue
            }

            # B's columns here run on Metal4 all the way, A's on Metal3 outside the band
            if {$gen eq "b"} {
                rect m4 [expr {$x - 0.1}] [expr {$low - ($low == 0 ? 0 : 0.145)}] [expr {$x + 0.1}] [expr {$high + 0.145}]
                continue
            }
            set start $low
            if {$low < $shared_bottom} {
                if {$low == 0} {
                    via 3 4 $x 0 v
                }
                rect m3 [expr {$x - 0.1}] [expr {$low - ($low == 0 ? 0 : 0.145)}] [expr {$x + 0.1}] [expr {$shared_bottom + 0.145}]
                via 3 4 $x $shared_bottom v
                set start $shared_bottom
            }
            rect m4 [expr {$x - 0.1}] [expr {$start - ($start == 0 ? 0 : 0.145)}] [expr {$x + 0.1}] [expr {min($high + 0.145, $shared_top + 0.1)}]
            if {$high > $shared_top} {
                via 3 4 $x $shared_top v
                rect m3 [expr {$x - 0.1}] [expr {$shared_top - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}]
            }
        }
    }
}

proc draw_half {} {
    global planned mim_bottom bank_bottom supply_x trims wiring shared_top shared_bottom crossing_reach
    set ::band_vias {}
    set ::feeds {}
    foreach row $planned {
        draw_row $row
    }
    mim_row $mim_bottom

    # The columns that cross the axis run on Metal4 over a Metal3 plate on vdd, open only
    # around their own vias, with a Metal4 strip on vdd between the k columns of A and B.
    # The plate covers the rows to their ends, because Metal4 columns coupled to the tracks
    # and strips of the other generator beside a narrower one.
    if {$shared_top > 0} {
        set reach [expr {[dict get $supply_x vss] - 0.9}]
        set strip [expr {$crossing_reach + 0.7}]
        set plate_low [expr {$shared_bottom > 0 ? $shared_bottom + 0.4 : 0}]
        rect m3 -$reach $plate_low $reach [expr {$shared_top - 0.4}]
        if {$shared_bottom > 0} {
            rect m3 -$strip 0.4 0.45 $plate_low
            rect m3 -0.45 0 0.45 0.4
            set low 0
            foreach feed [lsort -real $::feeds] {
                rect m4 -0.4 $low 0.4 [expr {$feed - 0.5}]
                set low [expr {$feed + 0.5}]
            }
            rect m4 -0.4 $low 0.4 $plate_low
            via 3 4 0 [expr {$low + 0.5}] v
        }
        rect m4 -0.4 $plate_low 0.4 [expr {$shared_top - 0.4}]
        via 3 4 0 [expr {$shared_top - 0.9}] v
        foreach row $planned {
            if {[dict get $row inner] > 0 && [dict get $row rail] eq "vdd"} {
                foreach side {-1 1} {
                    via 2 3 [expr {$side * ($reach - 0.3)}] [dict get $row tracks {sd vdd}] h
                }
            }
        }
        foreach place $::band_vias {
            lassign $place x y
            clear m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        }
        foreach place $::band_vias {
            via 2 4 {*}$place h
        }
    }

    set edge [expr {[dict get $supply_x vdd] + 0.4}]
    set outer {}
    foreach place [bank_half $bank_bottom $edge] {
        lassign $place name x y
        if {[string match trim_n* $name]} {
            dict set trims $name [list $x $y]
        } elseif {$name eq "vdd"} {
            set column [expr {-[dict get $supply_x vdd]}]
            rect m1 $column [expr {$y - 0.13}] $x [expr {$y + 0.13}]
            via 1 3 $column $y h
            meet vdd $column $y
        } elseif {$name eq "top"} {
            continue
        } elseif {[lindex [local_of $name] 0] eq "b"} {
            lappend outer $name $x $y
        } else {
            set column [column_x $name]
            rect m2 [expr {min($x, $column) - 0.1}] [expr {$y - 0.1}] [expr {max($x, $column) + 0.1}] [expr {$y + 0.1}]
            via 2 3 $column $y h
            meet $name $column $y
        }
    }
    draw_columns

    # B's legs of this bank run outside the supply columns into B's half and meet the
    # turned column of their net there near its end nearest the axis, so that no wire of B
    # passes the rows of A.
    set out_x [dict create k [expr {-[dict get $supply_x vdd] - 1.0}] r [expr {-[dict get $supply_x vdd] - 2.4}]]
    # Jogs of k and of r must not meet their columns at one height. Where rows hold units
    # of both generators, the jogs pass just beyond them, so that they cross no track of the
    # other generator and meet the columns on Metal3.
    set met {}
    foreach {name x y} $outer {
        set local [lindex [local_of $name] 1]
        set column [column_x $name]
        set side [dict get $out_x $local]
        set meet_y [expr {-[tcl::mathfunc::min {*}[lmap point [dict get $wiring [net a $local]] {lindex $point 1}]]}]
        if {$shared_top > 0} {
            set meet_y [expr {-0.6 - $shared_top}]
        }
        while {[llength [lmap used $met {expr {abs($used - $meet_y) < 0.6 ? 1 : [continue]}}]]} {
            set meet_y [expr {$meet_y - 0.6}]
        }
        lappend met $meet_y
        rect [expr {$local eq "r" ? "m4" : "m2"}] [expr {$side - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        via [expr {$local eq "r" ? 3 : 2}] [expr {$local eq "r" ? 4 : 3}] $side $y h
        rect m3 [expr {$side - 0.1}] [expr {$meet_y - 0.145}] [expr {$side + 0.1}] [expr {$y + 0.145}]
        via 3 4 $side $meet_y v
        via 3 4 $column $meet_y v
        rect m4 [expr {$side - 0.1}] [expr {$meet_y - 0.1}] [expr {$column + 0.1}] [expr {$meet_y + 0.1}]
    }
}

# each device of fog whole in rows of its own type
set placed {}
foreach spec $rows {
    foreach unit [row_units [lrange $spec 1 end]] {
        lassign $unit name gen
        if {$name in {dummy gap}} {
            continue
        }
        if {[lindex [device $name] 0] ne [lindex $spec 0]} {
            error "$name is in a row of the other type"
        }
        set kind [lindex [lsearch -inline -index 0 [lrange $spec 1 end] [expr {[dict exists $devices $name] ? $name : [string range $name 0 end-1]}]] 1]
        dict incr placed $name [expr {[dict exists $stacks [string range $name 0 end-1]] ? 4 : 4 / [dict get $arrangements $kind parts]}]
    }
}
foreach name [dict keys $devices] {
    if {![dict exists $placed $name] || [dict get $placed $name] != 4} {
        error "$name must be placed whole, once"
    }
}

# outer edge of the columns that cross the axis to rows of both generators
set crossing_reach 0
foreach spec $rows {
    set rail [expr {[lindex $spec 0] eq "n" ? "vss" : "vdd"}]
    foreach unit [row_units [lrange $spec 1 end]] {
        if {[lindex $unit 1] eq "b"} {
            foreach gen {a b} {
                lassign [unit_nets [lreplace $unit 1 1 $gen] $rail] contacts gate
                foreach net [list {*}$contacts $gate] {
                    if {[lindex [local_of $net] 0] ne "-" && [column_x $net] ne ""} {
                        set crossing_reach [expr {max($crossing_reach, abs([column_x $net]) + 0.1)}]
                    }
                }
            }
        }
    }
}

# widths, for the supply columns at both sides, which must also clear the columns
set widest 0
foreach spec $rows {
    set rail [expr {[lindex $spec 0] eq "n" ? "vss" : "vdd"}]
    set widest [expr {max($widest, [lindex [row_places [row_units [lrange $spec 1 end]] $rail] 1])}]
}
set outer [expr {max($widest / 2, $column_start + ([llength $column_nets] - 1) * $column_pitch + 0.3)}]
set supply_x [dict create vss [snap [expr {$outer + 1.0}]] vdd [snap [expr {$outer + 1.5}]]]

# rows from the axis, whose rail is shared with the turned half
# The band of rows that hold both generators keeps 2 um from the rows beside it: the jogs
# of the bank's outer columns pass there, and a row of one generator right beside the
# band coupled to the other by some 0.05 fF. Rows whose gates are on k or r carry gate
# tracks of both generators at their top, so each is followed by a row of its own
# arrangement, and the band begins and ends with rows whose gates are on vdd.
set planned {}
set bottom -0.3
set shared_before 0
foreach spec $rows {
    set shared [expr {[lsearch -index 1 -not [lrange $spec 1 end] home] >= 0}]
    if {$shared_before != $shared && $bottom > 0} {
        set bottom [expr {$bottom + 2.0}]
    }
    set row [plan_row [lindex $spec 0] [lrange $spec 1 end] $bottom]
    lappend planned $row
    set bottom [dict get $row top]
    set shared_before $shared
}
set mim_index [lsearch [lmap spec $rows {expr {[lsearch -index 0 [lrange $spec 1 end] $mim_over] >= 0}}] 1]
if {$mim_index < 1} {
    error "the MIM row must lie over a row other than the first: $mim_over"
}
set mim_bottom [expr {[dict get [lindex $planned [expr {$mim_index - 1}]] top] + 0.5}]

# the band of rows that hold units of both generators, which must be one block
set shared_top 0
set shared_bottom ""
set shared_rows {}
foreach spec $rows row $planned {
    if {[lsearch -index 1 -not [lrange $spec 1 end] home] >= 0} {
        set shared_top [dict get $row top]
        if {$shared_bottom eq ""} {
            set shared_bottom [expr {max(0, [dict get $row bottom])}]
        }
        lappend shared_rows 1
    } else {
        lappend shared_rows 0
    }
}
if {[string match *10*1* [join $shared_rows ""]]} {
    error "the rows that hold both generators must lie next to one another"
}
set bank_bottom [expr {$bottom + 1.0}]

set channels {}
foreach row $planned {
    foreach key [dict keys [dict get $row extents]] {
        dict incr channels [lindex $key 1]
    }
}
# A net of A's runs in its own channels here and in the turned copies of B's.
dict for {net count} $channels {
    lassign [local_of $net] gen local
    if {$gen ne "-" && [dict exists $channels [net [expr {$gen eq "a" ? "b" : "a"}] $local]]} {
        incr count
    }
    if {$count > 1 && [column_x $net] eq ""} {
        error "$net runs in more than one channel but has no column"
    }
}

load ftda_core
set wiring {}
set trims {}
draw_half
set turned 1
draw_half
set turned 0

# Ports on metal, each at the top of its column in A's half, or at the turned image of
# its partner's where the net has none there.
foreach name {in1_a in2_a in1_b in2_b y_a y_b} {
    lassign [local_of $name] gen local
    if {[dict exists $wiring $name]} {
        set top [lindex [lsort -real -index 1 [dict get $wiring $name]] end]
    } else {
        set partner [net [expr {$gen eq "a" ? "b" : "a"}] $local]
        set top [lmap value [lindex [lsort -real -index 1 [dict get $wiring $partner]] end] {expr {-$value}}]
    }
    label_on m3 {*}$top $name
}
foreach name {vdd vss} {
    label_on m3 [dict get $supply_x $name] 0.5 $name
}
dict for {name place} $trims {
    lassign $place x y
    label_on m1 $x $y $name
    label_on m1 [expr {-$x}] [expr {-$y}] trim_n[expr {[string range $name 6 end] + 1}]
}

gds write ftda_core.gds
quit -noprompt
