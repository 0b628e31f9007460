tie cells held at their rails, each loaded by both inputs of an efi_nand2_eq
vdd vdd 0 {vdd}
xlo lo vdd 0 efi_tielo_1
xhi hi vdd 0 efi_tiehi_1
xlo_load lo lo lo_y vdd 0 efi_nand2_eq
xhi_load hi hi hi_y vdd 0 efi_nand2_eq
.control
op
let lo_dc_mv = abs(v(lo)) * 1000
let hi_dc_mv = abs(v(vdd) - v(hi)) * 1000
print lo_dc_mv hi_dc_mv
.endc
.end
