kaivo slope: vtune stepped from 0.2 to 1.6 v in 0.1 v steps, one band and mode

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=0 vtune=0.2 hold=120n dwell=50n

* staircase straight onto the pin. the fixture's 1 kohm and 100 pf would take 100 ns
* a step, and its source now only feeds the 1 kohm
vstair vtune 0 pwl(0 0.2 {hold} 0.2 {hold+1n} 0.3 {hold+dwell} 0.3 {hold+1*dwell+1n} 0.4
+ {hold+2*dwell} 0.4 {hold+2*dwell+1n} 0.5 {hold+3*dwell} 0.5 {hold+3*dwell+1n} 0.6
+ {hold+4*dwell} 0.6 {hold+4*dwell+1n} 0.7 {hold+5*dwell} 0.7 {hold+5*dwell+1n} 0.8
+ {hold+6*dwell} 0.8 {hold+6*dwell+1n} 0.9 {hold+7*dwell} 0.9 {hold+7*dwell+1n} 1
+ {hold+8*dwell} 1 {hold+8*dwell+1n} 1.1 {hold+9*dwell} 1.1 {hold+9*dwell+1n} 1.2
+ {hold+10*dwell} 1.2 {hold+10*dwell+1n} 1.3 {hold+11*dwell} 1.3 {hold+11*dwell+1n} 1.4
+ {hold+12*dwell} 1.4 {hold+12*dwell+1n} 1.5 {hold+13*dwell} 1.5 {hold+13*dwell+1n} 1.6
+ {hold+14*dwell} 1.6)

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(vtune) v(xdut.xcore.vcp) v(xdut.xcore.vcn)
* 7 ps is a period over 64 at the top of the range (see the coverage bench)
tran 7p 820n 0 7p
let vtank = v(tankp)-v(tankn)
let vt = v(vtune)
let vc = (v(xdut.xcore.vcp)+v(xdut.xcore.vcn))/2
wrdata slope.dat vtank vt vc
.endc
.end
