* efi_nand2_eq leakage, state A=1 B=0
.lib cornerMOSlv.lib mos_tt
.include /work/main/build/extracted/efi_nand2_eq.spice
.temp 25
vVDD VDD 0 1.2
vVSS VSS 0 0
vA A 0 1.2
vB B 0 0
xdut A B Y VDD VSS efi_nand2_eq
.control
stop after 100000
op
let current_VDD = i(vVDD)
let current_VSS = i(vVSS)
let current_A = i(vA)
let current_B = i(vB)
echo "result current_VDD $&current_VDD"
echo "result current_VSS $&current_VSS"
echo "result current_A $&current_A"
echo "result current_B $&current_B"
.endc
.end
