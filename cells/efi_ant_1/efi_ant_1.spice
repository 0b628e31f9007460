* efi_ant_1: A diode to the substrate, no logic
.subckt efi_ant_1 A VDD VSS
XD1 VSS A dantenna w=0.75u l=0.815u
.ends efi_ant_1
