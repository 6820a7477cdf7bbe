# Offset and trimmed gain under mismatch at the code where each outer corner calibrates, then the
# offset at tt at the ends of the trim range (the offset row holds mid-code), outside CI.
# tclsh benches/calibrated.tcl ?-view extracted|schematic? ?-corners ss_cold,ff_hot? ?-tt_codes 0,24?
#   ?-jobs 4?
# writes build/calibrated/summary.txt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

array set option {-view extracted -corners ss_cold,ff_hot -tt_codes 0,24 -jobs 4}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        error "unknown option $key"
    }
    set option($key) $value
}
set folder build/calibrated
file delete -force $folder
file mkdir $folder
set view_flag [expr {$option(-view) eq "schematic" ? "--schematic" : ""}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# signoff sim exits non-zero while a row is missed, so each run is judged by what it printed
proc sim {log args} {
    catch {exec signoff sim signoff/ftda.toml {*}$args >$log 2>@1}
    set text [slurp $log]
    if {![regexp -line {^row \S+, (met|missed)} $text]} {
        error "signoff sim $args printed no row, see $log"
    }
    return $text
}

# the last line of offset_groups.tcl's table: the offset sigma of the whole kit's mismatch over 30
# samples at one corner and code
proc whole_offset {corner code} {
    global option
    if {[catch {exec tclsh benches/offset_groups.tcl -view $option(-view) -corner $corner \
            -code $code -samples 30 -groups whole -jobs $option(-jobs) 2>@1} table]} {
        error "offset at $corner, code $code failed: $table"
    }
    return [lindex [split $table \n] end]
}

set summary {}
foreach corner [split $option(-corners) ,] {
    # the trimmed bench runs its nominal part and its 20 mismatch samples in one call; the nominal
    # line gives the code pair that the part dithers between at this corner, and the upper code has
    # the smaller slow current, so its offset is the larger
    set text [sim $folder/trimmed.$corner.log trimmed --corner $corner --samples 20 {*}$view_flag]
    if {![regexp -line "^trimmed $corner: .*code_low=(\\d+)" $text -> low]
            || ![regexp -line "^trimmed $corner: .*code_high=(\\d+)" $text -> high]} {
        error "no dither codes of the nominal part in $folder/trimmed.$corner.log"
    }
    lappend summary "$corner: nominal part dithers between codes $low and $high"

    lappend summary [whole_offset $corner $high]

    foreach line [split $text \n] {
        if {[regexp {^(trimmed \S+|row \S+,)} $line]} {
            lappend summary "  $line"
        }
    }
}
# the sigma at codes 0 and 24 that the calibration records draw each die's offset with
foreach code [split $option(-tt_codes) ,] {
    lappend summary "tt: offset at code $code" [whole_offset tt $code]
}
set channel [open $folder/summary.txt w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
