kaivo settling: long record after an en or hp edge, band 7 at vtune 0.2 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=7 vtune=0.2 tstop=4u
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vb) v(xdut.xcore.vcas) v(xdut.xcore.vref) v(xdut.xcore.xtail_mlb) v(xdut.xcore.xtail_mhb)
* 14 ps, a period over 32 at band 7: the step's own frequency error (about 2 MHz low, from
* the h^2 scaling of the error read at 4.5, 5.5 and 7 ps at the top of the range) is the
* same in every window, so it cancels in the frequency against its settled value
tran 14p $&tstop 0 14p
let vout = v(outp)-v(outn)
let vb = v(xdut.vb)
let vcas = v(xdut.xcore.vcas)
let vref = v(xdut.xcore.vref)
let vmlp = v(xdut.xcore.xtail_mlb)
let vmhp = v(xdut.xcore.xtail_mhb)
wrdata settling.dat vout vb vcas vref vmlp vmhp
.endc
.end
