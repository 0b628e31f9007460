antenna cells, current into A with A high and low and the capacitance of A at 0 V, beside the kit's sg13g2_antennanp
* gmin would add 1.2 pA across each of the dantenna's three diodes, 31 % of the reading at -40 C
.option gmin=1e-15
vsupply supply 0 {vdd}
vhigh high 0 {vdd}
vsupplyhigh supplyhigh 0 {vdd}
xhigh high supplyhigh 0 efi_ant_1
vlow low 0 0
xlow low supply 0 efi_ant_1
vcap cap 0 0 ac 1
xcap cap supply 0 efi_ant_1
vkithigh kithigh 0 {vdd}
xkithigh kithigh supply 0 sg13g2_antennanp
vkitcap kitcap 0 0 ac 1
xkitcap kitcap supply 0 sg13g2_antennanp
.control
op
let ant_high_pa = -i(vhigh) * 1e12
let ant_high_pw = (-i(vhigh) - i(vsupplyhigh)) * v(high) * 1e12
let ant_low_pa = abs(i(vlow)) * 1e12
let kit_high_pa = -i(vkithigh) * 1e12
let ant_reverse_ratio = ant_high_pa / kit_high_pa
print ant_high_pa ant_high_pw ant_low_pa kit_high_pa ant_reverse_ratio
ac lin 1 1meg 1meg
let ant_cap_ff = imag(-i(vcap)) / (2 * pi * 1e6) * 1e15
let kit_cap_ff = imag(-i(vkitcap)) / (2 * pi * 1e6) * 1e15
let ant_cap_ratio = ant_cap_ff / kit_cap_ff
print ant_cap_ff kit_cap_ff ant_cap_ratio
.endc
.end
