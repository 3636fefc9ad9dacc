kaivo startup: en edge with no initial condition, band 7 at vtune 0.2 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=0 band=7 vtune=0.2

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vref)
tran 4.5p 260n 0 4.5p
let vout = v(outp)-v(outn)
let vref = v(xdut.xcore.vref)
wrdata startup.dat vout vref
.endc
.end
