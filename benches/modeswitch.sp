kaivo modeswitch: hp to lp at 200 ns and back at 400 ns, band 7 at vtune 0.2 v, then the step at band 0

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=7 vtune=0.2 tsw1=200n tsw2=400n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 4.5p 600n 0 4.5p
let vout = v(outp)-v(outn)
wrdata modeswitch.dat vout

* frequency step where the varactor swing matters most, hp to lp at 110 ns. the 3 kohm
* varactor bias settles within the 80 ns before each reading window
alterparam band = 0
alterparam tsw1 = 110n
alterparam tsw2 = 1
reset
tran 4.5p 220n 0 4.5p
let vout = v(outp)-v(outn)
wrdata modeswitch_step.dat vout
.endc
.end
