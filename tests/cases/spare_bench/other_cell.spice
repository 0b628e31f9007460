* a netlist that holds no efi_spare_c
.subckt efi_spare_d A B A2 Y Y2 L_HI L_LO VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends efi_spare_d
