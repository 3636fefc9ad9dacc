kaivo settling: long record after an en or hp edge, band 7 at vtune 0.2 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=7 vtune=0.2 tstop=4u
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vb) v(xdut.xcore.vcas) v(xdut.xcore.vref) v(xdut.xcore.xtail_mlb) v(xdut.xcore.xtail_mhb) v(xdut.xcore.xtail_vrefs) v(xdut.vbn) v(iref)
* 7 ps and reltol 1e-4. at the default reltol the varactor branch loses charge every
* cycle, and vref, which has no dc path but its 400 kohm, climbs by a few mv a
* microsecond (make charge-check). over a 43 us record that reads as a frequency drift
.option reltol=1e-4
tran 7p $&tstop 0 7p
let vout = v(outp)-v(outn)
let vb = v(xdut.vb)
let vcas = v(xdut.xcore.vcas)
let vref = v(xdut.xcore.vref)
let vmlp = v(xdut.xcore.xtail_mlb)
let vmhp = v(xdut.xcore.xtail_mhb)
let vrefs = v(xdut.xcore.xtail_vrefs)
let vbn = v(xdut.vbn)
let viref = v(iref)
wrdata settling.dat vout vb vcas vref vmlp vmhp vrefs vbn viref
.endc
.end
