# tclsh benches/logic.tcl ?-table PATH?
# The calibration loop of gouge_trim and ftda_model at the three corners of the model table
# (rtl/ftda_model.tbl unless given), in Icarus.

source [file join [file dirname [file normalize [info script]]] .. lib icarus.tcl]

proc main {argv} {
    set table [icarus::project_path rtl/ftda_model.tbl]
    foreach {option value} $argv {
        if {$option ne "-table" || $value eq ""} {
            error "usage: tclsh benches/logic.tcl ?-table PATH?"
        }
        set table [file normalize $value]
    }
    if {![file isfile $table]} {
        error "no model table at $table"
    }

    set folder [icarus::run_folder logic]
    set vvp [icarus::compile $folder logic_tb \
        {benches/logic_tb.sv rtl/gouge_trim.sv rtl/trim_search.sv rtl/ftda_model.sv} \
        [list Table [icarus::string_value $table]]]
    set output [icarus::simulate $folder $vvp]

    # FAIL lines, a line for each lane, then the verdict
    set verdict {}
    set failed 0
    foreach line [icarus::own_lines $output logic_tb:] {
        if {[string match "FAIL *" $line]} {
            incr failed
        } elseif {[regexp {^(\d+) checks, (\d+) failures, (\d+) unknown$} $line -> checks failures unknowns]} {
            if {[llength $verdict]} {
                error "two verdicts from the testbench"
            }
            set verdict [list $checks $failures $unknowns]
            continue
        } elseif {![regexp {^\S+ (centred|rail_low|rail_high) (locked after|held at) } $line]} {
            error "unparsed line from the testbench: $line"
        }
        puts $line
    }
    if {![llength $verdict]} {
        error "no verdict from the testbench"
    }
    lassign $verdict checks failures unknowns
    if {$failed != $failures} {
        error "the testbench counted $failures failures but printed $failed"
    }

    puts "checks = $checks"
    puts "failures = $failures"
    if {$unknowns > 0} {
        error "$unknowns checks saw an unknown output of gouge_trim"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "logic: $message"
    exit 1
}
