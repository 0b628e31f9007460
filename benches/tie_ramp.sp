tie cells under a supply ramp from 0 V, each loaded by both inputs of an efi_nand2_eq
.param ramp = 10n
.csparam ramp = {ramp}
.csparam final = {vdd}
vdd vdd 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
* its corners put a time point every 0.1 ns once the supply is final, which resolves the settling time to
* 0.1 ns whatever the ramp; ngspice sets no breakpoints at a pulse's corners here, but does at a repeated pwl's
vgrid grid 0 pwl(0 0 {1n + ramp} 0 {1.1n + ramp} 1 {1.2n + ramp} 0) r={1n + ramp}
xlo lo vdd 0 efi_tielo_1
xhi hi vdd 0 efi_tiehi_1
xlo_load lo lo lo_y vdd 0 efi_nand2_eq
xhi_load hi hi hi_y vdd 0 efi_nand2_eq

.control
* the supply is final at the end of the ramp; the run goes on for 1 us after it
let end = 1n + ramp
let stop = end + 1u
* the largest step is a two-hundredth of the ramp; at half the ramp L_LO read 0.26 V for 0.45 V at the peak
* of the 1 us ramp, and settled after 1.2 ns for 2.0 ns in the 10 ns ramp (ss, -40 C)
let most = ramp / 200
tran $&most $&stop 0 $&most
let band = 0.01 * final
let lo_error = abs(v(lo))
let hi_error = abs(v(vdd) - v(hi))
foreach tie lo hi
  let error = {$tie}_error
  meas tran peak max error
  meas tran late max error from=$&end+100n to=$&stop
  let last = vecmax((error gt band) * time) - end
  let {$tie}_peak_v = peak
  let {$tie}_peak_share = peak / final
  let {$tie}_late_pct = 100 * late / final
  let {$tie}_settle_ns = 1e9 * (last + abs(last)) / 2
  print {$tie}_peak_v {$tie}_peak_share {$tie}_late_pct {$tie}_settle_ns
end
.endc
.end
