.subckt efi_ant_cathode_first A VDD VSS
XD0 VDD A dpantenna w=1.05u l=1.34u
.ends efi_ant_cathode_first
