set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
set cases [file join $root tests cases model]

proc write_table {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the testbench's output, read as a table of numbers
proc simulate {testbench args} {
    run [tool iverilog] -g2012 -Wall -o model.vvp {*}$args [file join $::root rtl ftda_model.sv] $testbench
    write_table output.txt [run [tool vvp] -n model.vvp]\n
    measure::read_table output.txt
}

# the model bench's own pairs give exactly the current ratio less one half at the table's codes
test model_gain_at_table_codes {
    in_folder [run_folder model_gain] {
        set edges [simulate [file join $root benches ftda_model_tb.sv] \
            -P ftda_model_tb.Table="[file join $cases ftda_model.tbl]" -P ftda_model_tb.Corner="tt"]
        foreach code {0 12 24} ratio {23.5 31.5 48.5} {
            near [measure::gain [measure::select $edges code $code] -20e-12 20e-12] [expr {$ratio - 0.5}] 1e-6
        }
    }
}

# IN2 well ahead leaves the fast phase alone, even when IN1 comes after y, and IN1 well ahead
# leaves the slow phase alone. In between, IN1 moves the edge that IN2 scheduled.
test model_window {
    in_folder [run_folder model_window] {
        file copy [file join $cases ftda_model.tbl] ftda_model.tbl
        set delays [simulate [file join $cases window_tb.sv]]
        foreach tin {-3.0 -1.0 -0.05 0.0 0.05 1.0} delay {1.05 1.05 4.875 6.4 7.925 8.3} {
            set index [lsearch -exact -real [measure::column $delays tin] $tin]
            near [lindex [measure::column $delays delay] $index] $delay 1e-5
        }
    }
}

test model_corner_missing {
    in_folder [run_folder model_corner] {
        expect_error {
            simulate [file join $root benches ftda_model_tb.sv] \
                -P ftda_model_tb.Table="[file join $cases ftda_model.tbl]" -P ftda_model_tb.Corner="ss_cold"
        } "*holds 0 codes*"
    }
}

# the offset follows the code between its values at codes 0, 12 and 24, each times 2G - 1
test model_offset_by_code {
    in_folder [run_folder model_offset] {
        file copy [file join $cases ftda_model.tbl] ftda_model.tbl
        set intervals [simulate [file join $cases offset_tb.sv]]
        foreach code {0 6 12 18 24} ratio {23.5 27.0 31.5 38.0 48.5} offset {0.5e-12 0.75e-12 1.0e-12 1.5e-12 2.0e-12} {
            set index [lsearch -exact -real [measure::column $intervals code] $code]
            near [lindex [measure::column $intervals interval] $index] [expr {(2.0 * $ratio - 1.0) * $offset}] 1e-16
        }
    }
}
