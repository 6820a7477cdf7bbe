namespace eval measure {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # two tin values closer than this are the same point
    variable tin_tolerance 1e-14

    # what a deck writes for an edge or grant before its measure, kept when the measure fails
    variable sentinel -1.0

    # trim codes run from 0 to top_code
    variable top_code 24
}

# tables

proc measure::read_table {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lsearch -all -inline -not -regexp $lines {^\s*$}]
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    foreach name $names {
        if {[regexp $number $name]} {
            error "$path: first line is not a header of column names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated column name in header"
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: row $row has [llength $fields] fields under a header of [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "$path: row $row: $name is not a number: $field"
            }
            dict lappend table $name [expr {double($field)}]
        }
    }
    return $table
}

# every field that still holds the sentinel fails the table
proc measure::check_measured {table label} {
    variable sentinel
    set missing {}
    dict for {name values} $table {
        set row 0
        foreach value $values {
            incr row
            if {$value == $sentinel} {
                lappend missing "$name in row $row[row_label $table [expr {$row - 1}]]"
            }
        }
    }
    if {[llength $missing]} {
        error "$label: the deck measured nothing for [join $missing {, }] (the sentinel $sentinel is still there)"
    }
}

proc measure::row_label {table index} {
    set parts {}
    if {[dict exists $table code]} {
        lappend parts "code [format %g [lindex [dict get $table code] $index]]"
    }
    if {[dict exists $table tin]} {
        lappend parts "tin [format %g [expr {[lindex [dict get $table tin] $index] * 1e12}]] ps"
    }
    if {![llength $parts]} {
        return ""
    }
    return " ([join $parts {, }])"
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no column $name among: [dict keys $table]"
    }
    return [dict get $table $key]
}

# rows whose column equals value
proc measure::select {table name value} {
    set keep [lsearch -all -exact -real [column $table $name] $value]
    if {![llength $keep]} {
        error "no row with $name = $value"
    }
    set subset [dict create]
    dict for {key values} $table {
        set picked {}
        foreach index $keep {
            lappend picked [lindex $values $index]
        }
        dict set subset $key $picked
    }
    return $subset
}

proc measure::row_at_tin {table tin} {
    variable tin_tolerance
    set found {}
    set index 0
    foreach value [column $table tin] {
        if {abs($value - $tin) < $tin_tolerance} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows at tin = [format %g [expr {$tin * 1e12}]] ps, expected one"
    }
    return [lindex $found 0]
}

proc measure::value_at {table name tin} {
    lindex [column $table $name] [row_at_tin $table $tin]
}

# edge times

proc measure::tout {table tin} {
    expr {[value_at $table t_ya $tin] - [value_at $table t_yb $tin]}
}

proc measure::midpoint {table tin} {
    expr {([value_at $table t_in1 $tin] + [value_at $table t_in2 $tin]) / 2.0}
}

# gain per generator, half the slope of tout
proc measure::gain {table tin_low tin_high} {
    expr {([tout $table $tin_high] - [tout $table $tin_low]) / (2.0 * ($tin_high - $tin_low))}
}

# own delay of each generator, referred to the midpoint of its inputs
proc measure::generator_gains {table tin_low tin_high} {
    foreach output {a b} sign {1.0 -1.0} {
        set delay_high [expr {[value_at $table t_y$output $tin_high] - [midpoint $table $tin_high]}]
        set delay_low [expr {[value_at $table t_y$output $tin_low] - [midpoint $table $tin_low]}]
        dict set gains gain_$output [expr {$sign * ($delay_high - $delay_low) / ($tin_high - $tin_low)}]
    }
    return $gains
}

# least squares

proc measure::linefit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs two or more x, y pairs"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx == 0.0} {
        error "line fit over a single x value"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

proc measure::tout_fit {table tins} {
    set touts {}
    foreach tin $tins {
        lappend touts [tout $table $tin]
    }
    linefit $tins $touts
}

