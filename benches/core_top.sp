kaivo core_top: drawn core with the inductor, vb generator, buffer and divider load, band 0 at vtune 1.6 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp

* the undrawn blocks and the inductor stand around the drawn core as parts of this bench
.include $ROOT/cells/inductor.sp
.include $ROOT/cells/vbgen.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/cells/drv_inv.sp
.include $ROOT/cells/drv_nand2.sp
.include $ROOT/cells/wires_vbgen.sp
.include $ROOT/cells/wires_buffer.sp
.param hp=1 band=0 vtune=1.6

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(tankp) v(tankn)
tran 4.5p 150n 0 4.5p
let vout = v(outp)-v(outn)
let vtank = v(tankp)-v(tankn)
wrdata core_top.dat vout vtank
.endc
.end
