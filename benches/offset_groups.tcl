# Offset under the kit's whole mismatch (threshold, current factor, width, length, MIM area), one
# device group at a time, outside CI. Every device outside the group gets mm_ok=0, which the kit's
# mismatch sections read per instance.
# tclsh benches/offset_groups.tcl ?-view schematic|extracted? ?-corner tt? ?-code 12? ?-samples 16?
#   ?-groups all|whole|NAME,NAME? ?-jobs 4?
# writes build/offset_groups/VIEW.CORNER.CODE/table.txt; -groups whole runs every device at once

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source lib/measure.tcl
source lib/runs.tcl

array set option {-view schematic -corner tt -code 12 -samples 16 -groups all -jobs 4}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        error "unknown option $key"
    }
    set option($key) $value
}
if {$option(-view) ni {schematic extracted}} {
    error "-view is schematic or extracted, not $option(-view)"
}
foreach key {-code -samples -jobs} {
    if {![string is integer -strict $option($key)] || $option($key) < 0} {
        error "$key takes a whole number, not $option($key)"
    }
}
if {$option(-samples) < 2} {
    error "a sigma needs at least 2 samples"
}

# group of each fog device by the prefix of its name, longest prefix first
set fog_groups {
    xmni n1_b_pmos xmnr n1_b_pmos xmb n1_b_pmos
    xmpi n1_b_pmos xmpr n1_b_pmos xmpw pull_up
    xmd delay_buffer xmg delay_buffer
    xme end_point xmh end_point
    xmws wide_branch xmwf wide_branch xmw wide_branch
    xmns narrow_branch xmnn narrow_branch
    xmkr keepers xmkd keepers xmk keepers xmc keepers xmq keepers
    xmx xor_output xmo xor_output
    xc1 mim
}
proc group_of {cell name} {
    switch -- $cell {
        inbuf { return input_buffers }
        trim_leg { return keepers }
        fog {
            foreach {prefix group} $::fog_groups {
                if {[string match $prefix* $name]} {
                    return $group
                }
            }
            error "no group for fog device $name: add it to the group table"
        }
    }
    return ""
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set label "$option(-view).$option(-corner).$option(-code)"
set folder [file normalize build/offset_groups/$label]
file delete -force $folder
file mkdir $folder

# the mismatch deck and netlist that signoff builds for the offset bench at this corner
set flags [list --corner $option(-corner) --samples 2]
if {$option(-view) eq "schematic"} {
    lappend flags --schematic
}
# signoff sim exits non-zero while the row is missed, so the deck is judged by its printed row
catch {exec signoff sim signoff/ftda.toml offset {*}$flags >$folder/signoff.log 2>@1}
if {![regexp -line {^row offset, (met|missed)} [slurp $folder/signoff.log]]} {
    error "signoff sim offset printed no offset row, see $folder/signoff.log"
}
set source build/signoff/ftda.sim.offset/spec/offset/$option(-corner)_sample_1
set init [file normalize build/signoff/ftda.sim.offset/spice]
foreach name [list $source/run.sp $source/cells.spice $init/.spiceinit] {
    if {![file exists $name]} {
        error "no $name from signoff sim"
    }
}
set deck [slurp $source/run.sp]
if {![regexp {\.option seed=\d+ } $deck]} {
    error "the offset deck sets no seed for this script to replace"
}
if {![string match "*_mismatch\n*" $deck]} {
    error "the offset deck does not load the kit's mismatch sections"
}
# the offset deck runs mid-code only; this script moves it to the code asked for
if {![string match "*\nforeach code 12\n*" $deck]} {
    error "offset deck no longer has the one-code loop that this script moves"
}
set deck [string map [list "\nforeach code 12\n" "\nforeach code $option(-code)\n"] $deck]
set netlist [slurp $source/cells.spice]

# the nets that the drawn core names, read from its extracted subcircuit
set drawn_nets [dict create]
set inside 0
foreach line [split [string tolower $netlist] \n] {
    if {[regexp {^\.subckt\s+ftda_core\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp {^\.ends} $line]} {
        set inside 0
    } elseif {$inside && [regexp {^[xc]\S*\s+(\S+)\s+(\S+)\s+(\S+)?} $line -> first second third]} {
        foreach net [list $first $second $third] {
            if {$net ne "" && ![string match *=* $net]} {
                dict set drawn_nets $net 1
            }
        }
    }
}

# a device line: name, four nodes or two for a MIM, then its model
set device_pattern {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s}
set mim_pattern {^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s}

proc length_of {line} {
    if {![regexp -nocase {\sl=([0-9.e+-]+)([un]?)\s} "$line " -> value unit]} {
        error "no length in: $line"
    }
    format %.3f [expr {$value * [dict get {"" 1e6 u 1.0 n 1e-3} $unit]}]
}

# extracted view: the schematic core flattened as Magic names its nets (xfog_a_rl, xbank_b_xleg6_tail),
# so that each drawn device is found by its type, length, gate and channel nets
proc subckts {text} {
    set cells [dict create]
    set cell ""
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
            dict set cells $cell ports [regexp -all -inline {\S+} $ports]
            dict set cells $cell lines {}
        } elseif {[regexp {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^x} $line]} {
            dict with cells $cell {
                lappend lines $line
            }
        }
    }
    return $cells
}
proc flatten {cells cell prefix nets} {
    set found {}
    set map [dict create]
    foreach port [dict get $cells $cell ports] net $nets {
        dict set map $port $net
    }
    set local [lambda {map prefix net} {
        expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}
    }]
    foreach line [dict get $cells $cell lines] {
        if {[regexp $::device_pattern $line -> name drain gate source body type]} {
            set nodes [lmap net [list $drain $gate $source] {apply $local $map $prefix $net}]
            lappend found [list $cell $name $type [length_of $line] {*}$nodes]
            continue
        }
        if {[regexp $::mim_pattern $line -> name plus minus]} {
            lappend found [list $cell $name cap_cmim 0 {*}[lmap net [list $plus $minus] {apply $local $map $prefix $net}]]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set child [lindex $fields end]
        if {[dict exists $cells $child]} {
            set inner [lmap net [lrange $fields 1 end-1] {apply $local $map $prefix $net}]
            lappend found {*}[flatten $cells $child "$prefix[lindex $fields 0]_" $inner]
        }
    }
    return $found
}
proc lambda {arguments body} {
    list $arguments $body
}
proc signature {type length drain gate source} {
    if {$type eq "cap_cmim"} {
        return [list $type [lsort [list $drain $gate]]]
    }
    list $type $length $gate [lsort [list $drain $source]]
}

