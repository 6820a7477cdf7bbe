# Offset of one matched device group at a time, outside CI: every device of generator A and of its
# two input buffers gets its threshold shifted by its own sigma, one run each, at tt and mid-code.
# tclsh benches/offset_terms.tcl ?JOBS?  writes build/offset_terms/table.txt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source lib/measure.tcl
source lib/runs.tcl
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set folder [file normalize build/offset_terms]
file delete -force $folder
file mkdir $folder

# the deck and netlist that signoff builds for the offset bench, on the schematic
if {[catch {exec signoff sim signoff/ftda.toml offset --corner tt --schematic --samples 0 >$folder/nominal.log 2>@1}]} {
    error "signoff sim offset failed, see $folder/nominal.log"
}
set source build/signoff/ftda.sim.offset/spec/offset/tt
set init [file normalize build/signoff/ftda.sim.offset/spice]
foreach name [list $source/run.sp $source/cells.spice $init/.spiceinit] {
    if {![file exists $name]} {
        error "no $name from signoff sim"
    }
}
set channel [open $source/run.sp]
set deck [read $channel]
close $channel
# the offset deck runs mid-code only
if {![string match "*foreach code 12\n*" $deck]} {
    error "offset deck no longer runs mid-code alone"
}

# the kit's own pelgrom coefficients
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
set channel [open $kit]
set text [read $channel]
close $channel
foreach type {nmos pmos} {
    if {![regexp "sg13g2_lv_${type}_delvto_mm\\s*=\\s*(\\S+)" $text -> coefficient($type)]} {
        error "no delvto coefficient for $type in $kit"
    }
}

# devices of fog, trim_leg and inbuf from the netlist signoff simulates
set channel [open $source/cells.spice]
set netlist [read $channel]
close $channel
proc devices {netlist cell} {
    set found {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase "^\\.subckt $cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $found
        } elseif {$inside && [regexp -nocase {^(xm\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\s.*\yw=([0-9.]+)u\s+l=([0-9.]+)u} $line -> name type w l]} {
            lappend found [string tolower $name] $type $w $l
        }
    }
    error "no subcircuit $cell in the netlist"
}

# group of each fog device, by the prefix of its name
set fog_groups {
    xmni n1 xmnr n1 xmb b_pmos xmpi pull_up xmpr pull_up xmpw pull_up
    xmd delay_buffer xmg delay_buffer xme end_point xmh end_point
    xmws n2_wide xmwf n2_wide xmw n2_foot xmns n2_narrow xmnn n2_narrow
    xmkr keepers xmkd keepers xmk keepers xmq keepers xmc c_pmos xmx xor_output xmo xor_output
}
proc group_of {name} {
    foreach {prefix group} $::fog_groups {
        if {[string match $prefix* $name]} {
            return $group
        }
    }
    error "no group for fog device $name"
}
set runs {}
foreach {name type w l} [devices $netlist fog] {
    lappend runs [group_of $name] xdut.xcore.xfog_a.$name $type $w $l 1
}
foreach buffer {xbuf1_a xbuf2_a} {
    foreach {name type w l} [devices $netlist inbuf] {
        lappend runs input_buffers xdut.$buffer.$name $type $w $l 1
    }
}

# one leg that is on and one that is off at mid-code stand for the twelve of each
foreach {name type w l} [devices $netlist trim_leg] {
    lappend runs legs_on xdut.xcore.xbank_a.xleg0.$name $type $w $l 12
    lappend runs legs_off xdut.xcore.xbank_a.xleg23.$name $type $w $l 12
}
if {[llength $runs] < 6 * 20} {
    error "only [expr {[llength $runs] / 6}] devices found in the netlist"
}

set devices {}
foreach {group path type w l weight} $runs {
    set sigma [expr {$coefficient($type) / sqrt($w * $l)}]
    lappend devices [list $group $path $type $sigma $w $l $weight]
}

# a copy of the deck in its own folder, with one threshold shifted
proc prepare {folder deck path type sigma} {
    file mkdir $folder
    file copy -force $::source/cells.spice $folder/cells.spice
    set line ""
    if {$path ne ""} {
        set line "alter @n.$path.nsg13_lv_$type\[delvto\] = $sigma"
    }
    set channel [open $folder/run.sp w]
    puts $channel [string map [list "set num_threads=1\n" "set num_threads=1\n$line\n"] $deck]
    close $channel
    return "cd $folder && SPICE_USERINIT_DIR=$::init PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1"
}

proc collect {tag status} {
    lassign $tag job run
    if {$status || [catch {measure::offset [measure::read_table $run/edges.txt] {-10e-12 0.0 10e-12}} offset]} {
        error "run [lindex $job 1] failed: see $run/run.log"
    }
    lappend ::results [list {*}$job $offset]
}

# nominal first, then one device a run
set queue {}
set index 0
foreach job [list [list nominal "" "" 0 0 0 1] {*}$devices] {
    lassign $job group path type sigma
    set run $folder/run[incr index]
    lappend queue [list $job $run] [prepare $run $deck $path $type $sigma]
}
set results {}
runs::pool $queue $jobs collect

set nominal [lindex [lsearch -inline -index 0 $results nominal] end]
foreach result $results {
    lassign $result group path type sigma w l weight offset
    if {$group eq "nominal"} {
        continue
    }
    set change [expr {$offset - $nominal}]
    dict lappend squares $group [expr {$weight * $change ** 2}]
    dict lappend members $group [format "%s %+.3f" [file extension $path] $change]
}

# generator b and its buffers mirror a, so each sum of squares counts twice
set table [open $folder/table.txt w]
puts $table [format "%-14s %10s  %s" group "sigma (ps)" "shift of offset for +1 sigma of each device of generator a (ps)"]
set total 0.0
foreach group [lsort [dict keys $squares]] {
    set sum [expr {2.0 * [tcl::mathop::+ {*}[dict get $squares $group]]}]
    set total [expr {$total + $sum}]
    puts $table [format "%-14s %10.3f  %s" $group [expr {sqrt($sum)}] [join [dict get $members $group] ", "]]
}
puts $table [format "%-14s %10.3f  %s" "root sum" [expr {sqrt($total)}] "nominal offset [format %.3f $nominal] ps"]
close $table
puts [string trimright [read [set channel [open $folder/table.txt]]]]
close $channel
