* efi_decap_4: a PMOS gate capacitor, gate on VSS, its far diffusion reached through the channel
.subckt efi_decap_4 VDD VSS
XMP far VSS VDD VDD sg13_lv_pmos w=1.24u l=1.13u ng=1 m=1
.ends efi_decap_4