set loose {}
set nets [dict create]
if {$option(-view) eq "extracted"} {
    if {![file exists build/lvs/ftda_core.spice]} {
        error "no build/lvs/ftda_core.spice: run make build first"
    }
    set cells [subckts [slurp build/lvs/ftda_core.spice]]
    if {![dict exists $cells ftda_core]} {
        error "no subcircuit ftda_core in build/lvs/ftda_core.spice"
    }
    set known [dict create]
    foreach device [flatten $cells ftda_core "" [dict get $cells ftda_core ports]] {
        lassign $device cell name type length drain gate source
        if {$type eq "cap_cmim"} {
            set key [signature $type 0 $drain $gate ""]
        } else {
            set key [signature $type $length $drain $gate $source]
        }
        dict lappend known $key [group_of $cell $name]
        lappend loose [list $type $length $gate [lsort [list $drain $source]] [group_of $cell $name]]
        dict set nets $drain 1
        dict set nets $source 1
        dict set nets $gate 1
    }
}

# Magic names an unlabelled net by its position (the inner nodes of a series stack), so such a net
# matches any net of the schematic device whose other terminals agree.
proc loose_match {type length drain gate source} {
    set groups {}
    foreach entry $::loose {
        lassign $entry kind size control ends group
        if {$kind ne $type || $size ne $length || $control ne $gate} {
            continue
        }
        set unnamed 0
        set fits 1
        foreach net [list $drain $source] {
            set index [lsearch -exact $ends $net]
            if {$index >= 0} {
                set ends [lreplace $ends $index $index]
            } elseif {[dict exists $::nets $net]} {
                set fits 0
            } else {
                incr unnamed
            }
        }

        # what is left of the schematic device's ends must be nets that the drawing leaves unlabelled
        foreach net $ends {
            if {[dict exists $::drawn_nets $net]} {
                set fits 0
            }
        }
        if {$fits && $unnamed == [llength $ends]} {
            lappend groups $group
        }
    }
    lsort -unique $groups
}

