.subckt efi_ant_no_length A VDD VSS
XD1 VSS A dantenna w=0.75u
.ends efi_ant_no_length
