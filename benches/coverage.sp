kaivo coverage: every band at vtune 0.2, 0.9 and 1.6 v

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp

* each point is its own transient from the operating point with en high, so vb and the
* tail start settled, and a 50 mv kick of 200 ps in series with the inductor brings the
* swing to its final value within about 10 ns. the post script reads each point over the
* last 15 ns of its 40 ns and compares it with the 15 ns before, which says how far the
* point had still to settle. a walk through the bands in one run was tried and dropped:
* a bank switched on while the vco runs can stop it for longer than a hold (doc/failures.rst)
.param hp=1 band=0 vtune=0.2 en0=1 ten=0.2n kick=50m kickw=200p

* threshold of one pair finger against its body bias, from its own sources, for the
* triode margin at the drain end
vths ths 0 0
vthg thg ths 0.8
vthd thd ths 0.05
xthprobe thd thg ths 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames

save @m.xthprobe.msky130_fd_pr__nfet_01v8[vth]
dc vths 0 2.4 0.05
let vth = @m.xthprobe.msky130_fd_pr__nfet_01v8[vth]
wrdata coverage_vth.dat vth
destroy all

save v(outp) v(outn) v(tankp) v(tankn) i(vdd) v(vdd) v(vtune)
save v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.tail) v(xdut.xcore.vcp) v(xdut.xcore.vcn)
save v(xdut.xcore.xtank_p0p) v(xdut.xcore.xtank_p0n) v(xdut.xcore.xtank_gate0)
save v(xdut.xcore.xtank_p1p) v(xdut.xcore.xtank_p1n) v(xdut.xcore.xtank_gate1)
save v(xdut.xcore.xtank_p2p) v(xdut.xcore.xtank_p2n) v(xdut.xcore.xtank_gate2)
save v(xdut.xcore.xtank_band0_n) v(xdut.xcore.xtank_band1_n) v(xdut.xcore.xtank_band2_n)
save v(xdut.xcore.xtank_sw0) v(xdut.xcore.xtank_sw1) v(xdut.xcore.xtank_sw2)
save v(xdut.xcore.vcas) v(xdut.xcore.vplate)
save v(xdut.xcore.xtail_glb) v(xdut.xcore.xtail_en_on) v(xdut.xcore.xtail_en_n)
save v(xdut.xcore.xtail_gl1) v(xdut.xcore.xtail_lp1_on) v(xdut.xcore.xtail_lp1_n)
save v(xdut.xcore.xtail_gl2) v(xdut.xcore.xtail_lp2_on) v(xdut.xcore.xtail_lp2_n)
save v(xdut.xcore.xtail_ghb) v(xdut.xcore.xtail_hp_on) v(xdut.xcore.xtail_hp_n)
save v(xdut.xcore.xtail_gh1) v(xdut.xcore.xtail_hp1_on) v(xdut.xcore.xtail_hp1_n)
save v(xdut.xcore.xtail_gh2) v(xdut.xcore.xtail_hp2_on) v(xdut.xcore.xtail_hp2_n)
save v(xdut.xbuf.source_p) v(xdut.xbuf.source_n)
save v(xdut.xcore.xtail_mlb) v(xdut.xcore.xtail_mhb)

* each cascode gate line and the enable pair that switches it
set lines = ( glb gl1 gl2 ghb gh1 gh2 )
set enables = ( en lp1 lp2 hp hp1 hp2 )
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.2 0.9 1.6
    alterparam band = $code
    alterparam vtune = $tune
    reset

    * 7 ps is a period over 64 at the top of the range; against 4.5 ps it moved the
    * frequency at 2365 MHz by 0.6 MHz and the swing by 1 mV, and it costs a quarter less
    tran 7p 40n 10n 7p
    let vout = v(outp)-v(outn)
    let vtank = v(tankp)-v(tankn)
    let idd = -i(vdd)
    let vtp = v(tankp)
    let vtn = v(tankn)
    let vgp = v(xdut.xcore.gp)
    let vgn = v(xdut.xcore.gn)
    let vmlp = v(xdut.xcore.xtail_mlb)
    let vmhp = v(xdut.xcore.xtail_mhb)

    * largest gate-source, gate-drain and channel-less gate-body voltage at each time point,
    * folded pairwise with max(a, b) = (a + b + |a - b|) / 2
    let stress = abs(v(xdut.xcore.gp)-v(tankp))
    let s = abs(v(xdut.xcore.gn)-v(tankn))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(xdut.xcore.gp)-v(xdut.xcore.tail))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(xdut.xcore.gn)-v(xdut.xcore.tail))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(vtune)-v(xdut.xcore.vcp))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(vtune)-v(xdut.xcore.vcn))
    let stress = (stress+s+abs(stress-s))/2

    * bank switches against their plates
    foreach bit 0 1 2
      let s = abs(v(xdut.xcore.xtank_gate{$bit})-v(xdut.xcore.xtank_p{$bit}p))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtank_gate{$bit})-v(xdut.xcore.xtank_p{$bit}n))
      let stress = (stress+s+abs(stress-s))/2
    end

    * last stage of each band driver, its input and output against the rails and each
    * other. these nets sit at a rail, so at 1.98 v any ripple on them reads over the bound
    let drivers = abs(v(xdut.xcore.xtank_band0_n)-v(vdd))
    foreach bit 0 1 2
      let s = abs(v(xdut.xcore.xtank_band{$bit}_n)-v(vdd))
      let drivers = (drivers+s+abs(drivers-s))/2
      let s = abs(v(xdut.xcore.xtank_band{$bit}_n))
      let drivers = (drivers+s+abs(drivers-s))/2
      let s = abs(v(xdut.xcore.xtank_sw{$bit})-v(vdd))
      let drivers = (drivers+s+abs(drivers-s))/2
      let s = abs(v(xdut.xcore.xtank_sw{$bit}))
      let drivers = (drivers+s+abs(drivers-s))/2
      let s = abs(v(xdut.xcore.xtank_band{$bit}_n)-v(xdut.xcore.xtank_sw{$bit}))
      let drivers = (drivers+s+abs(drivers-s))/2
    end

    * cascode gate lines against vcas and the rails, and each switch's gate against the
    * line and its other terminal: vcas for the on pair, vplate for the off nfet
    foreach k 1 2 3 4 5 6
      let s = abs(v(xdut.xcore.xtail_{$lines[$k]})-v(xdut.xcore.vcas))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$lines[$k]})-v(vdd))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$lines[$k]}))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$enables[$k]}_on)-v(xdut.xcore.xtail_{$lines[$k]}))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$enables[$k]}_n)-v(xdut.xcore.xtail_{$lines[$k]}))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$enables[$k]}_on)-v(xdut.xcore.vcas))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$enables[$k]}_n)-v(xdut.xcore.vcas))
      let stress = (stress+s+abs(stress-s))/2
      let s = abs(v(xdut.xcore.xtail_{$enables[$k]}_n)-v(xdut.xcore.vplate))
      let stress = (stress+s+abs(stress-s))/2
    end

    let s = abs(v(tankp)-v(xdut.xbuf.source_p))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(tankn)-v(xdut.xbuf.source_n))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(tankp)-v(vdd))
    let stress = (stress+s+abs(stress-s))/2
    let s = abs(v(xdut.xcore.gp)-v(vdd))
    let stress = (stress+s+abs(stress-s))/2

    wrdata coverage_b{$code}_v{$tune}.dat vout vtank idd vtp vtn vgp vgn vmlp vmhp stress drivers
  end
end
.endc
.end