# the group that a device line of cells.spice belongs to, with the subcircuit it sits in
proc line_group {cell line} {
    if {[regexp $::device_pattern $line -> name drain gate source body type]} {
    } elseif {[regexp $::mim_pattern $line -> name drain gate]} {
        set type cap_cmim
        set source ""
        set length 0
    } else {
        return -code continue
    }
    if {$cell ne "ftda_core" || $::option(-view) eq "schematic"} {
        return [group_of $cell $name]
    }
    if {$drain eq $gate && $gate eq $source && $type ne "cap_cmim"} {
        return ""
    }
    if {$type ne "cap_cmim"} {
        set length [length_of $line]
    }
    set key [signature $type $length $drain $gate $source]
    if {[dict exists $::known $key]} {
        set groups [lsort -unique [dict get $::known $key]]
    } else {
        set groups [loose_match $type $length $drain $gate $source]
    }
    if {![llength $groups]} {
        error "extracted device $name ($type, l=$length, $drain $gate $source) matches no schematic device"
    }
    if {[llength $groups] != 1} {
        error "extracted device $name matches devices of several groups: $groups"
    }
    return [lindex $groups 0]
}

# cells.spice with mismatch off outside one group, and the group of every device line
set members [dict create]
proc masked {group} {
    set out {}
    set cell ""
    foreach line [split $::netlist \n] {
        set lower [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)} $lower -> cell]} {
        } elseif {[regexp {^\.ends} $lower]} {
            set cell ""
        } elseif {$cell ne ""} {
            set member ""
            set status [catch {line_group $cell $lower} member]
            if {$status == 1} {
                error $member
            }
            if {$status == 0} {
                dict incr ::members [expr {$member eq "" ? "none" : $member}]
                if {$group ne "whole" && $member ne $group} {
                    append line " mm_ok=0"
                }
            }
        }
        lappend out $line
    }
    join $out \n
}
masked whole
set members_whole $members
set available [lsort [lsearch -all -inline -not [dict keys $members_whole] none]]
if {[llength $available] < 5} {
    error "only [llength $available] device groups found in the netlist: $available"
}
switch -- $option(-groups) {
    all { set groups $available }
    whole { set groups whole }
    default {
        set groups [split $option(-groups) ,]
        foreach group $groups {
            if {$group ni $available} {
                error "no group $group; the groups are: $available"
            }
        }
    }
}

# one folder a group and sample, seeds 1 to N as signoff numbers its samples
set queue {}
foreach group $groups {
    set text [masked $group]
    for {set seed 1} {$seed <= $option(-samples)} {incr seed} {
        set run $folder/$group.$seed
        file mkdir $run
        set channel [open $run/cells.spice w]
        puts -nonewline $channel $text
        close $channel
        set channel [open $run/run.sp w]
        puts -nonewline $channel [regsub {\.option seed=\d+ } $deck ".option seed=$seed "]
        close $channel
        lappend queue [list $group $seed $run] \
            "cd $run && SPICE_USERINIT_DIR=$init PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1"
    }
}

set offsets [dict create]
proc collect {tag status} {
    lassign $tag group seed run
    if {$status || [catch {measure::offset [measure::read_table $run/edges.txt] {-10e-12 0.0 10e-12}} offset]} {
        error "group $group, seed $seed failed: see $run/run.log"
    }
    dict lappend ::offsets $group $offset
}
runs::pool $queue $option(-jobs) collect

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

set table [open $folder/table.txt w]
puts $table "offset by device group, $option(-view), $option(-corner), code $option(-code),\
    $option(-samples) samples a group (seeds 1 to $option(-samples))"
puts $table [format "%-14s %8s %10s %10s" group "devices" "sigma (ps)" "mean (ps)"]
set total 0.0
foreach group $groups {
    lassign [sigma [dict get $offsets $group]] mean deviation
    set total [expr {$total + $deviation ** 2}]
    set count [expr {$group eq "whole" ? [tcl::mathop::+ {*}[dict values $members_whole]] : [dict get $members_whole $group]}]
    puts $table [format "%-14s %8d %10.3f %10.3f" $group $count $deviation $mean]
}
if {[llength $groups] > 1} {
    puts $table [format "%-14s %8s %10.3f" "root sum" "" [expr {sqrt($total)}]]
}
close $table
puts [string trimright [slurp $folder/table.txt]]
