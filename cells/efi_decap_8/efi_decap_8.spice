* efi_decap_8: a PMOS gate capacitor, gate on VSS, its far diffusion reached through the channel
.subckt efi_decap_8 VDD VSS
XMP far VSS VDD VDD sg13_lv_pmos w=1.24u l=3.05u ng=1 m=1
.ends efi_decap_8
