# Characterises generator A of the extracted core for the timed model and checks the model's gain
# against the whole circuit, both on 10 MHz pair trains as in use.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib measure.tcl]
source [file join $root lib runs.tcl]

set table_codes {0 6 12 18 24}
set check_codes {0 12 24}

# pair trains, tin of each pair in turn
set table_train {20e-12 -20e-12 20e-12 -20e-12 -1e-9 1e-9}
set check_train {20e-12 -20e-12 20e-12 -20e-12}

# the first pairs bring the circuit from its operating point into the periodic state of a train,
# and are not read
set settle_pairs 2

# pair timing in ns
set pair_ns 5
set cycle_ns 100
set high_ns 50
set rise_ns 0.03

# the transient stops at the last pair's edges; run_ns only bounds a run with an edge missing
set run_ns 40

# Each code is its own deck in its own folder, one ngspice process on one thread each, and up to
# this many run side by side; the decks share nothing, so the figures do not depend on it.
set jobs 8

proc figure {name value} {
    puts [format "%s = %.10g" $name $value]
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice

proc pair_at {index} {
    global pair_ns cycle_ns
    expr {$pair_ns + $index * $cycle_ns}
}

# in1 leads by tin, every input falls high_ns after its pair
proc train_source {name node train side} {
    global high_ns rise_ns
    set text "$name $node 0 pwl(0 0\n"
    set index 0
    foreach tin $train {
        set pair [pair_at $index]
        set edge [expr {$pair + $side * $tin * 1e9 / 2.0}]
        set fall [expr {$pair + $high_ns}]
        append text [format "+ %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0\n" \
            $edge [expr {$edge + $rise_ns}] $fall [expr {$fall + $rise_ns}]]
        incr index
    }
    return "[string trimright $text \n])\n"
}

proc train_sources {node1 node2 train} {
    string cat [train_source vsrc1 $node1 $train -1] [train_source vsrc2 $node2 $train 1]
}

proc control {code train outputs} {
    global pair_ns high_ns run_ns settle_pairs
    set nodes [concat in1_a in2_a $outputs]
    set names [concat in1 in2 [lmap output $outputs {string map {_ {}} $output}]]
    set columns [concat tin code [lmap name $names {string cat t_ $name}]]
    set count [expr {[llength $train] - $settle_pairs}]
    set last [pair_at [expr {[llength $train] - 1}]]
    set stop [join [lmap node $nodes {string cat "when v($node) > \$&top"}]]
    set saves [join [lmap output $outputs {string cat "v($output)"}]]

    append text ".control\n"
    append text "set num_threads=1\n"
    append text "save v(in1_a) v(in2_a) v(half) $saves\n"
    append text "let level = @vref\[dc\]\n"
    append text "let top = 0.9 * level\n"
    foreach column $columns {
        append text "let $column = vector($count)\n"
    }

    # steps of up to 1 ns where nothing moves; the edges set their own steps
    append text "stop when time > [expr {$last - $pair_ns}]n $stop\n"
    append text "tran 50p [expr {$last + $run_ns}]n 0 1n\n"

    # Each pair's edges are read and written on a time scale from the start of its own cycle, up to
    # the fall of the inputs. meas keeps seven digits, which on absolute times is 0.1 ps this late.
    for {set index $settle_pairs} {$index < [llength $train]} {incr index} {
        set row [expr {$index - $settle_pairs}]
        set pair [expr {$index + 1}]
        append text "let cycle$pair = time - [expr {[pair_at $index] - $pair_ns}]n\n"
        append text "setscale cycle$pair\n"
        foreach name $names node $nodes {
            set measure m_${name}_$pair
            append text "let $measure = -1\n"
            append text "meas tran $measure when v($node)=v(half) rise=1 from=0 to=[expr {$pair_ns + $high_ns}]n\n"
            append text "let const.t_$name\[$row\] = $measure\n"
        }
        append text "let const.tin\[$row\] = [lindex $train $index]\n"
        append text "let const.code\[$row\] = $code\n"
    }

    append text "setplot const\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    append text "setscale tin\n"
    append text "wrdata edges_[join [lrange $names 2 end] _].txt [lrange $columns 1 end]\n"
    append text ".endc\n"
    return $text
}

# Writes each deck of a list of folder and deck text pairs into its folder under SIGNOFF_DIR, runs
# them side by side, and fails on the first ngspice error of any of them.
proc spice {decks} {
    global jobs
    set queue {}
    foreach {folder text} $decks {
        set dir [file join $::env(SIGNOFF_DIR) $folder]
        file mkdir $dir
        write_file [file join $dir run.sp] $text
        lappend queue $folder "cd $dir && exec ngspice -b run.sp >run.log 2>&1"
    }
    set ::spice_failed {}
    runs::pool $queue $jobs spice_done
    if {[llength $::spice_failed]} {
        lassign [lindex $::spice_failed 0] folder status
        fail "ngspice in $folder failed (exit status $status), see [file join $::env(SIGNOFF_DIR) $folder run.log]"
    }
    foreach {folder text} $decks {
        set log [file join $::env(SIGNOFF_DIR) $folder run.log]
        set problems {}
        foreach line [split [read_file $log] \n] {
            if {[regexp -nocase {^\s*error: measure\s|\smeas\w*\s.*failed!} $line]} {
                continue
            }
            if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|transient op|no such (vector|command)|undefined parameter|unable to open|too (few|many) parameters} $line]} {
                lappend problems [string trim $line]
            }
        }
        if {[llength $problems]} {
            fail "ngspice in $folder: [lindex $problems 0], see $log"
        }
    }
}

