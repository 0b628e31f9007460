standby power of the rival NAND2 cells at the operating point and at the tail of a transient into each state
.csparam supply = {vdd}

* efi_nand2_eq held in each state
vvdd_dc_eq00 vdd_dc_eq00 0 {vdd}
vvss_dc_eq00 vss_dc_eq00 0 0
va_dc_eq00 a_dc_eq00 0 0
vb_dc_eq00 b_dc_eq00 0 0
xdc_eq00 a_dc_eq00 b_dc_eq00 y_dc_eq00 vdd_dc_eq00 vss_dc_eq00 efi_nand2_eq
vvdd_dc_eq01 vdd_dc_eq01 0 {vdd}
vvss_dc_eq01 vss_dc_eq01 0 0
va_dc_eq01 a_dc_eq01 0 0
vb_dc_eq01 b_dc_eq01 0 {vdd}
xdc_eq01 a_dc_eq01 b_dc_eq01 y_dc_eq01 vdd_dc_eq01 vss_dc_eq01 efi_nand2_eq
vvdd_dc_eq10 vdd_dc_eq10 0 {vdd}
vvss_dc_eq10 vss_dc_eq10 0 0
va_dc_eq10 a_dc_eq10 0 {vdd}
vb_dc_eq10 b_dc_eq10 0 0
xdc_eq10 a_dc_eq10 b_dc_eq10 y_dc_eq10 vdd_dc_eq10 vss_dc_eq10 efi_nand2_eq
vvdd_dc_eq11 vdd_dc_eq11 0 {vdd}
vvss_dc_eq11 vss_dc_eq11 0 0
va_dc_eq11 a_dc_eq11 0 {vdd}
vb_dc_eq11 b_dc_eq11 0 {vdd}
xdc_eq11 a_dc_eq11 b_dc_eq11 y_dc_eq11 vdd_dc_eq11 vss_dc_eq11 efi_nand2_eq

* efi_nand2_eq stepped into each state from its complement
vvdd_step_eq00 vdd_step_eq00 0 {vdd}
vvss_step_eq00 vss_step_eq00 0 0
va_step_eq00 a_step_eq00 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb_step_eq00 b_step_eq00 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xstep_eq00 a_step_eq00 b_step_eq00 y_step_eq00 vdd_step_eq00 vss_step_eq00 efi_nand2_eq
vvdd_step_eq01 vdd_step_eq01 0 {vdd}
vvss_step_eq01 vss_step_eq01 0 0
va_step_eq01 a_step_eq01 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb_step_eq01 b_step_eq01 0 pwl(0 0 1n 0 1.1n {vdd})
xstep_eq01 a_step_eq01 b_step_eq01 y_step_eq01 vdd_step_eq01 vss_step_eq01 efi_nand2_eq
vvdd_step_eq10 vdd_step_eq10 0 {vdd}
vvss_step_eq10 vss_step_eq10 0 0
va_step_eq10 a_step_eq10 0 pwl(0 0 1n 0 1.1n {vdd})
vb_step_eq10 b_step_eq10 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xstep_eq10 a_step_eq10 b_step_eq10 y_step_eq10 vdd_step_eq10 vss_step_eq10 efi_nand2_eq
vvdd_step_eq11 vdd_step_eq11 0 {vdd}
vvss_step_eq11 vss_step_eq11 0 0
va_step_eq11 a_step_eq11 0 pwl(0 0 1n 0 1.1n {vdd})
vb_step_eq11 b_step_eq11 0 pwl(0 0 1n 0 1.1n {vdd})
xstep_eq11 a_step_eq11 b_step_eq11 y_step_eq11 vdd_step_eq11 vss_step_eq11 efi_nand2_eq

