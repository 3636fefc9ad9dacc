kaivo modeswitch: hp to lp at 200 ns and back at 400 ns, band 7 at vtune 0.2 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.include $ROOT/cells/vco_core.sp
.param hp=1 band=7 vtune=0.2 tsw1=200n tsw2=400n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 4.5p 600n 0 4.5p
let vout = v(outp)-v(outn)
wrdata modeswitch.dat vout
.endc
.end
