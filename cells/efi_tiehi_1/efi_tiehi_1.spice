* efi_tiehi_1: L_HI = 1
.subckt efi_tiehi_1 L_HI VDD VSS
XMP L_HI n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN n L_HI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends efi_tiehi_1
