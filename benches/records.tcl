# tclsh benches/records.tcl ?-table PATH? ?-sigma_ps S0,S12,S24? ?-draws N? ?-seed N?
# Calibration of gouge_trim around ftda_model from codes 0, 12 and 24 at every corner of the
# model table. Each die draws one normal deviate, and its input-referred offset at each code is
# that deviate times the sigma measured at the code (the offset bench's figures at codes 0, 12 and
# 24, linear in between; one figure serves every code). Prints cycles to lock and final codes.

source [file join [file dirname [file normalize [info script]]] .. lib icarus.tcl]

set limit 20

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# a simple reStructuredText table
proc table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %-$width s}] "  "]
    puts $rule
    puts [string trimright [format $format {*}$header]]
    puts $rule
    foreach row $rows {
        puts [string trimright [format $format {*}$row]]
    }
    puts $rule
}

proc main {argv} {
    global limit
    set table [icarus::project_path rtl/ftda_model.tbl]
    set sigma_ps {0.739 0.717 0.767}
    set draws 100
    set seed 1
    foreach {option value} $argv {
        switch -- $option {
            -table {set table [file normalize $value]}
            -sigma_ps {set sigma_ps $value}
            -draws {set draws $value}
            -seed {set seed $value}
            default {error "usage: tclsh benches/records.tcl ?-table PATH? ?-sigma_ps S0,S12,S24? ?-draws N? ?-seed N?"}
        }
    }
    if {![file isfile $table]} {
        error "no model table at $table"
    }
    set sigma_ps [split $sigma_ps ", "]
    set sigma_ps [lsearch -all -inline -not -exact $sigma_ps ""]
    if {[llength $sigma_ps] == 1} {
        set sigma_ps [lrepeat 3 [lindex $sigma_ps 0]]
    }
    if {[llength $sigma_ps] != 3} {
        error "sigma_ps takes one sigma or three, at codes 0, 12 and 24"
    }
    foreach sigma $sigma_ps {
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "sigma_ps must hold non-negative numbers, not $sigma"
        }
    }
    if {![string is integer -strict $draws] || $draws < 1 || ![string is integer -strict $seed]} {
        error "draws and seed must be whole numbers"
    }
    lassign $sigma_ps sigma_code0 sigma_mid sigma_code24

    set folder [icarus::run_folder records]
    set vvp [icarus::compile $folder records_tb \
        {benches/records_tb.sv rtl/gouge_trim.sv rtl/trim_search.sv rtl/ftda_model.sv} \
        [list Table [icarus::string_value $table] Draws $draws Seed $seed SigmaNs [expr {$sigma_mid * 1e-3}] \
            SigmaCode0Ns [expr {$sigma_code0 * 1e-3}] SigmaCode24Ns [expr {$sigma_code24 * 1e-3}]]]
    set output [icarus::simulate $folder $vvp]

    # corner start draw offset_ps lock_cycle low high, lock_cycle -1 when never locked
    set records [dict create]
    set offsets {}
    foreach line [icarus::own_lines $output records_tb:] {
        if {![regexp {^(\S+) (\d+) (\d+) (-?[\d.]+) (-?\d+) (\d+) (\d+)$} $line -> corner start draw offset cycles low high]} {
            error "unparsed line from the testbench: $line"
        }
        dict lappend records [list $corner $start] [list $cycles $low $high]
        lappend offsets $offset
    }
    if {[llength $offsets] != 9 * $draws} {
        error "[llength $offsets] records, expected [expr {9 * $draws}]"
    }

    set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap offset $offsets {expr {($offset - $mean) ** 2}}]] / ([llength $offsets] - 1))}]
    puts [format "%d dies a corner and start code, offsets drawn at %.2f, %.2f and %.2f ps sigma at codes 0, 12 and 24 (seed %d): mid-code mean %.3f ps, sigma %.3f ps" \
        $draws $sigma_code0 $sigma_mid $sigma_code24 $seed $mean $spread]
    puts "model table $table, run in $folder\n"

    set rows {}
    foreach corner {tt ss_cold ff_hot} {
        foreach start {0 12 24} {
            set lanes [dict get $records [list $corner $start]]
            set locked [lsearch -all -inline -not -exact [lmap lane $lanes {lindex $lane 0}] -1]
            set unlocked [expr {[llength $lanes] - [llength $locked]}]
            set within [llength [lmap cycles $locked {if {$cycles > $limit} continue; set cycles}]]

            # a die that never locks counts as the slowest
            set ranked [lmap lane $lanes {expr {[lindex $lane 0] < 0 ? 1e9 : [lindex $lane 0]}}]
            set middle [median $ranked]
            set middle [expr {$middle >= 1e9 ? "never" : [format %g $middle]}]
            set worst [expr {$unlocked ? "never ($unlocked)" : [tcl::mathfunc::max {*}$locked]}]

            set lows [lmap lane $lanes {lindex $lane 1}]
            set highs [lmap lane $lanes {lindex $lane 2}]
            set codes "[tcl::mathfunc::min {*}$lows] to [tcl::mathfunc::max {*}$highs]"
            lappend rows [list $corner $start [format "%.0f %%" [expr {100.0 * $within / [llength $lanes]}]] \
                $middle $worst $codes]
        }
    }
    table [list corner start "locked within $limit" "median cycles" "worst cycles" "final codes"] $rows
}

if {[catch {main $argv} message]} {
    puts stderr "records: $message"
    exit 1
}
