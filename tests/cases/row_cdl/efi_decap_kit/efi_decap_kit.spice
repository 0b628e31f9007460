* efi_decap_kit: a decap cell that calls the kit's decap in place of a device
.subckt efi_decap_kit VDD VSS
XU1 VDD VSS sg13g2_decap_4
.ends efi_decap_kit
