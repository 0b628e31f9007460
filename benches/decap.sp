decap cells beside the kit's decaps of the nearer width, capacitance at 1 MHz and DC leakage between the rails
vefi4 efi4 0 {vdd} ac 1
xefi4 efi4 0 efi_decap_4
vkit4 kit4 0 {vdd} ac 1
xkit4 kit4 0 sg13g2_decap_4
vefi8 efi8 0 {vdd} ac 1
xefi8 efi8 0 efi_decap_8
vkit8 kit8 0 {vdd} ac 1
xkit8 kit8 0 sg13g2_decap_8
.control
* sites of each cell; a test holds them to the LEF
let sites_efi_4 = 4
let sites_kit_4 = 4
let sites_efi_8 = 8
let sites_kit_8 = 7
ac lin 1 1meg 1meg
let cap_efi_4_ff = imag(-i(vefi4)) / (2 * pi * 1e6) * 1e15
let cap_kit_4_ff = imag(-i(vkit4)) / (2 * pi * 1e6) * 1e15
let cap_efi_8_ff = imag(-i(vefi8)) / (2 * pi * 1e6) * 1e15
let cap_kit_8_ff = imag(-i(vkit8)) / (2 * pi * 1e6) * 1e15
print cap_efi_4_ff cap_kit_4_ff cap_efi_8_ff cap_kit_8_ff
op
let leak_efi_4_pa = -i(vefi4) * 1e12
let leak_kit_4_pa = -i(vkit4) * 1e12
let leak_efi_8_pa = -i(vefi8) * 1e12
let leak_kit_8_pa = -i(vkit8) * 1e12
print leak_efi_4_pa leak_kit_4_pa leak_efi_8_pa leak_kit_8_pa
setplot ac1
let cap_ratio_4 = (cap_efi_4_ff / sites_efi_4) / (cap_kit_4_ff / sites_kit_4)
let cap_ratio_8 = (cap_efi_8_ff / sites_efi_8) / (cap_kit_8_ff / sites_kit_8)
let leak_ratio_4 = (op1.leak_efi_4_pa / cap_efi_4_ff) / (op1.leak_kit_4_pa / cap_kit_4_ff)
let leak_ratio_8 = (op1.leak_efi_8_pa / cap_efi_8_ff) / (op1.leak_kit_8_pa / cap_kit_8_ff)
print cap_ratio_4 cap_ratio_8 leak_ratio_4 leak_ratio_8
.endc
.end
