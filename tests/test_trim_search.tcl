set root [file dirname [file dirname [file normalize [info script]]]]

# a command's stdout and stderr, or an error holding them when it exits non-zero
# d_cosim runs Icarus 13's libvvp, which refuses a file from an older iverilog
proc icarus {} {
    set iverilog [tool iverilog]
    if {![regexp {version (\d+)\.} [run $iverilog -V] -> major] || $major < 13} {
        error "$iverilog is older than Icarus 13"
    }
    return $iverilog
}

test trim_search_synthesis {
    run [tool yosys] -q -p "read_slang [file join $root rtl trim_search.sv]; synth -top trim_search;\
        check -assert; select -assert-none t:\$_DLATCH*; select -assert-count 29 t:\$_DFF_PN0_ t:\$_DFF_PN1_"
}

test trim_search_testbench {
    set folder [run_folder trim_search_tb]
    in_folder $folder {
        set compiled [run [icarus] -g2012 -Wall -o trim_search_tb.vvp \
            [file join $root tests cases trim_search_tb.sv] [file join $root rtl trim_search.sv]]
        if {$compiled ne ""} {
            error "iverilog printed: $compiled"
        }
        set output [run [tool vvp] -n trim_search_tb.vvp]

        # the testbench prints only on a failed check, then its verdict and the $finish note
        set lines [split [string trim $output] \n]
        set verdict [lindex [lsearch -all -inline $lines {trim_search_tb: [PF]A*}] end]
        if {![regexp {^trim_search_tb: PASS \((\d+) checks, 0 unknown\)$} $verdict -> checks]} {
            error "[expr {$verdict eq "" ? "no verdict" : $verdict}], first line: [lindex $lines 0]"
        }
        if {[llength $lines] != 2 || ![string match {*$finish called*} [lindex $lines 1]]} {
            error "unexpected output: [lindex $lines 0]"
        }
        if {$checks < 4000} {
            error "only $checks checks ran"
        }
    }
}

test gouge_trim_cosim {
    set vvp [file join $root build cosim gouge_trim_cosim.vvp]
    icarus
    run [tool make] -s -C $root build/cosim/gouge_trim_cosim.vvp
    if {![file isfile $vvp]} {
        error "make left no $vvp"
    }

    # ngspice lowers the case of sim_args and may hang when Icarus finds no file, so the
    # model is linked into the run folder and named by a relative path, as signoff does
    set folder [run_folder gouge_trim_cosim]
    in_folder $folder {
        set channel [open [file join $root tests cases gouge_trim_cosim.sp]]
        set text [read $channel]
        close $channel
        set pattern {sim_args=\["\$ROOT/build/cosim/gouge_trim_cosim\.vvp"\]}
        if {[regsub $pattern $text {sim_args=["./gouge_trim_cosim.vvp"]} text] != 1} {
            error "the deck names no \$ROOT/build/cosim/gouge_trim_cosim.vvp in sim_args"
        }
        file link -symbolic gouge_trim_cosim.vvp $vvp
        set channel [open deck.sp w]
        puts -nonewline $channel $text
        close $channel

        set output [run [tool ngspice] -b deck.sp]
        set complaints [regexp -all -inline -nocase -line {^.*\m(error|warning|unable|cannot|mismatched|abort\w*)\M.*$} $output]
        if {[llength $complaints]} {
            error "ngspice: [lindex $complaints 0]"
        }

        # reset, five up, three down, both grants, cal_en low, reset mid-cycle, load, dither
        foreach {point code} {reset 12 up 17 down 14 both 14 idle 14 async 12 load 24 dither 23} {
            foreach figure [list code_$point legs_$point] {
                if {![regexp -line "^$figure\\s+=\\s+(\\S+)" $output -> value]} {
                    error "ngspice gave no $figure"
                }
                if {[catch {near $value $code 1e-6} message]} {
                    error "$figure: $message"
                }
            }
        }

        # three reversals after the load, then the fourth
        foreach {figure level} {locked_three 0 locked_four 1} {
            if {![regexp -line "^$figure\\s+=\\s+(\\S+)" $output -> value]} {
                error "ngspice gave no $figure"
            }
            if {[catch {near $value $level 1e-6} message]} {
                error "$figure: $message"
            }
        }
    }
}
