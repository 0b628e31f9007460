* efi_fill_1: rails, wells and ties, no device
.subckt efi_fill_1 VDD VSS
.ends efi_fill_1
