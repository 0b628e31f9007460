.subckt efi_ant_three_nets A VDD VSS
XD1 VSS A VDD dantenna w=0.75u l=0.815u
.ends efi_ant_three_nets