* efi_nand2_min held in each state
vvdd_dc_min00 vdd_dc_min00 0 {vdd}
vvss_dc_min00 vss_dc_min00 0 0
va_dc_min00 a_dc_min00 0 0
vb_dc_min00 b_dc_min00 0 0
xdc_min00 a_dc_min00 b_dc_min00 y_dc_min00 vdd_dc_min00 vss_dc_min00 efi_nand2_min
vvdd_dc_min01 vdd_dc_min01 0 {vdd}
vvss_dc_min01 vss_dc_min01 0 0
va_dc_min01 a_dc_min01 0 0
vb_dc_min01 b_dc_min01 0 {vdd}
xdc_min01 a_dc_min01 b_dc_min01 y_dc_min01 vdd_dc_min01 vss_dc_min01 efi_nand2_min
vvdd_dc_min10 vdd_dc_min10 0 {vdd}
vvss_dc_min10 vss_dc_min10 0 0
va_dc_min10 a_dc_min10 0 {vdd}
vb_dc_min10 b_dc_min10 0 0
xdc_min10 a_dc_min10 b_dc_min10 y_dc_min10 vdd_dc_min10 vss_dc_min10 efi_nand2_min
vvdd_dc_min11 vdd_dc_min11 0 {vdd}
vvss_dc_min11 vss_dc_min11 0 0
va_dc_min11 a_dc_min11 0 {vdd}
vb_dc_min11 b_dc_min11 0 {vdd}
xdc_min11 a_dc_min11 b_dc_min11 y_dc_min11 vdd_dc_min11 vss_dc_min11 efi_nand2_min

* efi_nand2_min stepped into each state from its complement
vvdd_step_min00 vdd_step_min00 0 {vdd}
vvss_step_min00 vss_step_min00 0 0
va_step_min00 a_step_min00 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb_step_min00 b_step_min00 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xstep_min00 a_step_min00 b_step_min00 y_step_min00 vdd_step_min00 vss_step_min00 efi_nand2_min
vvdd_step_min01 vdd_step_min01 0 {vdd}
vvss_step_min01 vss_step_min01 0 0
va_step_min01 a_step_min01 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb_step_min01 b_step_min01 0 pwl(0 0 1n 0 1.1n {vdd})
xstep_min01 a_step_min01 b_step_min01 y_step_min01 vdd_step_min01 vss_step_min01 efi_nand2_min
vvdd_step_min10 vdd_step_min10 0 {vdd}
vvss_step_min10 vss_step_min10 0 0
va_step_min10 a_step_min10 0 pwl(0 0 1n 0 1.1n {vdd})
vb_step_min10 b_step_min10 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xstep_min10 a_step_min10 b_step_min10 y_step_min10 vdd_step_min10 vss_step_min10 efi_nand2_min
vvdd_step_min11 vdd_step_min11 0 {vdd}
vvss_step_min11 vss_step_min11 0 0
va_step_min11 a_step_min11 0 pwl(0 0 1n 0 1.1n {vdd})
vb_step_min11 b_step_min11 0 pwl(0 0 1n 0 1.1n {vdd})
xstep_min11 a_step_min11 b_step_min11 y_step_min11 vdd_step_min11 vss_step_min11 efi_nand2_min

* efi_nand2_lng held in each state
vvdd_dc_lng00 vdd_dc_lng00 0 {vdd}
vvss_dc_lng00 vss_dc_lng00 0 0
va_dc_lng00 a_dc_lng00 0 0
vb_dc_lng00 b_dc_lng00 0 0
xdc_lng00 a_dc_lng00 b_dc_lng00 y_dc_lng00 vdd_dc_lng00 vss_dc_lng00 efi_nand2_lng
vvdd_dc_lng01 vdd_dc_lng01 0 {vdd}
vvss_dc_lng01 vss_dc_lng01 0 0
va_dc_lng01 a_dc_lng01 0 0
vb_dc_lng01 b_dc_lng01 0 {vdd}
xdc_lng01 a_dc_lng01 b_dc_lng01 y_dc_lng01 vdd_dc_lng01 vss_dc_lng01 efi_nand2_lng
vvdd_dc_lng10 vdd_dc_lng10 0 {vdd}
vvss_dc_lng10 vss_dc_lng10 0 0
va_dc_lng10 a_dc_lng10 0 {vdd}
vb_dc_lng10 b_dc_lng10 0 0
xdc_lng10 a_dc_lng10 b_dc_lng10 y_dc_lng10 vdd_dc_lng10 vss_dc_lng10 efi_nand2_lng
vvdd_dc_lng11 vdd_dc_lng11 0 {vdd}
vvss_dc_lng11 vss_dc_lng11 0 0
va_dc_lng11 a_dc_lng11 0 {vdd}
vb_dc_lng11 b_dc_lng11 0 {vdd}
xdc_lng11 a_dc_lng11 b_dc_lng11 y_dc_lng11 vdd_dc_lng11 vss_dc_lng11 efi_nand2_lng

