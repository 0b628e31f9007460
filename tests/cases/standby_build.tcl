proc build_setting { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "build: $name is not set"
  }
  return $::env($name)
}

# libraries
set kit [build_setting BUILD_KIT]
set library [build_setting BUILD_LIBRARY]
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob $library/lef/efi_*.lef]] {
  read_lef $lef
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $library/lib/efidle_typ_1p20V_25C.lib

# design and spares
read_verilog [build_setting BUILD_NETLIST]
link_design standby_top
source [build_setting BUILD_SPARES_TCL]
write_db [build_setting BUILD_ODB]
