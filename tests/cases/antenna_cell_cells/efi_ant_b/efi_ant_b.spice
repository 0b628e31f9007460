.subckt efi_ant_b B VDD VSS
XD1 VSS B dantenna w=0.75u l=0.815u
.ends efi_ant_b
