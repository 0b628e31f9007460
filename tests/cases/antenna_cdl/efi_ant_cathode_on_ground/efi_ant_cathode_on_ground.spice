.subckt efi_ant_cathode_on_ground A VDD VSS
XD0 A VSS dpantenna w=1.05u l=1.34u
.ends efi_ant_cathode_on_ground
