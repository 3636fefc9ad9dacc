kaivo bandswitch: band bits toggled while the vco runs, from its operating point

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=0 band=3 flip=7 vtune=0.2 en0=1 ten=0.2n kick=50m kickw=200p tband=40n tstop=640n
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vplate)
tran 7p $&tstop 0 7p
let vout = v(outp)-v(outn)
let vplate = v(xdut.xcore.vplate)
wrdata bandswitch.dat vout vplate
.endc
.end
