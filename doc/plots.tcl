# Draws the datasheet curves from the last sign-off run with gnuplot.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
set runs [file join $root build signoff ftda spec]

proc plot {name script} {
    set png [file join $::root doc $name.png]
    set command [open "|gnuplot 2>@stderr" w]
    puts $command "set terminal pngcairo size 640,420 font 'sans,10'"
    puts $command "set output '$png'"
    puts $command "set grid"
    puts $command "set termoption noenhanced"
    puts $command $script
    close $command
    puts "wrote $png"
}

proc data_file {name data} {
    set path [file join $::root build $name]
    set out [open $path w]
    puts -nonewline $out $data
    close $out
    return $path
}

# tout against tin at the lower dither code of each corner
set data ""
set titles {}
foreach corner {tt ss_cold ff_hot} {
    set edges [measure::read_table [file join $runs linearity $corner edges.txt]]
    set code [lindex [lsort -unique -real [measure::column $edges code]] 0]
    set group [measure::select $edges code $code]
    foreach tin [measure::column $group tin] ya [measure::column $group t_ya] yb [measure::column $group t_yb] {
        append data "[expr {$tin * 1e12}] [expr {($ya - $yb) * 1e12}]\n"
    }
    append data "\n\n"
    lappend titles "$corner, code [expr {int($code)}]"
}
set file [data_file tout.dat $data]
plot tout_vs_tin "
set title 'output interval against input interval, extracted core, after trim'
set xlabel 'tin (ps)'
set ylabel 'tout (ps)'
set key top left
plot '$file' index 0 with linespoints title '[lindex $titles 0]', '' index 1 with linespoints title '[lindex $titles 1]', '' index 2 with linespoints title '[lindex $titles 2]'
"

# gain per generator against code at each corner, from the model bench's table of generator a
set data ""
foreach corner {tt ss_cold ff_hot} {
    set path [file join $runs model $corner ftda_model.tbl]
    if {![file exists $path]} {
        error "no model table at $corner: $path"
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 6 && [lindex $line 0] eq $corner} {
            append data "[lindex $line 1] [expr {[lindex $line 2] - 0.5}]\n"
        }
    }
    close $channel
    append data "\n\n"
}
set file [data_file gain_codes.dat $data]
plot gain_vs_code "
set title 'gain per generator against trim code, extracted core'
set xlabel 'code (legs on)'
set ylabel 'gain (s/s)'
set xrange \[0:24\]
set key top left
plot '$file' index 0 with linespoints title 'tt', '' index 1 with linespoints title 'ss_cold', '' index 2 with linespoints title 'ff_hot', 32 with lines dashtype 2 title 'target'
"

# calibration from mid-code at each corner
set data ""
set titles {}
foreach corner {tt ss_cold ff_hot} {
    set path [file join $runs calibrate $corner codes.txt]
    if {![file exists $path]} {
        error "no calibration record at $corner: $path"
    }
    set cycle 0
    foreach code [measure::column [measure::read_table $path] code] {
        append data "$cycle $code\n"
        incr cycle
    }
    append data "\n\n"
    lappend titles $corner
}
set file [data_file codes.dat $data]
plot calibration "
set title 'trim code during calibration from mid-code, extracted core with the trim logic'
set xlabel 'cycle'
set ylabel 'code'
set yrange \[-1:25\]
set key bottom right
plot '$file' index 0 with steps title '[lindex $titles 0]', '' index 1 with steps title '[lindex $titles 1]', '' index 2 with steps title '[lindex $titles 2]'
"
