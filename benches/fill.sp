fill cells between the rails, DC current and capacitance, with the reverse current of each cell's drawn NWell
vfill1 fill1 0 {vdd} ac 1
xfill1 fill1 0 efi_fill_1
vfill2 fill2 0 {vdd} ac 1
xfill2 fill2 0 efi_fill_2
* the kit's NWell-to-substrate junction, with the sides of each cell's drawn NWell in um; a test holds them to the GDS
* gmin would add 1.08 to 1.2 pA across each of its four diodes, more than the junction itself at 25 C
.option gmin=1e-18
vwell1 well1 0 {vdd}
xwell1 well1 0 ddnwpsub w=0.96u l=2.42u
vwell2 well2 0 {vdd}
xwell2 well2 0 ddnwpsub w=1.44u l=2.42u
.control
ac lin 1 1meg 1meg
let cap_fill_1_ff = imag(-i(vfill1)) / (2 * pi * 1e6) * 1e15
let cap_fill_2_ff = imag(-i(vfill2)) / (2 * pi * 1e6) * 1e15
print cap_fill_1_ff cap_fill_2_ff
op
let dc_fill_1_pa = abs(i(vfill1)) * 1e12
let dc_fill_2_pa = abs(i(vfill2)) * 1e12
let nwell_fill_1_pa = -i(vwell1) * 1e12
let nwell_fill_2_pa = -i(vwell2) * 1e12
print dc_fill_1_pa dc_fill_2_pa nwell_fill_1_pa nwell_fill_2_pa
.endc
.end
