.subckt efi_ant_twice A A VDD VSS
XD1 VSS A dantenna w=0.75u l=0.815u
.ends efi_ant_twice
