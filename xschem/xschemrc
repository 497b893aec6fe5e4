# Kit setup, then this folder, so the cells' own symbols are found.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
