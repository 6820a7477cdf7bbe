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

# tout against tin at both dither codes, tt
set edges [measure::read_table [file join $runs linearity tt edges.txt]]
set data ""
foreach code [lsort -unique -real [measure::column $edges code]] {
    set group [measure::select $edges code $code]
    append data "# code $code\n"
    foreach tin [measure::column $group tin] ya [measure::column $group t_ya] yb [measure::column $group t_yb] {
        append data "[expr {$tin * 1e12}] [expr {($ya - $yb) * 1e12}]\n"
    }
    append data "\n\n"
}
set file [data_file tout.dat $data]
plot tout_vs_tin "
set title 'output interval against input interval, extracted core, tt, after trim'
set xlabel 'tin (ps)'
set ylabel 'tout (ps)'
set key top left
plot '$file' index 0 with linespoints title 'lower dither code', '' index 1 with linespoints title 'upper dither code'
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
