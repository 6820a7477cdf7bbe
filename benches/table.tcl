# Prints tout against tin and the gain of each code from an edge table written by a bench.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/table.tcl EDGES"
    exit 2
}
if {[catch {
    set edges [measure::read_table [lindex $argv 0]]
    set groups [list {} $edges]
    if {[dict exists $edges code]} {
        set groups {}
        foreach code [lsort -unique -real [measure::column $edges code]] {
            lappend groups [format %d [expr {round($code)}]] [measure::select $edges code $code]
        }
    }
    foreach {code group} $groups {
        if {$code ne {}} {
            puts "code $code"
        }
        puts [format "%10s %12s" "tin (ps)" "tout (ps)"]
        foreach tin [measure::column $group tin] ya [measure::column $group t_ya] yb [measure::column $group t_yb] {
            puts [format "%10.1f %12.2f" [expr {$tin * 1e12}] [expr {($ya - $yb) * 1e12}]]
        }
        puts [format "gain per generator %.3f s/s" [measure::gain $group -20e-12 20e-12]]
    }
} message]} {
    puts stderr "table: $message"
    exit 1
}
