.subckt efi_ant_no_count A VDD VSS
XD1 VSS A dantenna w=0.75u l=0.815u m=0
.ends efi_ant_no_count
