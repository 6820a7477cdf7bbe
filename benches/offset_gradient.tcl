# Offset of the extracted ftda_core under a linear threshold gradient, outside CI: every MOS of the
# core gets delvto = slope * (its drawn position along one axis), one run for x and one for y, at tt
# and mid-code. Positions come from Magic's flat extraction that signoff makes for the run.
# tclsh benches/offset_gradient.tcl ?SLOPE_V_PER_UM?  writes build/offset_gradient/table.txt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source lib/measure.tcl
source lib/runs.tcl
set slope [expr {[llength $argv] ? [lindex $argv 0] : 1e-5}]
set folder [file normalize build/offset_gradient]
file delete -force $folder
file mkdir $folder

# the offset deck and netlist that signoff builds, with the extracted core
if {[catch {exec signoff sim signoff/ftda.toml offset --corner tt --samples 0 >$folder/nominal.log 2>@1}]} {
    error "signoff sim offset failed, see $folder/nominal.log"
}
set run_folder build/signoff/ftda.sim.offset
set source $run_folder/spec/offset/tt
set init [file normalize $run_folder/spice]
set flat $run_folder/cells/ftda_core
foreach name [list $source/run.sp $source/cells.spice $init/.spiceinit $flat/flat.ext $flat/flat.spice] {
    if {![file exists $name]} {
        error "no $name from signoff sim"
    }
}
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
# the offset deck runs mid-code only
set deck [slurp $source/run.sp]
if {![string match "*foreach code 12\n*" $deck]} {
    error "offset deck no longer runs mid-code alone"
}

# MOS of a netlist as index -> {model w l drain gate source bulk}, sizes in um
proc mos_lines {text cell} {
    set found {}
    set inside [expr {$cell eq ""}]
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$cell eq "" || $name eq $cell}]
        } elseif {$inside && [regexp {^X(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s.*\yw=([0-9.]+)u\s+l=([0-9.]+)u} $line -> index d g s b model w l]} {
            dict set found $index [list $model $w $l $d $g $s $b]
        }
    }
    return $found
}
set simulated [mos_lines [slurp $source/cells.spice] ftda_core]
set extracted [mos_lines [slurp $flat/flat.spice] ""]
if {[dict size $simulated] < 300 || [dict size $simulated] != [dict size $extracted]} {
    error "[dict size $simulated] MOS in the simulated core against [dict size $extracted] in Magic's flat netlist"
}

# The simulated netlist is Magic's with nets renamed, device for device. Every Magic net must
# map to one simulated net, otherwise the indices do not line up.
set rename {}
dict for {index flat_device} $extracted {
    if {![dict exists $simulated $index]} {
        error "X$index is missing from the simulated core"
    }
    set device [dict get $simulated $index]
    if {[lrange $device 0 2] ne [lrange $flat_device 0 2]} {
        error "X$index differs in model or size between the netlists"
    }
    foreach net [lrange $flat_device 3 end] other [lrange $device 3 end] {
        if {[dict exists $rename $net] && [dict get $rename $net] ne $other} {
            error "Magic's net $net is both [dict get $rename $net] and $other"
        }
        dict set rename $net $other
    }
}

# Device positions from the .ext file, in its lambda of lscale * 10 nm. A device is keyed by
# model, size, gate and its pair of diffusion nets, so parallel units share a key; swapping
# their positions leaves the circuit the same.
set ext [slurp $flat/flat.ext]
if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $ext -> lscale]} {
    error "no scale line in flat.ext"
}
set unit [expr {$lscale * 0.01}]
proc key {model w l gate terminals} {
    list $model [format %.3f $w] [format %.3f $l] $gate [lsort $terminals]
}
set places {}
foreach line [split $ext \n] {
    if {![regexp {^device msubckt (sg13_lv_[np]mos) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $line -> model x1 y1 x2 y2 rest]} {
        continue
    }
    regexp {\yl=(\d+)} $rest -> l
    regexp {\yw=(\d+)} $rest -> w
    set names [regexp -all -inline {"[^"]*"} $rest]
    set gate [string trim [lindex $names 1] \"]
    set terminals [lmap name [lrange $names 2 3] {string trim $name \"}]
    if {[llength $terminals] == 1} {
        lappend terminals [lindex $terminals 0]
    }
    set centre [list [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}]]
    dict lappend places [key $model [expr {$w * $unit}] [expr {$l * $unit}] $gate $terminals] $centre
}
set position {}
dict for {index device} $extracted {
    lassign $device model w l d g s b
    set k [key $model $w $l $g [list $d $s]]
    if {![dict exists $places $k] || ![llength [dict get $places $k]]} {
        error "no drawn position for X$index ($model $g $d $s)"
    }
    set rest [lassign [dict get $places $k] place]
    dict set places $k $rest
    dict set position $index $place
}

# a copy of the deck in its own folder, with the thresholds of one gradient
proc prepare {folder deck axis} {
    global position simulated slope
    file mkdir $folder
    file copy -force $::source/cells.spice $folder/cells.spice
    set lines {}
    if {$axis ne ""} {
        set coordinate [dict get {x 0 y 1} $axis]
        dict for {index place} $position {
            set model [lindex [dict get $simulated $index] 0]
            set shift [expr {$slope * [lindex $place $coordinate]}]
            lappend lines [format "alter @n.xdut.xcore.x%d.n%s\[delvto\] = %.6e" $index $model $shift]
        }
    }
    set channel [open $folder/run.sp w]
    puts $channel [string map [list "set num_threads=1\n" "set num_threads=1\n[join $lines \n]\n"] $deck]
    close $channel
    return "cd $folder && SPICE_USERINIT_DIR=$::init PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1"
}

proc collect {tag status} {
    lassign $tag axis run
    if {!$status && [regexp -line {^Error:.*$} [slurp $run/run.log] message]} {
        error "run [expr {$axis eq "" ? "nominal" : $axis}]: $message"
    }
    if {$status || [catch {measure::offset [measure::read_table $run/edges.txt] {-10e-12 0.0 10e-12}} offset]} {
        error "run [expr {$axis eq "" ? "nominal" : $axis}] failed: see $run/run.log"
    }
    dict set ::results [expr {$axis eq "" ? "nominal" : $axis}] $offset
}

set queue {}
foreach axis {"" x y} {
    set run $folder/run_[expr {$axis eq "" ? "nominal" : $axis}]
    lappend queue [list $axis $run] [prepare $run $deck $axis]
}
set results {}
runs::pool $queue 1 collect

# extent of the devices, for the table
foreach coordinate {0 1} {
    set values [lmap place [dict values $position] {lindex $place $coordinate}]
    lappend spans [format "%.1f to %.1f um" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
set nominal [dict get $results nominal]
set table [open $folder/table.txt w]
puts $table [format "gradient %.3g mV per 100 um, [dict size $position] MOS of the extracted core, tt, mid-code" [expr {$slope * 1e5}]]
puts $table [format "%-8s %-22s %12s %16s" axis "device extent" "offset (ps)" "less nominal (ps)"]
puts $table [format "%-8s %-22s %12.3f %16s" none "" $nominal ""]
foreach axis {x y} span $spans {
    set offset [dict get $results $axis]
    puts $table [format "%-8s %-22s %12.3f %16.3f" $axis $span $offset [expr {$offset - $nominal}]]
}
close $table
puts [string trimright [slurp $folder/table.txt]]
