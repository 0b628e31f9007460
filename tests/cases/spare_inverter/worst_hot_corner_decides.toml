# written for tests/test_spare_inverter.py: single's figure is its 200.000 pW at ss, above stacked's 190.000 at tt_125, though single's 150.000 at tt_125 is least of all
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
ss = { "0" = 200.000, "1" = 210.000 }
tt_m40 = { "0" = 0.805, "1" = 0.776 }
tt_125 = { "0" = 150.000, "1" = 160.000 }

[power_pW.stacked]
tt = { "0" = 3.512, "1" = 3.259 }
ss = { "0" = 180.000, "1" = 185.000 }
tt_m40 = { "0" = 1.425, "1" = 1.426 }
tt_125 = { "0" = 190.000, "1" = 195.000 }

[delay_ps.single]
tt = { a2_rise = 105.02, a2_fall = 165.12 }
ss = { a2_rise = 144.46, a2_fall = 257.10 }

[delay_ps.stacked]
tt = { a2_rise = 163.16, a2_fall = 297.98 }
ss = { a2_rise = 238.83, a2_fall = 498.10 }
