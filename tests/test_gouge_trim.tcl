set root [file dirname [file dirname [file normalize [info script]]]]

# 29 flops in the search, 6 in the lock detector, every one on the asynchronous reset
test gouge_trim_synthesis {
    run [tool yosys] -q -p "read_slang [file join $root rtl trim_search.sv] [file join $root rtl gouge_trim.sv];\
        synth -top gouge_trim; check -assert; select -assert-none t:\$_DLATCH* t:\$_DFF_P_ t:\$_DFFE_PP_;\
        select -assert-count 35 t:\$_DFF_PN0_ t:\$_DFF_PN1_ t:\$_DFFE_PN0P_ t:\$_DFFE_PN1P_"
}
