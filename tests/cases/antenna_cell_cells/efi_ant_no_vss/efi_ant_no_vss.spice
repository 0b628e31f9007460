.subckt efi_ant_no_vss A VDD
XD1 VDD A dantenna w=0.75u l=0.815u
.ends efi_ant_no_vss
