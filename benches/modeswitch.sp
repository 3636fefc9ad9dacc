kaivo modeswitch: hp to lp at 100 ns and back at 200 ns, band 7 at vtune 0.2 v, then the step at band 0

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
* the vco starts at 0.5 ns with a 50 mv kick of 200 ps, so it has settled in hp well before the
* first edge; each mode then holds 100 ns, several times the slowest switch
.param hp=1 band=7 vtune=0.2 tsw1=100n tsw2=200n ten=0.5n kick=50m kickw=200p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* 7 ps is a period over 64 at the top of the range (see the coverage bench)
tran 7p 300n 0 7p
let vout = v(outp)-v(outn)
wrdata modeswitch.dat vout

* frequency step where the varactor swing matters most, hp to lp at 80 ns. the varactor
* bias settles within the 50 ns before each reading window
alterparam band = 0
alterparam tsw1 = 80n
alterparam tsw2 = 1
reset
tran 7p 160n 0 7p
let vout = v(outp)-v(outn)
wrdata modeswitch_step.dat vout
.endc
.end
