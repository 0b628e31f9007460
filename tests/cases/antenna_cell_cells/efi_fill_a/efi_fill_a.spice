.subckt efi_fill_a A VDD VSS
.ends efi_fill_a