proc spice_done {folder status} {
    if {$status} {
        lappend ::spice_failed [list $folder $status]
    }
}

proc edges {name} {
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) $name]]
    measure::check_measured $table $name
    return $table
}

# decks

proc deck_head {title code} {
    global env root
    append text "$title\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".param code=$code\n"
    append text ".param supply_from={vdd}\n"
    append text ".include [file join $root benches trim_sources.sp]\n"
    append text "vref ref 0 {vdd}\n"
    return $text
}

proc trim_pins {} {
    set pins {}
    for {set k 0} {$k < 24} {incr k} {
        lappend pins trim_n$k
    }
    return [join $pins]
}

# generator A with its two input buffers and its bank, B's core inputs held low, and the loads
# that the fixture and gouge_ftda put on the core
proc generator_deck {code} {
    global root table_train
    set text [deck_head "* model bench: generator a of the extracted core with its input buffers" $code]
    append text "vsupply vdd_pad 0 pwl(0 {supply_from} 20n {vdd})\n"
    append text "rsupply vdd_pad vdd 2\n"
    append text "cdecouple vdd 0 50p\n"
    append text "vhalf half 0 {vdd/2}\n"
    append text [train_sources src1_a src2_a $table_train]
    append text "rin1_a src1_a in1_a 2k\n"
    append text "rin2_a src2_a in2_a 2k\n"
    append text "xbuf1_a in1_a b1_a vdd 0 inbuf\n"
    append text "xbuf2_a in2_a b2_a vdd 0 inbuf\n"
    append text "xcore b1_a b2_a 0 0 y_a y_b [trim_pins] vdd 0 ftda_core\n"
    append text "xarb y_a y_b grant_a grant_b vdd 0 arbiter\n"
    append text "xwire_a y_a 0 cparasitic c=5f\n"
    append text "xwire_b y_b 0 cparasitic c=5f\n"
    append text "xload_a load_a y_a vdd 0 sg13g2_inv_1\n"
    append text "xload_b load_b y_b vdd 0 sg13g2_inv_1\n"
    append text "cwire_a y_a 0 20f\n"
    append text "cwire_b y_b 0 20f\n"
    append text "cgrant_a grant_a 0 5f\n"
    append text "cgrant_b grant_b 0 5f\n"
    # the fixture's starting guess for the operating point, for this deck's core at the top level
    append text [string map {v(xdut.xcore. v(xcore.} [read_file [file join $root benches idle_nodeset.sp]]]
    append text [control $code $table_train y_a]
    append text ".end\n"
}

# The fixture is read in the way signoff reads it into a deck. The kit's cell library comes with
# $SIGNOFF_NETLIST, so the fixture's own include of it is dropped.
proc circuit_deck {code} {
    global root check_train
    set text [deck_head "* model bench: whole circuit with the extracted core" $code]
    set fixture [file join $root benches fixture.sp]
    foreach line [split [read_file $fixture] \n] {
        if {[regexp -nocase {^\s*\.include\s+sg13g2_stdcell\.spice\s*$} $line]} {
            continue
        }
        append text [string map [list {$ROOT} $root] $line] \n
    }
    append text [train_sources src1 src2 $check_train]
    append text "vtie1_a src1_a src1 0\n"
    append text "vtie2_a src2_a src2 0\n"
    append text "vtie1_b src1_b src1 0\n"
    append text "vtie2_b src2_b src2 0\n"
    append text [control $code $check_train {y_a y_b}]
    append text ".end\n"
}

# model table

# The ratio is the current ratio, one half above the generator's own slope against the midpoint
# of its inputs. Outside the linear range y follows IN2 alone: in2 1 ns ahead leaves only the
# fast phase (early), in1 1 ns ahead only the slow phase (late).
proc characterise {table code} {
    set group [measure::select $table code $code]
    foreach tin {-20e-12 20e-12} {
        set delay($tin) [expr {[measure::value_at $group t_ya $tin] - [measure::midpoint $group $tin]}]
    }
    foreach tin {-1e-9 1e-9} {
        set after($tin) [expr {[measure::value_at $group t_ya $tin] - [measure::value_at $group t_in2 $tin]}]
    }
    set slope [expr {($delay(20e-12) - $delay(-20e-12)) / 40e-12}]
    return [dict create ratio [expr {$slope + 0.5}] \
        t_y0 [expr {($delay(20e-12) + $delay(-20e-12)) / 2.0}] \
        early $after(-1e-9) late $after(1e-9)]
}

proc model_edges {path corner} {
    global root env
    set dir $env(SIGNOFF_DIR)
    set program [file join $dir ftda_model_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $program -P ftda_model_tb.Table="$path" -P ftda_model_tb.Corner="$corner" \
            [file join $root rtl ftda_model.sv] [file join $root benches ftda_model_tb.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        fail "vvp: $output"
    }
    write_file [file join $dir edges_model.txt] $output\n
    return [edges edges_model.txt]
}

# run

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name names no readable file: $env($name)"
    }
}
set corner $env(SIGNOFF_CORNER)
cd $env(SIGNOFF_DIR)

if {[catch {
    set decks {}
    foreach code $table_codes {
        lappend decks generator_code$code [generator_deck $code]
    }
    foreach code $check_codes {
        lappend decks circuit_code$code [circuit_deck $code]
    }
    spice $decks

    set lines "# corner code ratio t_y0_ns early_ns late_ns\n"
    foreach code $table_codes {
        set point($code) [characterise [edges generator_code$code/edges_ya.txt] $code]
        dict with point($code) {
            append lines [format "%s %d %.4f %.4f %.4f %.4f\n" $corner $code $ratio \
                [expr {$t_y0 * 1e9}] [expr {$early * 1e9}] [expr {$late * 1e9}]]
        }
    }
    set table_path [file join $env(SIGNOFF_DIR) ftda_model.tbl]
    write_file $table_path $lines

    set model [model_edges $table_path $corner]
    foreach code $check_codes {
        set circuit($code) [edges circuit_code$code/edges_ya_yb.txt]
    }
} message]} {
    fail $message
}

set worst 0.0
foreach code $check_codes {
    set gain_model($code) [measure::gain [measure::select $model code $code] -20e-12 20e-12]
    set gain_circuit($code) [measure::gain [measure::select $circuit($code) code $code] -20e-12 20e-12]
    set worst [expr {max($worst, 100.0 * abs($gain_model($code) - $gain_circuit($code)) / $gain_circuit($code))}]
}

figure gain_error_pct $worst
foreach code $table_codes {
    figure ratio_code$code [dict get $point($code) ratio]
}
figure t_y0_code12_ns [expr {[dict get $point(12) t_y0] * 1e9}]
figure early_code12_ns [expr {[dict get $point(12) early] * 1e9}]
figure late_code24_ns [expr {[dict get $point(24) late] * 1e9}]
foreach code $check_codes {
    figure gain_circuit_code$code $gain_circuit($code)
    figure gain_model_code$code $gain_model($code)
}
