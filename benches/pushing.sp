kaivo pushing: band 4 at vtune 0.9 v with the lp base leg's mirror widened by a share grow

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=4 vtune=0.9 grow=0
.csparam grow={grow}

.control
* the base leg runs in both modes; widening it moves the tail current alone, where a
* change of iref would also move the varactor reference
let mbase = @m.xdut.xcore.xtail.xmlb.msky130_fd_pr__nfet_01v8[m]
alter @m.xdut.xcore.xtail.xmlb.msky130_fd_pr__nfet_01v8[m] = mbase*(1+grow)
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) @m.xdut.xcore.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
* 7 ps is a period over 64 at the top of the range (see the coverage bench)
tran 7p 150n 0 7p
let vtank = v(tankp)-v(tankn)
let itail = @m.xdut.xcore.xcore.xm1.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
wrdata pushing.dat vtank itail
.endc
.end