# worst distance from the best-fit line, in percent of the fitted span
proc measure::linearity_pct {table tin_low tin_high} {
    variable tin_tolerance
    row_at_tin $table $tin_low
    row_at_tin $table $tin_high
    set tins {}
    foreach tin [column $table tin] {
        if {$tin > $tin_low - $tin_tolerance && $tin < $tin_high + $tin_tolerance} {
            lappend tins $tin
        }
    }
    if {[llength $tins] < 3} {
        error "linearity needs three or more points from $tin_low to $tin_high"
    }

    lassign [tout_fit $table $tins] slope intercept
    set worst 0.0
    foreach tin $tins {
        set residual [expr {abs([tout $table $tin] - ($slope * $tin + $intercept))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    set span [expr {abs($slope) * ($tin_high - $tin_low)}]
    if {$span == 0.0} {
        error "output does not move with tin"
    }
    expr {100.0 * $worst / $span}
}

# input-referred offset in ps, where the fitted tout crosses zero
proc measure::offset {table tins} {
    lassign [tout_fit $table $tins] slope intercept
    if {$slope == 0.0} {
        error "output does not move with tin"
    }
    expr {-1e12 * $intercept / $slope}
}

# calibration

# Lock is the cycle at which the code turns back for good: from there on every step reverses the one
# before it by exactly one code. Codes reached on the way in are not counted as dither, so 12 13 14 15
# 16 17 16 17 ... locks at cycle 5, not 4.
proc measure::lock_cycles {codes {least_steps 4}} {
    foreach code $codes {
        if {$code != round($code)} {
            error "code $code is not a whole number"
        }
    }
    set last [expr {[llength $codes] - 1}]
    set cycle $last
    while {$cycle > 1} {
        set before [expr {[lindex $codes $cycle-1] - [lindex $codes $cycle-2]}]
        set after [expr {[lindex $codes $cycle] - [lindex $codes $cycle-1]}]
        if {abs($after) != 1 || $after != -$before} {
            break
        }
        incr cycle -1
    }
    if {$last - $cycle < $least_steps} {
        error "code never settles into dither: [expr {$last - $cycle}] alternating steps at the end of [llength $codes] cycles"
    }
    return $cycle
}

# the cycle from which gouge_trim's locked output stays high to the end
proc measure::locked_from {flags} {
    set cycle [llength $flags]
    while {$cycle > 0 && [lindex $flags $cycle-1] == 1} {
        incr cycle -1
    }
    foreach flag $flags {
        if {$flag != 0 && $flag != 1} {
            error "locked reads $flag, neither 0 nor 1"
        }
    }
    if {$cycle == [llength $flags]} {
        error "locked is low at the end of [llength $flags] cycles"
    }
    return $cycle
}

# trim search

# which grant one final code gave: a or b, from the grant voltages at the end of its transient
proc measure::granted {grant_a grant_b vdd code} {
    set high {}
    foreach name {a b} level [list $grant_a $grant_b] {
        if {$level > 0.8 * $vdd} {
            lappend high $name
        } elseif {$level >= 0.2 * $vdd} {
            error "grant_$name at code $code is [format %.3g $level] V, neither low nor high"
        }
    }
    if {[llength $high] != 1} {
        error "code $code gave [expr {[llength $high] ? {both grants} : {no grant}}]"
    }
    return $high
}

# The search must end with grant_a at its lower code and grant_b at its upper one (flipped). If the
# arbiter never flips, the search ends at 0/1 with grant_b at both or at 23/24 with grant_a at both
# (railed), and only the rail code counts. Anything else is an inconsistent search.
proc measure::search_outcome {table} {
    variable top_code
    check_measured $table "search record"
    if {[llength [column $table low]] != 1} {
        error "the search record must hold one row, found [llength [column $table low]]"
    }
    set low [lindex [column $table low] 0]
    set high [lindex [column $table high] 0]
    if {$low != round($low) || $high != $low + 1 || $low < 0 || $high > $top_code} {
        error "the search ended at codes [format %g $low] and [format %g $high], not two adjacent codes from 0 to $top_code"
    }
    set low [expr {int(round($low))}]
    set high [expr {int(round($high))}]
    set vdd [lindex [column $table vdd] 0]
    if {$vdd <= 0} {
        error "the search record gives a supply of $vdd V"
    }
    set at_low [granted [lindex [column $table grant_a_low] 0] [lindex [column $table grant_b_low] 0] $vdd $low]
    set at_high [granted [lindex [column $table grant_a_high] 0] [lindex [column $table grant_b_high] 0] $vdd $high]

    if {$at_low eq "a" && $at_high eq "b"} {
        return [dict create low $low high $high flipped 1 railed 0 codes [list $low $high]]
    }
    if {$low == 0 && $at_low eq "b" && $at_high eq "b"} {
        return [dict create low $low high $high flipped 0 railed 1 codes {0 0}]
    }
    if {$high == $top_code && $at_low eq "a" && $at_high eq "a"} {
        return [dict create low $low high $high flipped 0 railed 1 codes [list $top_code $top_code]]
    }
    error "inconsistent search: grant_$at_low at code $low and grant_$at_high at code $high"
}

# waveforms

proc measure::crossings {times values threshold} {
    set edges [dict create rise {} fall {}]
    if {[llength $times] != [llength $values]} {
        error "crossings: times and values differ in length"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 < $t0} {
            error "time goes back from $t0 to $t1"
        }
        if {$v0 < $threshold && $v1 >= $threshold} {
            dict lappend edges rise [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        } elseif {$v0 >= $threshold && $v1 < $threshold} {
            dict lappend edges fall [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $edges
}

proc measure::within {times start end} {
    set inside {}
    foreach time $times {
        if {$time >= $start && $time < $end} {
            lappend inside $time
        }
    }
    return $inside
}

# Each window holds one edge pair. Since tout = 2 G tin, y_b must come first when tin is positive.
# An output edge from time from on that falls in no window is reported too, because the next stage
# would take it as an event; from is where the supply ramp enters the range that the outputs must
# hold to, and edges before it are not judged.
proc measure::function_check {windows times y_a y_b threshold {from {}}} {
    set failures {}
    if {![llength $windows]} {
        error "no pair windows"
    }
    set previous_end -Inf
    foreach window $windows {
        lassign $window start end
        if {[llength $window] != 3 || $end <= $start || $start < $previous_end} {
            error "pair windows must be start end tin rows, in order, without overlap"
        }
        set previous_end $end
    }
    set first_start [lindex $windows 0 0]
    if {[lindex $times 0] > $first_start || [lindex $times end] < $previous_end} {
        error "waveform covers [lindex $times 0] to [lindex $times end] s, windows [format %g $first_start] to [format %g $previous_end] s"
    }
    if {$from eq {}} {
        set from $first_start
    } elseif {![string is double -strict $from] || $from < 0 || $from > $first_start} {
        error "edges must be judged from a time between 0 and the first window, not '$from'"
    }

    foreach name {y_a y_b} values [list $y_a $y_b] {
        set edges($name) [crossings $times $values $threshold]
    }

    set pair 0
    foreach window $windows {
        lassign $window start end tin
        incr pair
        set label "pair $pair (tin [format %g [expr {$tin * 1e12}]] ps)"
        foreach name {y_a y_b} {
            set rises [within [dict get $edges($name) rise] $start $end]
            set falls [within [dict get $edges($name) fall] $start $end]
            set first($name) {}
            if {[llength $rises] != 1 || [llength $falls] != 1} {
                lappend failures "$label: $name rose [llength $rises] and fell [llength $falls] times"
            } elseif {[lindex $falls 0] < [lindex $rises 0]} {
                lappend failures "$label: $name fell before it rose"
            } else {
                set first($name) [lindex $rises 0]
            }
        }
        # order is judged from 5 ps up, with room for 5 ps written as 4.99999e-12
        if {abs($tin) < 4.999e-12 || $first(y_a) eq {} || $first(y_b) eq {}} {
            continue
        }
        if {($tin > 0) != ($first(y_a) > $first(y_b))} {
            lappend failures "$label: [expr {$tin > 0 ? {y_a} : {y_b}}] came first"
        }
    }

    foreach name {y_a y_b} {
        foreach time [concat [dict get $edges($name) rise] [dict get $edges($name) fall]] {
            if {$time < $from} {
                continue
            }
            set inside 0
            foreach window $windows {
                lassign $window start end
                if {$time >= $start && $time < $end} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                lappend failures "$name edge at [format %g $time] s lies in no pair window"
            }
        }
    }
    return $failures
}

proc measure::function_works {windows times y_a y_b threshold {from {}}} {
    expr {[llength [function_check $windows $times $y_a $y_b $threshold $from]] == 0}
}

# the value farthest from target, the first of equals
proc measure::farthest {target values} {
    if {![llength $values]} {
        error "no values to choose from"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        if {abs($value - $target) > abs($best - $target)} {
            set best $value
        }
    }
    return $best
}

# settling of the fast phase

# Time after start at which a waveform first comes within tolerance (relative) of its peak. The
# fast phase's current never flattens, because it falls with R once its switches are on, so the
# peak stands for the settled value. A waveform still rising at the end of the record fails.
proc measure::rise_to_peak {times values start tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "settling: times and values differ in length or hold fewer than three points"
    }
    if {$tolerance <= 0 || $tolerance >= 1} {
        error "settling: the tolerance must lie between 0 and 1"
    }
    if {[lindex $times 0] > $start || [lindex $times end] <= $start} {
        error "settling: waveform covers [format %g [lindex $times 0]] to [format %g [lindex $times end]] s, not [format %g $start] s"
    }
    set previous {}
    set peak {}
    foreach time $times value $values {
        if {$previous ne {} && $time < $previous} {
            error "time goes back from $previous to $time"
        }
        set previous $time
        if {$time >= $start && ($peak eq {} || $value > $peak)} {
            set peak $value
            set at $time
        }
    }
    if {$peak <= 0} {
        error "settling: the waveform never rises after the start"
    }
    if {$at == [lindex $times end]} {
        error "settling: the waveform still rises at the end of the record"
    }
    foreach time $times value $values {
        if {$time >= $start && $value >= (1.0 - $tolerance) * $peak} {
            return [expr {$time - $start}]
        }
    }
}
