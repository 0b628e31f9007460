.subckt efi_ant_anode_on_supply A VDD VSS
XD1 VDD A dantenna w=0.75u l=0.815u
.ends efi_ant_anode_on_supply
