kaivo startup: en edge with no initial condition, band 7 at vtune 0.2 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=0 band=7 vtune=0.2

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vref)
* 7 ps is a period over 64 at the top of the range (see the coverage bench)
tran 7p 200n 0 7p
let vout = v(outp)-v(outn)
let vref = v(xdut.xcore.vref)
wrdata startup.dat vout vref
.endc
.end
