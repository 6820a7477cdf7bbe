# Reads what a bench deck wrote in $SIGNOFF_DIR and prints its figures as "name = number".
# Every file has a header line of column names and one row of numbers a line, times in seconds.
#   untrimmed  edges.txt    tin code t_in1 t_in2 t_ya t_yb, rows at -20, 0 and +20 ps at codes 12, 0 and 24
#   fastphase  settle.txt   time nw, generator a with in2 200 ps ahead, at mid-code
#              window.txt   settle_b2 t_b1 t_b2 t_b2_low t_b2_high t_shi t_shi_high t_shi_low, one row:
#                           the b2 edge of the settle.txt run, then generator a's edges at tin = +30 ps
#                           (b1 and b2 rising, shi falling)
#   offset     edges.txt    tin code t_ya t_yb, rows at -10, 0 and +10 ps at code 12
#   trimmed    search.txt   low high vdd grant_a_low grant_b_low grant_a_high grant_b_high, one row,
#                           the final codes of the trim search and the grant voltages at each
#              edges.txt    tin code t_ya t_yb, rows at -20 and +20 ps at both final codes
#              repeat.txt   tin code t_ya t_yb, one row run again at the end
#   linearity  search.txt   as for trimmed
#              edges.txt    tin code t_ya t_yb, rows from -30 to +30 ps at both final codes
#   core       edges.txt    tin t_ya t_yb, rows at -10, 0 and +10 ps, an edge not found as -1
#   function   wave.txt     time v(y_a) v(y_b), from wrdata with wr_singlescale and wr_vecnames
#              windows.txt  start end tin, one row a pair
#   calibrate  codes.txt    code locked, one row a cycle, the first row the reset code before any step
# A deck writes -1 for an edge or grant whose measure found nothing, and any -1 fails the bench.
# The function threshold is half of $SIGNOFF_VDD (or $VDD).

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

proc figure {name value} {
    puts [format "%s = %.10g" $name $value]
}

proc input {name} {
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) $name]]
    measure::check_measured $table $name
    return $table
}

proc need_codes {table name expected} {
    set found [lmap code [lsort -unique -real [measure::column $table code]] {format %g $code}]
    set expected [lmap code [lsort -unique -real $expected] {format %g $code}]
    if {$found ne $expected} {
        error "$name holds codes {$found}, expected {$expected}"
    }
}

proc mid_and_ends {table} {
    need_codes $table edges.txt {0 12 24}
    return [list [measure::select $table code 12] [measure::select $table code 0] [measure::select $table code 24]]
}

# gain and the generator gains at mid-code, codes 0 and 24 beside them for the trim reach
proc untrimmed {} {
    lassign [mid_and_ends [input edges.txt]] middle bottom top
    set gains [dict create gain [measure::gain $middle -20e-12 20e-12]]
    set gains [dict merge $gains [measure::generator_gains $middle -20e-12 20e-12]]
    dict set gains gain_code0 [measure::gain $bottom -20e-12 20e-12]
    dict set gains gain_code24 [measure::gain $top -20e-12 20e-12]
    dict for {name value} $gains {
        figure $name $value
    }
}

# T_d, the edges at the wide switch and how long before its turn-off at +30 ps the wide branch has
# settled within 1 %
proc fastphase {} {
    set window [input window.txt]
    if {[llength [measure::column $window t_b2]] != 1} {
        error "window.txt must hold one row"
    }
    foreach name {settle_b2 t_b1 t_b2 t_b2_low t_b2_high t_shi t_shi_high t_shi_low} {
        set $name [lindex [measure::column $window $name] 0]
    }
    if {!($t_b2_low < $t_b2 && $t_b2 < $t_b2_high && $t_shi_high < $t_shi && $t_shi < $t_shi_low)} {
        error "window.txt: edges out of order"
    }
    if {!($t_b1 < $t_shi && $t_b2 < $t_shi)} {
        error "window.txt: shi falls before b1 or b2 rises"
    }
    set wave [input settle.txt]
    set settle [measure::rise_to_peak [measure::column $wave time] [measure::column $wave nw] $settle_b2 0.01]
    figure td_ps [expr {($t_shi - $t_b1) * 1e12}]
    figure b2_rise_ps [expr {($t_b2_high - $t_b2_low) * 1e12}]
    figure shi_fall_ps [expr {($t_shi_low - $t_shi_high) * 1e12}]
    figure settle_ps [expr {$settle * 1e12}]
    figure settle_margin_ps [expr {($t_shi - $t_b2 - $settle) * 1e12}]
}

# input_ps at mid-code, the only code that the offset deck runs
proc offset {} {
    set edges [input edges.txt]
    need_codes $edges edges.txt {12}
    figure input_ps [measure::offset $edges {-10e-12 0.0 10e-12}]
}

