.subckt efi_ant_garbled_length A VDD VSS
XD1 VSS A dantenna w=0.75u l=0..815u
.ends efi_ant_garbled_length