* efi_nand2_lng stepped into each state from its complement
vvdd_step_lng00 vdd_step_lng00 0 {vdd}
vvss_step_lng00 vss_step_lng00 0 0
va_step_lng00 a_step_lng00 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb_step_lng00 b_step_lng00 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xstep_lng00 a_step_lng00 b_step_lng00 y_step_lng00 vdd_step_lng00 vss_step_lng00 efi_nand2_lng
vvdd_step_lng01 vdd_step_lng01 0 {vdd}
vvss_step_lng01 vss_step_lng01 0 0
va_step_lng01 a_step_lng01 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vb_step_lng01 b_step_lng01 0 pwl(0 0 1n 0 1.1n {vdd})
xstep_lng01 a_step_lng01 b_step_lng01 y_step_lng01 vdd_step_lng01 vss_step_lng01 efi_nand2_lng
vvdd_step_lng10 vdd_step_lng10 0 {vdd}
vvss_step_lng10 vss_step_lng10 0 0
va_step_lng10 a_step_lng10 0 pwl(0 0 1n 0 1.1n {vdd})
vb_step_lng10 b_step_lng10 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xstep_lng10 a_step_lng10 b_step_lng10 y_step_lng10 vdd_step_lng10 vss_step_lng10 efi_nand2_lng
vvdd_step_lng11 vdd_step_lng11 0 {vdd}
vvss_step_lng11 vss_step_lng11 0 0
va_step_lng11 a_step_lng11 0 pwl(0 0 1n 0 1.1n {vdd})
vb_step_lng11 b_step_lng11 0 pwl(0 0 1n 0 1.1n {vdd})
xstep_lng11 a_step_lng11 b_step_lng11 y_step_lng11 vdd_step_lng11 vss_step_lng11 efi_nand2_lng

* ABSTOL is far below its default because the source currents are picoamps. The run uses gear because with
* trapezoidal integration the input step makes those currents ring with alternating microamps for the whole
* run, and the tail means come out several percent off.
.options abstol=1e-15 method=gear

.control
op

* power and pull-down current at the operating point
foreach cell eq min lng
  foreach state 00 01 10 11
    let p_{$cell}_{$state} = -(supply * i(vvdd_dc_$cell$state) + v(a_dc_$cell$state) * i(va_dc_$cell$state) + v(b_dc_$cell$state) * i(vb_dc_$cell$state))
  end

  * both inputs are low in state 00, so the pull-down current is the VSS current alone
  let i_pd_{$cell}_00 = i(vvss_dc_{$cell}00)
end

* the vectors above stay in the op plot, read after the transient as op1.NAME
tran 0.2u 100u 0 0.2u

* tail over the last 20 us in two halves
foreach cell eq min lng
  foreach state 00 01 10 11
    foreach source vdd vss a b
      meas tran first_{$source}_{$cell}_{$state} avg i(v{$source}_step_$cell$state) from=80u to=90u
      meas tran second_{$source}_{$cell}_{$state} avg i(v{$source}_step_$cell$state) from=90u to=100u
    end

    * power of each half, with the input levels of the held instance
    foreach half first second
      let {$half}_power = -(supply * {$half}_vdd_{$cell}_{$state} + op1.v(a_dc_$cell$state) * {$half}_a_{$cell}_{$state} + op1.v(b_dc_$cell$state) * {$half}_b_{$cell}_{$state})
    end
    let tail = (first_power + second_power) / 2
    let op_tran_pct_{$cell}_{$state} = abs(op1.p_{$cell}_{$state} - tail) / tail * 100
    let tail_change_pct_{$cell}_{$state} = abs(2 * (second_power - first_power)) / tail * 100
    let p_pw_{$cell}_{$state} = op1.p_{$cell}_{$state} * 1e12
    let tail_pw_{$cell}_{$state} = tail * 1e12
    print p_pw_{$cell}_{$state} tail_pw_{$cell}_{$state} op_tran_pct_{$cell}_{$state} tail_change_pct_{$cell}_{$state}
  end

  let i_pd_tail = (first_vss_{$cell}_00 + second_vss_{$cell}_00) / 2
  let i_pd_op_tran_pct_{$cell}_00 = abs(op1.i_pd_{$cell}_00 - i_pd_tail) / i_pd_tail * 100
  print i_pd_op_tran_pct_{$cell}_00
end
.endc
.end
