set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib icarus.tcl]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set finish_note {bench.sv:9: $finish called at 100000 (1ps)}

test own_lines_kept {
    same [icarus::own_lines "bench: one\nbench: two = 2\n$finish_note\n" bench:] {one {two = 2}}
}

test own_lines_stray_line {
    expect_error {icarus::own_lines "bench: one\nWARNING: something\n$finish_note\n" bench:} {unexpected output: WARNING*}
}

test own_lines_no_finish {
    expect_error {icarus::own_lines "bench: one\n" bench:} {*did not reach*}
}

test own_lines_after_finish {
    expect_error {icarus::own_lines "bench: one\n$finish_note\nbench: late\n" bench:} {output after*}
}

test compile_warning_fails {
    set folder [run_folder icarus_warning]
    write [file join $folder warning.sv] "module warning;\n  assign undeclared = 1'b1;\nendmodule\n"
    expect_error {icarus::compile $folder warning [list [file join $folder warning.sv]]} {*implicit definition*}
    file delete -force $folder
}

test simulate_fatal_fails {
    set folder [run_folder icarus_fatal]
    write [file join $folder fatal.sv] "module fatal;\n  initial \$fatal(1, \"stop\");\nendmodule\n"
    set vvp [icarus::compile $folder fatal [list [file join $folder fatal.sv]]]
    expect_error {icarus::simulate $folder $vvp} {vvp failed*}
    file delete -force $folder
}

test logic_bench_needs_table {
    if {![catch {exec [info nameofexecutable] [file join $root benches logic.tcl] -table /nonexistent/ftda_model.tbl 2>@1} output]} {
        error "logic.tcl passed without a table: $output"
    }
    if {![string match "*no model table*" $output]} {
        error "unexpected message: $output"
    }
}
