* efi_spare_c flattened as Magic writes it, the inverter's devices among the others
.subckt efi_spare_c A B A2 Y Y2 L_HI L_LO VDD VSS
X0 VSS L_HI a_60_n40 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X2 VSS A2 a_300_20 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
X3 VSS a_410_n40 L_LO VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X4 VDD B Y VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
X5 L_HI a_60_n40 VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X6 a_300_380 A2 Y2 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X7 a_300_20 A2 Y2 VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X8 VSS B a_150_20 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
X9 VDD A2 a_300_380 VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
X10 a_150_20 A Y VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X11 a_410_n40 L_LO VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
C0 A2 a_300_20 1.939e-17
C1 A2 VDD 2.4028e-16
C2 Y2 a_300_380 3.957e-17
C3 Y2 VSS 1.1701e-16
C4 a_60_n40 a_410_n40 1.3234e-16
.ends efi_spare_c
