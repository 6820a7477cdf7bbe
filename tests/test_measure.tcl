set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set scratch_files {}

proc scratch {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratch_files $path
    return $path
}

# edge table of two generators with their own gains about the input midpoint
proc edge_text {gain_a gain_b tins {offset 0.0}} {
    set text "tin t_in1 t_in2 t_ya t_yb\n"
    foreach tin $tins {
        set t_in1 100e-9
        set t_in2 [expr {$t_in1 + $tin}]
        set middle [expr {($t_in1 + $t_in2) / 2.0}]
        set input [expr {$tin - $offset}]
        append text [format "%.12e %.12e %.12e %.12e %.12e\n" $tin $t_in1 $t_in2 \
            [expr {$middle + 1.5e-9 + $gain_a * $input}] [expr {$middle + 1.5e-9 - $gain_b * $input}]]
    }
    return $text
}

proc edges {args} {
    measure::read_table [scratch [edge_text {*}$args]]
}

# tout of 64 tin plus a bump on y_a at each of -20, -10, 0, 10, 20 ps
proc bumped {bumps} {
    set text "tin t_ya t_yb\n"
    foreach step {-2 -1 0 1 2} bump $bumps {
        set tin [expr {$step * 10e-12}]
        append text [format "%.12e %.12e %.12e\n" $tin [expr {1.5e-9 + 32 * $tin + $bump}] [expr {1.5e-9 - 32 * $tin}]]
    }
    measure::read_table [scratch $text]
}

# reading tables

test read_wrdata_layout {
    set table [measure::read_table [scratch " time            v(y_a)          v(y_b)         \n 0.00000000e+00  1.20000000e+00 -1.0E-03 \n 1.234000e-09  5.0e-1  1E-09 \n"]]
    same [dict keys $table] {time v(y_a) v(y_b)}
    lassign [measure::column $table V(Y_B)] first second
    near $first -1e-3 1e-15
    near $second 1e-9 1e-21
    near [lindex [measure::column $table time] 1] 1.234e-9 1e-21
}

test read_missing_file {
    expect_error {measure::read_table /nonexistent/edges.txt} {*no such file*}
}

test read_missing_column {
    set table [measure::read_table [scratch "tin t_ya\n0 1e-9\n"]]
    expect_error {measure::column $table t_yb} {*no column t_yb*}
}

test read_garbled_number {
    expect_error {measure::read_table [scratch "tin t_ya\n0 1.2.3e-9\n"]} {*not a number*}
    expect_error {measure::read_table [scratch "tin t_ya\n0 0x10\n"]} {*not a number*}
}

test read_nan {
    expect_error {measure::read_table [scratch "tin t_ya\n0 nan\n"]} {*not a number*}
    expect_error {measure::read_table [scratch "tin t_ya\n0 -Inf\n"]} {*not a number*}
}

test read_empty {
    expect_error {measure::read_table [scratch ""]} {*no data rows*}
    expect_error {measure::read_table [scratch "tin t_ya t_yb\n\n"]} {*no data rows*}
}

test read_ragged_row {
    expect_error {measure::read_table [scratch "tin t_ya t_yb\n0 1e-9 2e-9\n1e-11 1e-9\n"]} {*row 2 has 2 fields*}
}

test read_without_header {
    expect_error {measure::read_table [scratch "0 1e-9\n1e-11 2e-9\n"]} {*header*}
}

# crossings

test crossing_rise_and_fall {
    set times {0 1.0e-9 1.1e-9 2.0e-9 2.4e-9 3e-9}
    set values {0 0 1.2 1.2 0 0}
    set edges [measure::crossings $times $values 0.3]
    near [dict get $edges rise] 1.025e-9 1e-21
    near [dict get $edges fall] 2.3e-9 1e-21
}

