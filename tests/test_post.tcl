set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches post.tcl]
set cases [file join $root tests cases]

# Runs post.tcl with SIGNOFF_DIR and the given variables as its only SIGNOFF_* and VDD settings,
# and returns its exit code, its figures as a dict and its stderr.
proc run_post {bench folder args} {
    set saved [array get ::env]
    foreach name [array names ::env] {
        if {[string match SIGNOFF_* $name] || $name eq "VDD"} {
            unset ::env($name)
        }
    }
    if {$folder ne {}} {
        set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    }
    array set ::env $args

    lassign [chan pipe] error_read error_write
    set status [catch {exec [info nameofexecutable] $::post $bench 2>@ $error_write} output options]
    close $error_write
    set errors [read $error_read]
    close $error_read
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved

    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "post.tcl did not run: $output"
        }
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {$line eq {}} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line from post.tcl: $line"
        }
        dict set figures $name $value
    }
    return [list $code $figures $errors]
}

proc figures_of {result names} {
    lassign $result code figures errors
    if {$code != 0} {
        error "exit $code: $errors"
    }
    same [lsort [dict keys $figures]] [lsort $names]
    return $figures
}

# exit 1 with no figures, and the reason on stderr
proc post_fails {bench folder pattern} {
    lassign [run_post $bench $folder] code figures errors
    same $code 1
    same $figures {}
    if {![string match $pattern $errors]} {
        error "unexpected message: $errors"
    }
}

# gains of 33 and 31 at code 12, 27 and 25 at code 0, 39 and 37 at code 24, rows in the deck's order 12, 0, 24
test post_untrimmed {
    set figures [figures_of [run_post untrimmed measure_untrimmed_codes] {gain gain_a gain_b gain_code0 gain_code24}]
    near [dict get $figures gain] 32.0 1e-4
    near [dict get $figures gain_a] 33.0 1e-4
    near [dict get $figures gain_b] 31.0 1e-4
    near [dict get $figures gain_code0] 26.0 1e-4
    near [dict get $figures gain_code24] 38.0 1e-4
}

# The fast-phase cases are written by tests/cases/fastphase_waves.tcl. nw rises in a line to its peak
# 80 ps after the b2 edge of the settle run and first lies within 1 % of it at the sample at 79.5 ps,
# and shi falls 90 ps after b2 at +30 ps.
test post_fastphase {
    set figures [figures_of [run_post fastphase measure_fastphase] {td_ps b2_rise_ps shi_fall_ps settle_ps settle_margin_ps}]
    near [dict get $figures td_ps] 140.0 1e-6
    near [dict get $figures b2_rise_ps] 40.0 1e-6
    near [dict get $figures shi_fall_ps] 20.0 1e-6
    near [dict get $figures settle_ps] 79.5 1e-6
    near [dict get $figures settle_margin_ps] 10.5 1e-6
}

test post_fastphase_shi_before_b2 {
    post_fails fastphase measure_fastphase_shi_early {*shi falls before b1 or b2 rises*}
}

test post_fastphase_shi_missing {
    post_fails fastphase measure_fastphase_shi_missing {*window.txt: the deck measured nothing for t_shi in row 1*}
}

test post_fastphase_settle_garbled {
    post_fails fastphase measure_fastphase_settle_garbled {*settle.txt: row 241: nw is not a number: 0.3O*}
}

test post_fastphase_still_rising {
    post_fails fastphase measure_fastphase_rising {*settling: the waveform still rises at the end of the record*}
}

test post_untrimmed_without_codes {
    post_fails untrimmed measure_untrimmed {*no column code*}
}

test post_untrimmed_missing_edge {
    post_fails untrimmed measure_untrimmed_missing_edge {*edges.txt: the deck measured nothing for t_ya in row 6 (code 24, tin 20 ps)*}
}

test post_offset {
    set figures [figures_of [run_post offset measure_offset] {input_ps}]
    near [dict get $figures input_ps] 0.5 1e-4
}

# tout = 64 (tin - 0.25 ps), so both edges coincide at +0.25 ps
test post_core {
    set figures [figures_of [run_post core measure_core] {offset_ps gain}]
    near [dict get $figures offset_ps] 0.25 1e-6
    near [dict get $figures gain] 32.0 1e-6
}

