kaivo coverage: every band at vtune 0.2, 0.9 and 1.6 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=0 vtune=0.2 ten=0.5n

* threshold of one pair finger against its body bias, from its own sources, for the
* triode margin at the drain end
vths ths 0 0
vthg thg ths 0.8
vthd thd ths 0.05
xthprobe thd thg ths 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
let stress = 0

save @m.xthprobe.msky130_fd_pr__nfet_01v8[vth]
dc vths 0 2.4 0.05
let vth = @m.xthprobe.msky130_fd_pr__nfet_01v8[vth]
wrdata coverage_vth.dat vth
destroy all

save v(outp) v(outn) v(tankp) v(tankn) i(vdd) v(vtune) v(vdd)
save v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.tail) v(xdut.xcore.vcp) v(xdut.xcore.vcn)
save v(xdut.xcore.xtank_p0p) v(xdut.xcore.xtank_p0n) v(xdut.xcore.xtank_sw0)
save v(xdut.xcore.xtank_p1p) v(xdut.xcore.xtank_p1n) v(xdut.xcore.xtank_sw1)
save v(xdut.xcore.xtank_p2p) v(xdut.xcore.xtank_p2n) v(xdut.xcore.xtank_sw2)
save v(xdut.xbuf.source_p) v(xdut.xbuf.source_n)
save v(xdut.xcore.xtail_mlb) v(xdut.xcore.xtail_mhb)
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.2 0.9 1.6
    alterparam band = $code
    alterparam vtune = $tune
    reset
    tran 4.5p 120n 90n 4.5p
    let vout = v(outp)-v(outn)
    let vtank = v(tankp)-v(tankn)
    let idd = -i(vdd)
    let vtp = v(tankp)
    let vtn = v(tankn)
    let vgp = v(xdut.xcore.gp)
    let vgn = v(xdut.xcore.gn)
    let vmlp = v(xdut.xcore.xtail_mlb)
    let vmhp = v(xdut.xcore.xtail_mhb)
    wrdata coverage_b{$code}_v{$tune}.dat vout vtank idd vtp vtn vgp vgn vmlp vmhp

    * gate-source, gate-drain and channel-less gate-body peaks
    let peaks = vector(16)
    let peaks[0] = vecmax(abs(v(xdut.xcore.gp)-v(tankp)))
    let peaks[1] = vecmax(abs(v(xdut.xcore.gn)-v(tankn)))
    let peaks[2] = vecmax(abs(v(xdut.xcore.gp)-v(xdut.xcore.tail)))
    let peaks[3] = vecmax(abs(v(xdut.xcore.gn)-v(xdut.xcore.tail)))
    let peaks[4] = vecmax(abs(v(vtune)-v(xdut.xcore.vcp)))
    let peaks[5] = vecmax(abs(v(vtune)-v(xdut.xcore.vcn)))
    let peaks[6] = vecmax(abs(v(xdut.xcore.xtank_sw0)-v(xdut.xcore.xtank_p0p)))
    let peaks[7] = vecmax(abs(v(xdut.xcore.xtank_sw0)-v(xdut.xcore.xtank_p0n)))
    let peaks[8] = vecmax(abs(v(xdut.xcore.xtank_sw1)-v(xdut.xcore.xtank_p1p)))
    let peaks[9] = vecmax(abs(v(xdut.xcore.xtank_sw1)-v(xdut.xcore.xtank_p1n)))
    let peaks[10] = vecmax(abs(v(xdut.xcore.xtank_sw2)-v(xdut.xcore.xtank_p2p)))
    let peaks[11] = vecmax(abs(v(xdut.xcore.xtank_sw2)-v(xdut.xcore.xtank_p2n)))
    let peaks[12] = vecmax(abs(v(tankp)-v(xdut.xbuf.source_p)))
    let peaks[13] = vecmax(abs(v(tankn)-v(xdut.xbuf.source_n)))
    let peaks[14] = vecmax(abs(v(tankp)-v(vdd)))
    let peaks[15] = vecmax(abs(v(xdut.xcore.gp)-v(vdd)))
    let point = vecmax(peaks)
    echo "stress band $code vtune $tune: $&point"
    if point > stress
      let stress = point
    end
  end
end
echo "vstress_max_v = $&stress"
.endc
.end
