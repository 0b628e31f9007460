.subckt efi_antnp A VDD VSS
XD1 VSS A dantenna w=780n l=780n
XD0 A VDD dpantenna w=1.05u l=1.34u
.ends efi_antnp
