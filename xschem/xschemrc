# the kit rc takes its model and menu paths from PDK, which may name another kit in the shell
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