test post_core_missing_edge {
    lassign [run_post core measure_core_missing] code figures errors
    same $code 1
    same $figures {}
    if {![string match "*measured nothing for t_yb in row 3 (tin 10 ps)*" $errors]} {
        error "unexpected message: $errors"
    }
}

test post_offset_missing_edge {
    post_fails offset measure_offset_missing_edge {*edges.txt: the deck measured nothing for t_ya in row 2 (code 12, tin 0 ps)*}
}

# an old record with codes 0 and 24 beside mid-code fails
test post_offset_three_codes {
    post_fails offset measure_offset_three_codes {*edges.txt holds codes {0 12 24}, expected {12}*}
}

# an old record without the search fails
test post_linearity_without_search {
    post_fails linearity measure_linearity {*search.txt: no such file*}
}

# Railed at 24, where a bow of 1 ps (tin / 10 ps)^2 on a gain of 32 leaves 2 ps over 2560 ps in the
# 20 ps window and 5 ps over 3840 ps in the 30 ps one. Code 23 has a gain of 30 and twice the bow.
test post_linearity_railed {
    set figures [figures_of [run_post linearity measure_linearity_railed] {flipped railed code_low code_high error_pct error30_pct gain}]
    same [dict get $figures flipped] 0
    same [dict get $figures railed] 1
    same [dict get $figures code_low] 24
    same [dict get $figures code_high] 24
    near [dict get $figures error_pct] [expr {100 * 2.0 / 2560}] 1e-5
    near [dict get $figures error30_pct] [expr {100 * 5.0 / 3840}] 1e-5
    near [dict get $figures gain] 32.0 1e-4
}

test post_calibrate {
    set figures [figures_of [run_post calibrate measure_calibrate] {lock_cycles locked_cycle}]
    same [dict get $figures lock_cycles] 5
    same [dict get $figures locked_cycle] 9
}

test post_calibrate_unlocked {
    lassign [run_post calibrate measure_calibrate_unlocked] code figures errors
    if {$code == 0} {
        error "a calibration whose locked output never rises passed"
    }
    if {![string match "*locked is low at the end*" $errors]} {
        error "unexpected complaint: $errors"
    }
}

test post_function_good {
    set result [run_post function measure_function SIGNOFF_VDD 1.2]
    set figures [figures_of $result {works pairs}]
    same [dict get $figures works] 1
    same [dict get $figures pairs] 5
    same [lindex $result 2] {}
}

test post_function_stuck {
    set result [run_post function measure_function_stuck VDD 1.2]
    set figures [figures_of $result {works pairs}]
    same [dict get $figures works] 0
    if {![string match "*pair 2 (tin -20 ps): y_b*" [lindex $result 2]]} {
        error "no reason for pair 2 on stderr: [lindex $result 2]"
    }
}

test post_function_power_up_pulse {
    set result [run_post function measure_function_power_up SIGNOFF_VDD 1.2]
    same [dict get [figures_of $result {works pairs}] works] 0
    if {![string match "*y_a edge at 8*lies in no pair window*" [lindex $result 2]]} {
        error "no report of the pulse before the first pair: [lindex $result 2]"
    }
}

test post_function_no_ramp_time {
    set result [run_post function measure_function_no_ramp SIGNOFF_VDD 1.2]
    same [lindex $result 0] 1
}

test post_function_without_supply {
    set result [run_post function measure_function]
    same [lindex $result 0] 1
    if {![string match "*SIGNOFF_VDD*" [lindex $result 2]]} {
        error "unexpected message: [lindex $result 2]"
    }
}

test post_garbled_number {
    lassign [run_post untrimmed measure_garbled] code figures errors
    same $code 1
    same $figures {}
    if {![string match "*not a number: nan*" $errors]} {
        error "unexpected message: $errors"
    }
}

test post_missing_file {
    lassign [run_post calibrate measure_untrimmed] code figures errors
    same $code 1
    if {![string match "*codes.txt: no such file*" $errors]} {
        error "unexpected message: $errors"
    }
}

test post_missing_point {
    post_fails offset measure_offset_missing_point {*0 rows at tin = -10 ps*}
}

test post_without_run_folder {
    same [lindex [run_post untrimmed {}] 0] 1
}

test post_unknown_bench {
    same [lindex [run_post power measure_untrimmed] 0] 2
}

# gains of 31 and 33 at the two codes, and a bow of 2 ps on one of them: 4 ps of 62 * 40 ps
# at code 11, or of 66 * 40 ps at code 12
set linearity_names {flipped railed code_low code_high error_pct error30_pct gain}

