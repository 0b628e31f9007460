* efi_nand2_eq A to Y, slew 0.3294 ns, load 0.108 pF
.lib cornerMOSlv.lib mos_tt
.include /work/main/build/extracted/efi_nand2_eq.spice
.temp 25
vVDD VDD 0 1.2
vVSS VSS 0 0
vB B 0 1.2
xdut A B Y VDD VSS efi_nand2_eq
vA A 0 pwl(0 0 0.1n 0 0.649n 1.2 12.449n 1.2 12.998n 0)
cload Y 0 0.108p
.tran 0.01634n 24.8634n 0 0.01634n
.control
stop after 100000
run
meas tran delay1 trig v(A) val=0.6 cross=1 targ v(Y) val=0.6 cross=1
meas tran slew1 trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1
meas tran charge1 integ i(vA) from=0.1n to=12.449n
meas tran supply1 integ i(vVDD) from=0.1n to=12.449n
meas tran level1 find v(Y) at=12.449n
meas tran delay2 trig v(A) val=0.6 cross=2 targ v(Y) val=0.6 cross=2
meas tran slew2 trig v(Y) val=0.24 rise=1 targ v(Y) val=0.96 rise=1
meas tran charge2 integ i(vA) from=12.449n to=24.798n
meas tran supply2 integ i(vVDD) from=12.449n to=24.798n
meas tran level2 find v(Y) at=24.798n
echo "result delay1 $&delay1"
echo "result slew1 $&slew1"
echo "result charge1 $&charge1"
echo "result supply1 $&supply1"
echo "result level1 $&level1"
echo "result delay2 $&delay2"
echo "result slew2 $&slew2"
echo "result charge2 $&charge2"
echo "result supply2 $&supply2"
echo "result level2 $&level2"
.endc
.end
