* efi_tielo_1: L_LO = 0
.subckt efi_tielo_1 L_LO VDD VSS
XMN L_LO n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP n L_LO VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends efi_tielo_1
