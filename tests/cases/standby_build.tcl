source [file join [file dirname [info script]] case_libraries.tcl]

case_libraries [case_setting BUILD_KIT] [case_setting BUILD_LIBRARY]

# design and spares
read_verilog [case_setting BUILD_NETLIST]
link_design standby_top
source [case_setting BUILD_SPARES_TCL]
write_db [case_setting BUILD_ODB]
