.subckt efi_ant_loose_input A B VDD VSS
XD1 VSS A dantenna w=0.75u l=0.815u
.ends efi_ant_loose_input