test crossing_counts_every_edge {
    set edges [measure::crossings {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5]
    same [dict get $edges rise] {0.5 2.5 4.5}
    same [dict get $edges fall] {1.5 3.5}
}

test crossing_time_backwards {
    expect_error {measure::crossings {0 2 1} {0 1 0} 0.5} {*time goes back*}
}

# gain

test gain_exact {
    near [measure::gain [edges 32 32 {-20e-12 20e-12}] -20e-12 20e-12] 32.0 1e-6
}

test gain_sign_with_outputs_swapped {
    near [measure::gain [edges -32 -32 {-20e-12 20e-12}] -20e-12 20e-12] -32.0 1e-6
}

test gain_other_points_ignored {
    near [measure::gain [edges 30 30 {-30e-12 -20e-12 0 20e-12 30e-12}] -20e-12 20e-12] 30.0 1e-6
}

test gain_missing_point {
    set table [edges 32 32 {-20e-12 0}]
    expect_error {measure::gain $table -20e-12 20e-12} {*0 rows at tin = 20 ps*}
}

test gain_repeated_point {
    set table [edges 32 32 {-20e-12 20e-12 20e-12}]
    expect_error {measure::gain $table -20e-12 20e-12} {*2 rows at tin = 20 ps*}
}

# referring to in1 instead of the midpoint would give 33.5 and 31.5
test generator_gains_from_midpoint {
    set table [edges 33 31 {-20e-12 20e-12}]
    set gains [measure::generator_gains $table -20e-12 20e-12]
    near [dict get $gains gain_a] 33.0 1e-6
    near [dict get $gains gain_b] 31.0 1e-6
    near [measure::gain $table -20e-12 20e-12] 32.0 1e-6
}

# line fit and linearity

test linefit_exact {
    lassign [measure::linefit {-1 0 1 3} {-1 2 5 11}] slope intercept
    near $slope 3.0 1e-12
    near $intercept 2.0 1e-12
}

test linefit_degenerate {
    expect_error {measure::linefit {1 1} {0 1}}
    expect_error {measure::linefit {1} {0}}
}

test linearity_of_line {
    near [measure::linearity_pct [edges 32 32 {-20e-12 -10e-12 0 10e-12 20e-12}] -20e-12 20e-12] 0.0 1e-6
}

# Bumps of 5 ps at the first point and 10 ps at the last leave residuals of 4 and 5 ps, over a
# fitted slope of 64.1, so 5 ps of 2564 ps. The mirror leaves 5 ps first over a slope of 63.9.
test linearity_worst_at_last_point {
    near [measure::linearity_pct [bumped {5e-12 0 0 0 10e-12}] -20e-12 20e-12] [expr {100 * 5.0 / 2564}] 1e-6
}

test linearity_worst_at_first_point {
    near [measure::linearity_pct [bumped {10e-12 0 0 0 5e-12}] -20e-12 20e-12] [expr {100 * 5.0 / 2556}] 1e-6
}

test linearity_window_end_missing {
    set table [edges 32 32 {-20e-12 -10e-12 0 10e-12}]
    expect_error {measure::linearity_pct $table -20e-12 20e-12} {*rows at tin = 20 ps*}
}

# offset

test offset_positive {
    near [measure::offset [edges 32 32 {-10e-12 0 10e-12} 3e-12] {-10e-12 0 10e-12}] 3.0 1e-6
}

test offset_negative {
    near [measure::offset [edges 26 38 {-10e-12 0 10e-12} -3e-12] {-10e-12 0 10e-12}] -3.0 1e-6
}

test offset_missing_point {
    set table [edges 32 32 {-10e-12 10e-12}]
    expect_error {measure::offset $table {-10e-12 0 10e-12}} {*0 rows at tin = 0 ps*}
}

# lock

test lock_after_overshoot {
    same [measure::lock_cycles {12 13 14 15 16 17 16 17 16 17 16}] 5
}

test lock_going_down {
    same [measure::lock_cycles {12 11 10 11 10 11 10 11}] 2
}

test lock_at_start {
    same [measure::lock_cycles {12 13 12 13 12 13}] 1
}

test lock_hold_breaks_dither {
    same [measure::lock_cycles {12 13 14 14 13 14 13 14 13}] 4
}

test lock_never {
    expect_error {measure::lock_cycles {12 13 14 15 16 17 18 19 20 21 22 23 24 24 24 24}} {*never settles*}
    expect_error {measure::lock_cycles {12 13 14 15 16 15 16 15}} {*never settles*}
    expect_error {measure::lock_cycles {12 14 12 14 12 14 12 14}} {*never settles*}
    expect_error {measure::lock_cycles {}} {*never settles*}
}

test lock_fractional_code {
    expect_error {measure::lock_cycles {12 13 12.5 13 12 13 12}} {*whole number*}
}

# sentinel

test sentinel_found_with_its_row {
    set table [dict create tin {-20e-12 20e-12} code {12.0 12.0} t_ya {1e-9 -1.0}]
    expect_error {measure::check_measured $table edges.txt} {edges.txt: the deck measured nothing for t_ya in row 2 (code 12, tin 20 ps)*}
}

test sentinel_near_miss_accepted {
    measure::check_measured [dict create t_ya {-0.999 -1.001 1e-9}] edges.txt
}

# trim search

proc search_table {low high a_low b_low a_high b_high {vdd 1.2}} {
    dict create low [list $low] high [list $high] vdd [list $vdd] grant_a_low [list $a_low] \
        grant_b_low [list $b_low] grant_a_high [list $a_high] grant_b_high [list $b_high]
}

test search_flipped {
    set outcome [measure::search_outcome [search_table 16.0 17.0 1.2 0.0 0.0 1.2]]
    same [dict get $outcome codes] {16 17}
    same [dict get $outcome flipped] 1
    same [dict get $outcome railed] 0
}

test search_railed_at_either_end {
    set top [measure::search_outcome [search_table 23 24 1.2 0.0 1.2 0.0]]
    same [dict get $top codes] {24 24}
    same [dict get $top railed] 1
    same [dict get $top flipped] 0
    set bottom [measure::search_outcome [search_table 0 1 0.0 1.2 0.0 1.2]]
    same [dict get $bottom codes] {0 0}
    same [dict get $bottom railed] 1
}

# the rail pattern away from a rail, and each rail's pattern at the other end
test search_inconsistent {
    expect_error {measure::search_outcome [search_table 5 6 1.2 0.0 1.2 0.0]} {inconsistent search*}
    expect_error {measure::search_outcome [search_table 22 23 0.0 1.2 0.0 1.2]} {inconsistent search*}
    expect_error {measure::search_outcome [search_table 0 1 1.2 0.0 1.2 0.0]} {inconsistent search*}
    expect_error {measure::search_outcome [search_table 23 24 0.0 1.2 0.0 1.2]} {inconsistent search*}
    expect_error {measure::search_outcome [search_table 16 17 0.0 1.2 1.2 0.0]} {inconsistent search: grant_b at code 16 and grant_a at code 17}
}

test search_codes_out_of_range {
    expect_error {measure::search_outcome [search_table 15 17 1.2 0.0 0.0 1.2]} {*not two adjacent codes*}
    expect_error {measure::search_outcome [search_table 24 25 1.2 0.0 0.0 1.2]} {*not two adjacent codes*}
    expect_error {measure::search_outcome [search_table 15.5 16.5 1.2 0.0 0.0 1.2]} {*not two adjacent codes*}
}

test search_one_row_only {
    set table [search_table 16 17 1.2 0.0 0.0 1.2]
    dict for {name values} $table {
        dict lappend table $name [lindex $values 0]
    }
    expect_error {measure::search_outcome $table} {*one row, found 2*}
}

# high above 80 % and low below 20 % of the supply
test search_grant_levels {
    same [measure::granted 0.97 0.23 1.2 16] a
    expect_error {measure::granted 0.95 0.0 1.2 16} {grant_a at code 16 is 0.95 V, neither low nor high}
    expect_error {measure::granted 1.2 0.25 1.2 16} {grant_b at code 16 is 0.25 V, neither low nor high}
    expect_error {measure::granted 1.2 1.2 1.2 16} {code 16 gave both grants}
    expect_error {measure::granted 0.0 0.0 1.2 16} {code 16 gave no grant}
}

test search_sentinel {
    expect_error {measure::search_outcome [search_table 16 17 1.2 0.0 -1.0 1.2]} {*measured nothing for grant_a_high*}
}

# function

# 0 to 1.2 V with 20 ps edges, one {rise fall} a pulse, an empty fall for none
proc pulses {list} {
    set points {0.0 0.0}
    foreach pulse $list {
        lassign $pulse rise fall
        lappend points [expr {$rise - 10e-12}] 0.0 [expr {$rise + 10e-12}] 1.2
        if {$fall ne {}} {
            lappend points [expr {$fall - 10e-12}] 1.2 [expr {$fall + 10e-12}] 0.0
        }
    }
    lappend points 1.0 [lindex $points end]
}

proc sample {points times} {
    set values {}
    foreach time $times {
        set value [lindex $points end]
        for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
            lassign [lrange $points $index $index+3] t0 v0 t1 v1
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend values $value
    }
    return $values
}

# pairs every 100 ns, y_a at 1.5 ns + 32 tin and y_b at 1.5 ns - 32 tin, both reset 50 ns later
set pair_tins {20e-12 -20e-12 5e-12 -5e-12 0}
set windows {}
set good(y_a) {}
set good(y_b) {}
foreach tin $pair_tins {
    set start [expr {[llength $windows] * 100e-9}]
    lappend windows [list $start [expr {$start + 100e-9}] $tin]
    lappend good(y_a) [list [expr {$start + 11.5e-9 + 32 * $tin}] [expr {$start + 61e-9}]]
    lappend good(y_b) [list [expr {$start + 11.5e-9 - 32 * $tin}] [expr {$start + 61e-9}]]
}

proc check {y_a y_b} {
    set points_a [pulses $y_a]
    set points_b [pulses $y_b]
    set times [lsort -real -unique [concat [dict keys $points_a] [dict keys $points_b] 0.6e-6]]
    measure::function_check $::windows $times [sample $points_a $times] [sample $points_b $times] 0.6
}

test function_good {
    same [check $good(y_a) $good(y_b)] {}
    same [measure::function_works $windows {0 1e-6} {0 0} {0 0} 0.6] 0
}

test function_glitch {
    set glitched [linsert $good(y_a) 1 {105e-9 105.2e-9}]
    set failures [check $glitched $good(y_b)]
    same [llength $failures] 1
    same [lindex $failures 0] {pair 2 (tin -20 ps): y_a rose 2 and fell 2 times}
}

test function_missing_reset {
    set stuck [lreplace $good(y_b) end end [list [lindex $good(y_b) end 0] {}]]
    set failures [check $good(y_a) $stuck]
    same $failures {{pair 5 (tin 0 ps): y_b rose 1 and fell 0 times}}
}

test function_second_rise_without_reset {
    set again [lreplace $good(y_a) end end [lindex $good(y_a) end] [list 480e-9 {}]]
    same [check $again $good(y_b)] {{pair 5 (tin 0 ps): y_a rose 2 and fell 1 times}}
}

test function_late_reset {
    set late [lreplace $good(y_a) 0 1 [list [lindex $good(y_a) 0 0] 105e-9] {150e-9 205e-9}]
    set failures [check $late $good(y_b)]
    if {"pair 2 (tin -20 ps): y_a fell before it rose" ni $failures} {
        error "late reset not found in: $failures"
    }
}

test function_wrong_order {
    set failures [check $good(y_b) $good(y_a)]
    same $failures {{pair 1 (tin 20 ps): y_a came first} {pair 2 (tin -20 ps): y_b came first} {pair 3 (tin 5 ps): y_a came first} {pair 4 (tin -5 ps): y_b came first}}
}

test function_stray_edge_between_windows {
    set short [lreplace $windows 2 2 [list 200e-9 280e-9 5e-12]]
    set points_a [pulses [linsert $good(y_a) 3 {290e-9 295e-9}]]
    set points_b [pulses $good(y_b)]
    set times [lsort -real -unique [concat [dict keys $points_a] [dict keys $points_b]]]
    set failures [measure::function_check $short $times [sample $points_a $times] [sample $points_b $times] 0.6]
    same $failures {{y_a edge at 2.9e-07 s lies in no pair window} {y_a edge at 2.95e-07 s lies in no pair window}}
}

test function_power_up_glitch_ignored {
    set late_start [lreplace $windows 0 0 [list 5e-9 100e-9 20e-12]]
    set points_a [pulses [linsert $good(y_a) 0 {1e-9 2e-9}]]
    set points_b [pulses $good(y_b)]
    set times [lsort -real -unique [concat [dict keys $points_a] [dict keys $points_b]]]
    same [measure::function_check $late_start $times [sample $points_a $times] [sample $points_b $times] 0.6] {}
}

test function_power_up_glitch_after_ramp {
    set late_start [lreplace $windows 0 0 [list 5e-9 100e-9 20e-12]]
    set points_a [pulses [linsert $good(y_a) 0 {1e-9 2e-9}]]
    set points_b [pulses $good(y_b)]
    set times [lsort -real -unique [concat [dict keys $points_a] [dict keys $points_b]]]
    same [measure::function_check $late_start $times [sample $points_a $times] [sample $points_b $times] 0.6 0.5e-9] \
        {{y_a edge at 1e-09 s lies in no pair window} {y_a edge at 2e-09 s lies in no pair window}}
    same [measure::function_check $late_start $times [sample $points_a $times] [sample $points_b $times] 0.6 2.5e-9] {}
}

test function_judged_from_after_first_window {
    expect_error {measure::function_check $windows {0 1e-6} {0 0} {0 0} 0.6 200e-9} {*between 0 and the first window*}
}

test function_record_too_short {
    expect_error {measure::function_check $windows {0 100e-9} {0 0} {0 0} 0.6} {*waveform covers*}
}

test function_windows_overlap {
    expect_error {measure::function_check {{0 100e-9 0} {50e-9 150e-9 0}} {0 1e-6} {0 0} {0 0} 0.6} {*without overlap*}
}

file delete {*}$scratch_files

test farthest_picks_either_order {
    near [measure::farthest 32.0 {30.0 33.0}] 30.0 0
    near [measure::farthest 32.0 {33.0 30.0}] 30.0 0
    near [measure::farthest 32.0 {31.0 35.0}] 35.0 0
    expect_error {measure::farthest 32.0 {}}
    expect_error {measure::farthest 32.0 {31.0 x}}
}

# waveform sampled every ps: a step of height 0.3 V settling with tau after start, plus a slow drift
proc settling_wave {tau drift {stop 200e-12}} {
    set times {}
    set values {}
    for {set step -20} {$step * 1e-12 <= $stop} {incr step} {
        set x [expr {$step * 1e-12}]
        lappend times [expr {1e-9 + $x}]
        lappend values [expr {$x < 0 ? 0.0 : 0.3 * (1 - exp(-$x / $tau)) - $drift * $x}]
    }
    return [list $times $values]
}

# within 1 % of 0.3 V at tau ln 100 = 47.43 ps, so the last sample outside is at 47 ps
test settle_time_known {
    lassign [settling_wave 10.3e-12 0.0] times values
    near [measure::settle_time $times $values 1e-9 100e-12 150e-12 0.01] 47e-12 1e-15
}

# a drift of 1 % per 100 ps is the final value moving, not settling
test settle_time_with_drift {
    lassign [settling_wave 10.3e-12 3e7] times values
    set settled [measure::settle_time $times $values 1e-9 100e-12 150e-12 0.01]
    if {$settled < 46e-12 || $settled > 48e-12} {
        error "settled at $settled s"
    }
}

test settle_time_not_flat {
    lassign [settling_wave 60e-12 0.0] times values
    expect_error {measure::settle_time $times $values 1e-9 100e-12 150e-12 0.01} {*not flat*}
}

test settle_time_short_wave {
    lassign [settling_wave 10e-12 0.0 120e-12] times values
    expect_error {measure::settle_time $times $values 1e-9 100e-12 150e-12 0.01} {*waveform covers*}
}

test settle_time_window_swapped {
    lassign [settling_wave 10e-12 0.0] times values
    expect_error {measure::settle_time $times $values 1e-9 150e-12 100e-12 0.01} {*fit window*}
}