test post_linearity_worse_code_low {
    set figures [figures_of [run_post linearity measure_linearity_codes_low] $linearity_names]
    near [dict get $figures error_pct] [expr {100 * 4.0 / 2480}] 1e-5
    near [dict get $figures error30_pct] [expr {100 * 10.0 / 3720}] 1e-5
    near [dict get $figures gain] 32.0 1e-4
    same [dict get $figures flipped] 1
    same [dict get $figures railed] 0
    same [dict get $figures code_low] 11
    same [dict get $figures code_high] 12
}

test post_linearity_worse_code_high {
    set figures [figures_of [run_post linearity measure_linearity_codes_high] $linearity_names]
    near [dict get $figures error_pct] [expr {100 * 4.0 / 2640}] 1e-5
    near [dict get $figures error30_pct] [expr {100 * 10.0 / 3960}] 1e-5
    near [dict get $figures gain] 32.0 1e-4
}

set trimmed_names {flipped railed code_low gain_low code_high gain_high gain repeat_ps}

# gains of 30 and 33 at codes 17 and 18, then 31.5 and 34; the repeat is 0.5 ps off in the second
test post_trimmed_worse_first {
    set figures [figures_of [run_post trimmed measure_trimmed_low_worse] $trimmed_names]
    near [dict get $figures gain] 30.0 1e-4
    near [dict get $figures gain_low] 30.0 1e-4
    near [dict get $figures gain_high] 33.0 1e-4
    same [dict get $figures code_low] 17
    same [dict get $figures code_high] 18
    same [dict get $figures flipped] 1
    same [dict get $figures railed] 0
    near [dict get $figures repeat_ps] 0.0 1e-4
}

test post_trimmed_worse_second {
    set figures [figures_of [run_post trimmed measure_trimmed_high_worse] $trimmed_names]
    near [dict get $figures gain] 34.0 1e-4
    near [dict get $figures gain_low] 31.5 1e-4
    near [dict get $figures repeat_ps] 0.5 1e-4
}

test post_trimmed_needs_both_codes {
    post_fails trimmed measure_trimmed_one_code {*edges.txt holds codes {17}, expected {17 18}*}
}

# a railed sample reports its rail code and that code's gain at both codes
proc expect_railed {case code gain} {
    set figures [figures_of [run_post trimmed $case] $::trimmed_names]
    same [dict get $figures flipped] 0
    same [dict get $figures railed] 1
    same [dict get $figures code_low] $code
    same [dict get $figures code_high] $code
    near [dict get $figures gain_low] $gain 1e-4
    near [dict get $figures gain_high] $gain 1e-4
    near [dict get $figures gain] $gain 1e-4
}

# grant_a at 23 and 24: only code 24 counts (31.5), not 23 (30.0)
test post_trimmed_railed_high {
    expect_railed measure_trimmed_railed_high 24 31.5
}

# grant_b at 0 and 1: only code 0 counts (32.5), not 1 (34.0)
test post_trimmed_railed_low {
    expect_railed measure_trimmed_railed_low 0 32.5
}

test post_trimmed_inconsistent {
    post_fails trimmed measure_trimmed_inconsistent {*inconsistent search: grant_a at code 15 and grant_a at code 16*}
}

test post_trimmed_unflipped {
    post_fails trimmed measure_trimmed_unflipped {*inconsistent search: grant_b at code 15 and grant_a at code 16*}
}

test post_trimmed_railed_wrong_end {
    post_fails trimmed measure_trimmed_railed_wrong_end {*inconsistent search: grant_a at code 0 and grant_a at code 1*}
}

test post_trimmed_no_grant_at_rail {
    post_fails trimmed measure_trimmed_no_grant {*code 24 gave no grant*}
}

test post_trimmed_grant_halfway {
    post_fails trimmed measure_trimmed_grant_halfway {*grant_a at code 16 is 0.6 V, neither low nor high*}
}

test post_trimmed_grant_sentinel {
    post_fails trimmed measure_trimmed_grant_sentinel {*search.txt: the deck measured nothing for grant_b_high in row 1*}
}

test post_trimmed_missing_edge {
    post_fails trimmed measure_trimmed_missing_edge {*edges.txt: the deck measured nothing for t_yb in row 3 (code 18, tin -20 ps)*}
}
