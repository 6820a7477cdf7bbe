set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path lines} {
    if {[catch {open $path} channel]} { return "" }
    set text [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work $root/build/flow
}
set config $root/flow/gouge_trim/config.mk
set sdc $root/flow/gouge_trim/constraint.sdc
set results $work/results/ihp-sg13g2/gouge_trim/base
set logs $work/logs/ihp-sg13g2/gouge_trim/base

# stock flow, from scratch
file mkdir $work
foreach folder {logs objects reports results} { file delete -force $work/$folder }
cd $work
set started [clock seconds]
if {[catch {exec make --file=$env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1 finish >& $work/flow.log}]} {
    puts stderr [tail $work/flow.log 30]
    fail "the flow stopped; see $work/flow.log"
}
puts "flow run took [expr {[clock seconds] - $started}] s"

# violations left by the detailed router
set metrics $logs/5_2_route.json
if {[catch {open $metrics} channel]} { fail "no detailed-route metrics at $metrics" }
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> violations]} {
    fail "no detailedroute__route__drc_errors in $metrics"
}
puts "route_violations = $violations"

# routed timing, one corner a session, with 5 % derates
set libraries [dict create \
    slow $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach file [list $results/6_final.odb $results/6_final.spef] {
    if {![file exists $file]} { fail "the flow left no $file" }
}
dict for {corner library} $libraries {
    set script $work/timing_$corner.tcl
    set channel [open $script w]
    puts $channel [string map [list @LIBRARY@ $library @ODB@ $results/6_final.odb @SPEF@ $results/6_final.spef @SDC@ $sdc] {
read_liberty @LIBRARY@
read_db @ODB@
read_spef @SPEF@
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source @SDC@
# the SDC's set_load is timed wrongly until the SPEF is read again
read_spef @SPEF@
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "worst setup = [worst_slack -max]"
puts "worst hold = [worst_slack -min]"
}]
    close $channel
    set log $work/timing_$corner.log
    if {[catch {exec openroad -no_init -threads 1 -exit $script >& $log}]} {
        puts stderr [tail $log 20]
        fail "timing at the $corner corner stopped; see $log"
    }
    set text [read [set channel [open $log]]]
    close $channel
    foreach check {setup hold} {
        if {![regexp "worst $check = (\\S+)" $text -> slack] || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no $check slack at the $corner corner in $log"
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}
