# Runs the short benches once at the crossings of the specification's ranges, outside CI.
# tclsh benches/crossings.tcl ?JOBS?  writes build/crossings/ftda.crossings.toml and summary.txt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set folder build/crossings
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

set queue {}
foreach {name process vdd temp res cap hbt} $crossings {
    foreach bench $benches {
        lappend queue [list $bench $name]
    }
    if {$name in $calibrated} {
        lappend queue [list calibrate $name]
    }
}

# one signoff sim a job, each in its own log
set running {}
set failed 0
set summary [open [file join $folder summary.txt] w]
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job bench corner
        set log [file join $folder $bench.$corner.log]
        set channel [open "|signoff sim $config $bench --corner $corner >$log 2>@1" r]
        fconfigure $channel -blocking 0
        lappend running [list $channel $job $log]
    }
    after 500
    set still {}
    foreach entry $running {
        lassign $entry channel job log
        read $channel
        if {![eof $channel]} {
            lappend still $entry
            continue
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            incr failed
            puts $summary "$job: signoff sim failed, see $log"
        }
        set text [read [set file [open $log]]]
        close $file
        foreach line [split $text \n] {
            if {[string match "row *" $line] || [regexp {^\S+ \S+: } $line]} {
                puts $summary "$job: $line"
            }
        }
        flush $summary
    }
    set running $still
}
close $summary
puts [string trimright [read [set file [open [file join $folder summary.txt]]]]]
close $file
exit [expr {$failed > 0}]
