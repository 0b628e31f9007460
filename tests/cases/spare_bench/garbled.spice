* efi_spare_c with a device line cut short
.subckt efi_spare_c A B A2 Y Y2 L_HI L_LO VDD VSS
XNA Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNB n1 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPA w=0.15u
XPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN2A Y2 A2 n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2B n2 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2A Y2 A2 p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP2B p2 A2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XLON L_LO n_lo VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLOP n_lo L_LO VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XHIP L_HI n_hi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XHIN n_hi L_HI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends efi_spare_c
