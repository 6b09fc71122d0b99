# xschemrc  library path for the segboostdq leaf cells
set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. cells]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
