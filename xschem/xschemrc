# peak-damper: the kit's xschemrc, then our own symbols and the size array
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
source [file dirname [file normalize [info script]]]/peak_damper_sizes.tcl
