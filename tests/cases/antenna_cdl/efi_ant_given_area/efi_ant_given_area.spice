.subckt efi_ant_given_area A VDD VSS
XD1 VSS A dantenna w=0.75u l=0.815u a=0.61125p
.ends efi_ant_given_area
