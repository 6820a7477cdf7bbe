# tclsh tests/run.tcl ?PATTERN?  runs every tests/test_*.tcl, or those whose name holds PATTERN

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : ""}]

set passed 0
set failed 0
foreach path [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set name [file tail $path]
    if {![string match *$pattern* $name]} {
        continue
    }

    # each file runs in its own interpreter, so that its procs and errors stay there
    set child [interp create]
    $child alias exit error "exit called from a test file"
    $child eval [list source [file join $here harness.tcl]]
    set status [catch {$child eval [list source $path]} message]
    if {[catch {$child eval {list $harness::passed $harness::failed}} counts]} {
        set counts {0 0}
    }
    lassign $counts file_passed file_failed
    interp delete $child

    if {$status} {
        puts "FAIL $name: $message"
        incr file_failed
    } elseif {$file_passed + $file_failed == 0} {
        puts "FAIL $name: no tests"
        incr file_failed
    }
    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
