* efi_fill_2: rails, wells and ties, no device
.subckt efi_fill_2 VDD VSS
.ends efi_fill_2
