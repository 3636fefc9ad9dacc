kaivo osc: whole vco from the en edge, band 4, vtune 0.9 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=4 vtune=0.9

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(tankp) v(tankn) i(vdd) v(xload.tail1) v(vdd) v(iref)
* 7 ps is a period over 64 at the top of the range (see the coverage bench)
tran 7p 120n 0 7p
let vout = v(outp)-v(outn)
let vtank = v(tankp)-v(tankn)
let idd = -i(vdd)
let vtail1 = v(xload.tail1)
let iref_headroom = v(vdd)-v(iref)
wrdata osc.dat vout vtank idd vtail1 iref_headroom
.endc
.end
