* efi_inv_ok: Y = !A
.subckt efi_inv_ok A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
.ends efi_inv_ok
