.subckt efi_short_line A B Y VDD VSS
XNA sg13_lv_nmos w=0.92u l=0.13u ng=1 m=1
XNB n1 B VSS VSS sg13_lv_nmos w=0.92u l=0.13u ng=1 m=1
XPA Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
XPB Y B VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
.ends efi_short_line
