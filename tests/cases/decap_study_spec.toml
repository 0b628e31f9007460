kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/efidle_typ_1p20V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["lib/efidle_slow_1p08V_125C.lib"]

[[spec]]
name = "decap_cap_ratio_4"
figure = "decap.cap_ratio_4"
min = 0.9

[[spec]]
name = "decap_leak_ratio_4_tt"
figure = "decap.leak_ratio_4"
max = 0.4
corners = ["tt"]

[[spec]]
name = "decap_leak_ratio_4_ss"
figure = "decap.leak_ratio_4"
max = 0.45
corners = ["ss"]

[[spec]]
name = "decap_cap_ratio_8"
figure = "decap.cap_ratio_8"
min = 0.9

[[spec]]
name = "decap_leak_ratio_8_tt"
figure = "decap.leak_ratio_8"
max = 0.4
corners = ["tt"]

[[spec]]
name = "decap_leak_ratio_8_ss"
figure = "decap.leak_ratio_8"
max = 0.45
corners = ["ss"]
