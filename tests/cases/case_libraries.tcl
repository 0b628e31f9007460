proc case_setting { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
  return $::env($name)
}

# the kit's views and efidle's committed LEF and typical Liberty
proc case_libraries { kit library } {
  read_lef $kit/lef/sg13g2_tech.lef
  read_lef $kit/lef/sg13g2_stdcell.lef
  foreach lef [lsort [glob $library/lef/efi_*.lef]] {
    read_lef $lef
  }
  read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
  read_liberty $library/lib/efidle_typ_1p20V_25C.lib
}
