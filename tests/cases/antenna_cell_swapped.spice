.subckt efi_ant_1 A VSS VDD
X0 VSS A dantenna l=0.815u w=0.75u
.ends efi_ant_1
