kaivo stress: every node of the vco from its operating point with en high, one band and vtune

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=0 vtune=1.6 en0=1 ten=0.2n kick=50m kickw=200p

.control
set filetype=binary
save all
tran 7p 40n 10n 7p
write stress.raw
let points = length(time)
print points
.endc
.end
