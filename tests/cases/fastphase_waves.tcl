# Writes settle.txt and window.txt of the measure_fastphase cases: tclsh tests/cases/fastphase_waves.tcl
# nw is 0 until b2 at 1 ns, rises in a line to 0.3 V at 80 ps and falls in a line to 0.1 V at 200 ps,
# sampled every 0.5 ps from 0.98 to 1.2 ns.

set here [file dirname [file normalize [info script]]]

proc wave {shape} {
    set rows [list " time nw"]
    for {set step 0} {$step <= 440} {incr step} {
        set time [expr {0.98e-9 + $step * 0.5e-12}]
        set x [expr {$time - 1e-9}]
        if {$shape eq "rising"} {
            set value [expr {$x < 0 ? 0.0 : 0.3 * (1 - exp(-$x / 15.04e-12))}]
        } elseif {$x < 0} {
            set value 0.0
        } elseif {$x < 80e-12} {
            set value [expr {0.3 * $x / 80e-12}]
        } else {
            set value [expr {0.3 - 0.2 * ($x - 80e-12) / 120e-12}]
        }
        lappend rows [format " %.10e %.10e" $time $value]
    }
    if {$shape eq "garbled"} {
        lset rows 241 "[lindex [lindex $rows 241] 0] 0.3O"
    }
    return [join $rows \n]\n
}

proc write {folder name text} {
    set channel [open [file join $::here $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

set header "settle_b2 t_b1 t_b2 t_b2_low t_b2_high t_shi t_shi_high t_shi_low\n"
set normal "1.0e-9 1.050e-9 1.100e-9 1.085e-9 1.125e-9 1.190e-9 1.180e-9 1.200e-9\n"
foreach {folder shape window} [list \
        measure_fastphase good $normal \
        measure_fastphase_rising rising $normal \
        measure_fastphase_settle_garbled garbled $normal \
        measure_fastphase_shi_early good "1.0e-9 1.050e-9 1.100e-9 1.085e-9 1.125e-9 1.095e-9 1.090e-9 1.098e-9\n" \
        measure_fastphase_shi_missing good "1.0e-9 1.050e-9 1.100e-9 1.085e-9 1.125e-9 -1 1.180e-9 1.200e-9\n"] {
    write $folder settle.txt [wave $shape]
    write $folder window.txt $header$window
}
