# Reads what a bench deck wrote in $SIGNOFF_DIR and prints its figures as "name = number".
# Every file has a header line of column names and one row of numbers a line, in seconds.
#   untrimmed  edges.txt    tin t_in1 t_in2 t_ya t_yb, rows at -20 and +20 ps
#   offset     edges.txt    tin t_ya t_yb, rows at -10, 0 and +10 ps, optional code column
#   core       edges.txt    tin t_ya t_yb, rows at -10, 0 and +10 ps, an edge not found as -1
#   linearity  edges.txt    tin t_ya t_yb, rows from -30 to +30 ps, optional code column
#   trimmed    edges.txt    tin code t_ya t_yb, rows at -20 and +20 ps for each of two codes
#   function   wave.txt     time v(y_a) v(y_b), from wrdata with wr_singlescale and wr_vecnames
#              windows.txt  start end tin, one row a pair
#   calibrate  codes.txt    code, one row a cycle, the first row the reset code before any step
# The function threshold is half of $SIGNOFF_VDD (or $VDD).

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

proc figure {name value} {
    puts [format "%s = %.10g" $name $value]
}

proc input {name} {
    measure::read_table [file join $::env(SIGNOFF_DIR) $name]
}

proc codes_in {table} {
    if {[dict exists $table code]} {
        return [lsort -unique -real [measure::column $table code]]
    }
    return {}
}

proc untrimmed {} {
    set edges [input edges.txt]
    figure gain [measure::gain $edges -20e-12 20e-12]
    dict for {name value} [measure::generator_gains $edges -20e-12 20e-12] {
        figure $name $value
    }
}

# input_ps is taken at mid-code, and other codes are printed beside it
proc offset {} {
    set edges [input edges.txt]
    set points {-10e-12 0.0 10e-12}
    set codes [codes_in $edges]
    if {![llength $codes]} {
        figure input_ps [measure::offset $edges $points]
        return
    }
    figure input_ps [measure::offset [measure::select $edges code 12] $points]
    foreach code $codes {
        if {$code != 12} {
            figure input_ps_code[format %d [expr {round($code)}]] [measure::offset [measure::select $edges code $code] $points]
        }
    }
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

# With a code column the error is the worse of the codes and the gain is their mean.
proc linearity {} {
    set edges [input edges.txt]
    set groups {}
    foreach code [codes_in $edges] {
        lappend groups [measure::select $edges code $code]
    }
    if {![llength $groups]} {
        set groups [list $edges]
    }
    set error20 0.0
    set error30 0.0
    set gains {}
    foreach group $groups {
        set error20 [expr {max($error20, [measure::linearity_pct $group -20e-12 20e-12])}]
        set error30 [expr {max($error30, [measure::linearity_pct $group -30e-12 30e-12])}]
        lappend gains [measure::gain $group -20e-12 20e-12]
    }
    figure error_pct $error20
    figure error30_pct $error30
    figure gain [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
}

# The trimmed gain is the one of the two dither codes that lies farther from the target.
proc trimmed {} {
    set edges [input edges.txt]
    set codes [codes_in $edges]
    if {[llength $codes] != 2} {
        error "edges.txt must hold exactly two dither codes, found [llength $codes]"
    }
    set gains {}
    foreach code $codes name {low high} {
        set gain [measure::gain [measure::select $edges code $code] -20e-12 20e-12]
        lappend gains $gain
        figure code_$name $code
        figure gain_$name $gain
    }
    figure gain [measure::farthest 32.0 $gains]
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
    set wave [input wave.txt]
    set windows {}
    set table [input windows.txt]
    foreach start [measure::column $table start] end [measure::column $table end] tin [measure::column $table tin] {
        lappend windows [list $start $end $tin]
    }
    set failures [measure::function_check $windows [measure::column $wave time] \
        [measure::column $wave v(y_a)] [measure::column $wave v(y_b)] [expr {$vdd / 2.0}]]
    foreach failure $failures {
        puts stderr $failure
    }
    figure works [expr {[llength $failures] == 0}]
    figure pairs [llength $windows]
}

proc calibrate {} {
    figure lock_cycles [measure::lock_cycles [measure::column [input codes.txt] code]]
}

set benches {untrimmed offset core linearity trimmed function calibrate}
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
