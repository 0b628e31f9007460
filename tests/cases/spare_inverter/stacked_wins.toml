# written for tests/test_spare_inverter.py: the figures of the first run; stacked's 108.330 pW at tt_125 is below single's 279.953 pW
chosen = "stacked"
winner = "efi_nand2_min"
w_um = 0.15
l_um = 0.13
slew_ns = 0.0966
load_count = 4
load_cell = "efi_inv_1"

[temperature_C]
tt = 25.0
ss = 125.0
tt_m40 = -40.0
tt_125 = 125.0

[power_pW.single]
tt = { "0" = 4.836, "1" = 3.692 }
ss = { "0" = 25.102, "1" = 30.617 }
tt_m40 = { "0" = 0.805, "1" = 0.776 }
tt_125 = { "0" = 371.700, "1" = 279.953 }

[power_pW.stacked]
tt = { "0" = 3.512, "1" = 3.259 }
ss = { "0" = 9.077, "1" = 20.530 }
tt_m40 = { "0" = 1.425, "1" = 1.426 }
tt_125 = { "0" = 122.710, "1" = 108.330 }

[delay_ps.single]
tt = { a2_rise = 105.02, a2_fall = 165.12 }
ss = { a2_rise = 144.46, a2_fall = 257.10 }

[delay_ps.stacked]
tt = { a2_rise = 163.16, a2_fall = 297.98 }
ss = { a2_rise = 238.83, a2_fall = 498.10 }