# outcome of the deck's trim search, whose two final codes edges.txt must hold
proc search {edges} {
    set outcome [measure::search_outcome [input search.txt]]
    need_codes $edges edges.txt [list [dict get $outcome low] [dict get $outcome high]]
    return $outcome
}

proc print_search {outcome} {
    figure flipped [dict get $outcome flipped]
    figure railed [dict get $outcome railed]
}

# The core deck presets each output edge to -1, so a missing edge is a negative time.
proc core {} {
    set edges [input edges.txt]
    foreach name {t_ya t_yb} {
        foreach tin [measure::column $edges tin] value [measure::column $edges $name] {
            if {$value <= 0} {
                error "no $name edge at tin = [format %g [expr {$tin * 1e12}]] ps"
            }
        }
    }
    figure offset_ps [measure::offset $edges {-10e-12 0.0 10e-12}]
    figure gain [measure::gain $edges -10e-12 10e-12]
}

# The error is the worse of the two codes and the gain their mean. A railed search has the rail code only.
proc linearity {} {
    set edges [input edges.txt]
    set outcome [search $edges]
    set error20 0.0
    set error30 0.0
    set gains {}
    foreach code [lsort -unique [dict get $outcome codes]] {
        set group [measure::select $edges code $code]
        set error20 [expr {max($error20, [measure::linearity_pct $group -20e-12 20e-12])}]
        set error30 [expr {max($error30, [measure::linearity_pct $group -30e-12 30e-12])}]
        lappend gains [measure::gain $group -20e-12 20e-12]
    }
    print_search $outcome
    foreach code [dict get $outcome codes] name {low high} {
        figure code_$name $code
    }
    figure error_pct $error20
    figure error30_pct $error30
    figure gain [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
}

# The trimmed gain is the one of the two codes that lies farther from the target. A railed search
# gives the rail code at both.
proc trimmed {} {
    set edges [input edges.txt]
    set outcome [search $edges]
    set gains {}
    foreach code [dict get $outcome codes] {
        lappend gains [measure::gain [measure::select $edges code $code] -20e-12 20e-12]
    }

    # one point again at the end, with no reset in between
    set repeat [input repeat.txt]
    if {[llength [measure::column $repeat tin]] != 1} {
        error "repeat.txt must hold one row"
    }
    set code [lindex [measure::column $repeat code] 0]
    set tin [lindex [measure::column $repeat tin] 0]
    set first [measure::tout [measure::select $edges code $code] $tin]
    set again [measure::tout $repeat $tin]

    print_search $outcome
    foreach code [dict get $outcome codes] name {low high} gain $gains {
        figure code_$name $code
        figure gain_$name $gain
    }
    figure gain [measure::farthest 32.0 $gains]
    figure repeat_ps [expr {abs($again - $first) * 1e12}]
}

proc function {} {
    foreach name {SIGNOFF_VDD VDD} {
        if {[info exists ::env($name)]} {
            set vdd $::env($name)
            break
        }
    }
    if {![info exists vdd] || ![regexp $measure::number $vdd] || $vdd <= 0} {
        error "no supply voltage in SIGNOFF_VDD or VDD for the threshold"
    }
    set wave [measure::read_table [file join $::env(SIGNOFF_DIR) wave.txt]]
    set windows {}
    set table [input windows.txt]
    foreach start [measure::column $table start] end [measure::column $table end] tin [measure::column $table tin] {
        lappend windows [list $start $end $tin]
    }
    set valid [lindex [measure::column [input valid.txt] ramp] 0]
    set failures [measure::function_check $windows [measure::column $wave time] \
        [measure::column $wave v(y_a)] [measure::column $wave v(y_b)] [expr {$vdd / 2.0}] $valid]
    foreach failure $failures {
        puts stderr $failure
    }
    figure works [expr {[llength $failures] == 0}]
    figure pairs [llength $windows]
}

proc calibrate {} {
    set table [input codes.txt]
    figure lock_cycles [measure::lock_cycles [measure::column $table code]]
    figure locked_cycle [measure::locked_from [measure::column $table locked]]
}

set benches {untrimmed fastphase offset core linearity trimmed function calibrate}
if {[llength $argv] != 1 || [lindex $argv 0] ni $benches} {
    puts stderr "usage: tclsh benches/post.tcl BENCH, with BENCH one of: $benches"
    exit 2
}
set bench [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    puts stderr "post $bench: SIGNOFF_DIR does not name a run folder"
    exit 1
}
if {[catch $bench message]} {
    puts stderr "post $bench: $message"
    exit 1
}
