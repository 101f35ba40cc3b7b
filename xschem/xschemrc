# the kit's set-up first, then the benches here and the cells' symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file dirname [file normalize [info script]]]] build xschem]

# batch netlisting needs no listener for a waveform viewer
set bespice_listen_port {}
