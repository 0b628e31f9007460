* efi_fill_stray: a fill cell whose schematic holds a resistor line
.subckt efi_fill_stray VDD VSS
R1 VDD VSS 1e12
.ends efi_fill_stray
