* holds a fill cell of another name only
.subckt efi_fill_other VDD VSS
.ends efi_fill_other
