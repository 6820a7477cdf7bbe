# tclsh benches/reset.tcl
# gouge_trim in Icarus from unknown or random inputs through an asynchronous reset; every
# output bit must be known from reset on, while the inputs that act are at defined levels.

source [file join [file dirname [file normalize [info script]]] .. lib icarus.tcl]

proc main {} {
    set folder [icarus::run_folder reset]
    set vvp [icarus::compile $folder reset_tb {benches/reset_tb.sv rtl/gouge_trim.sv rtl/trim_search.sv}]
    set output [icarus::simulate $folder $vvp]

    set verdict {}
    foreach line [icarus::own_lines $output reset_tb:] {
        if {[regexp {^(\d+) checks, (\d+) unknown output bits, (\d+) wrong, (\d+) unknown before reset$} $line \
                -> checks unknowns wrong before]} {
            if {[llength $verdict]} {
                error "two verdicts from the testbench"
            }
            set verdict [list $checks $unknowns $wrong $before]
        } elseif {[regexp {^(UNKNOWN|WRONG) } $line]} {
            puts $line
        } else {
            error "unparsed line from the testbench: $line"
        }
    }
    if {![llength $verdict]} {
        error "no verdict from the testbench"
    }
    lassign $verdict checks unknowns wrong before

    puts "checks = $checks"
    puts "unknown_outputs = $unknowns"

    # the outputs must start unknown, or the test shows nothing
    if {$before == 0} {
        error "no output was unknown before reset"
    }
    if {$wrong > 0} {
        error "$wrong checks found a known output off the reset state"
    }
}

if {[catch main message]} {
    puts stderr "reset: $message"
    exit 1
}
