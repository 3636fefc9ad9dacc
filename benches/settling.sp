kaivo settling: long record after an en or hp edge, band 7 at vtune 0.2 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=7 vtune=0.2 tstop=4u
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 4.5p $&tstop 0 4.5p
let vout = v(outp)-v(outn)
wrdata settling.dat vout
.endc
.end
