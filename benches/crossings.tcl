# Runs the short benches once at the crossings of the specification's ranges, outside CI.
# tclsh benches/crossings.tcl  writes build/crossings/ftda.crossings.toml and summary.txt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source lib/runs.tcl
set folder build/crossings
file delete -force $folder
file mkdir $folder

# name process vdd temp res cap hbt
set crossings {
    sf              sf 1.20  27 typ typ typ
    fs              fs 1.20  27 typ typ typ
    ss_cold_mim_bcs ss 1.14 -20 wcs bcs wcs
    ff_hot_low      ff 1.14  85 bcs bcs bcs
    ff_mim_wcs      ff 1.26  85 bcs wcs bcs
}
set benches {function untrimmed resolve loop trimmed linearity}
set calibrated {sf fs}

set config [file join $folder ftda.crossings.toml]
set out [open $config w]
puts $out "include = \"signoff/ftda.toml\"\nname = \"ftda-crossings\""
foreach {name process vdd temp res cap hbt} $crossings {
    puts $out "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    foreach key {res cap hbt} {
        if {[set $key] ne "typ"} {
            puts $out "$key = \"[set $key]\""
        }
    }
}
close $out

# signoff sim empties its folder for each bench, so one bench's corners run one after the other
set chains {}
foreach bench [concat $benches calibrate] {
    set corners {}
    foreach {name process vdd temp res cap hbt} $crossings {
        if {$bench ne "calibrate" || $name in $calibrated} {
            lappend corners $name
        }
    }
    lappend chains $bench $corners
}

set queue {}
foreach {bench corners} $chains {
    set script ""
    foreach corner $corners {
        append script "signoff sim $config $bench --corner $corner --samples 0 > $folder/$bench.$corner.log 2>&1 || echo $corner >> $folder/$bench.failed; "
    }
    lappend queue [list $bench $corners] $script
}

proc summarise {job status} {
    global folder summary failed
    lassign $job bench corners
    foreach corner $corners {
        set log [file join $folder $bench.$corner.log]
        set file [open $log]
        set text [read $file]
        close $file
        set lines [lsearch -all -inline -regexp [split $text \n] {^(row |\S+ \S+: )}]
        if {![llength $lines]} {
            incr failed
            lappend lines "no figures, see $log"
        }
        foreach line $lines {
            puts $summary "$bench $corner: $line"
        }
    }
    if {$status || [file exists [file join $folder $bench.failed]]} {
        incr failed
    }
    flush $summary
}

set summary [open [file join $folder summary.txt] w]
set failed 0
runs::pool $queue [expr {[llength $chains] / 2}] summarise
close $summary
puts [string trimright [read [set file [open [file join $folder summary.txt]]]]]
close $file
exit [expr {$failed > 0}]
