set XSCHEM_LIBRARY_PATH [file normalize [file dirname [info script]]]:${XSCHEM_SHAREDIR}/xschem_library
set top_is_subckt 1
