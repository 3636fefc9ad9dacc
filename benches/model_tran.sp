kaivo model transient: the whole vco from the operating point with en high, inner nets probed

* the model's own copies: the extracted core and the top with the probed nets as ports, and
* the fixture with the inductor's centre tap through a 0 v probe
.include header.spice
.include cells.spice
.include kaivo_vco.sp
.include fixture.sp
.include $ROOT/benches/divider_load.sp

* static steps of the slow lines and charge injections; the model sets them
.param hp=1 band=0 vtune=0.5 en0=1 ten=0.2n kick=50m kickw=200p
.param itail=0 ivb=0 ivref=0 ivbn=0 ivcas=0 tstop=35n
.csparam tstop={tstop}
itail ptail 0 {itail}
ivb 0 pvb {ivb}
ivref 0 pvref {ivref}
ivbn 0 pvbn {ivbn}
ivcas 0 pvcas {ivcas}
.include injections.sp

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(pgp) v(pgn) v(ptail) v(pvb) v(pvcp) v(pvcn) v(pvbn) v(pvcas)
* 7 ps is a period over 64 at the top of the range (see the coverage bench)
tran 7p $&tstop 0 7p
let vtank = v(tankp)-v(tankn)
let vtp = v(tankp)
let vtn = v(tankn)
let vgp = v(pgp)
let vgn = v(pgn)
let vtail = v(ptail)
let vb = v(pvb)
let vcm = (v(pvcp)+v(pvcn))/2
let vbn = v(pvbn)
let vcas = v(pvcas)
write tran.raw vtank vtp vtn vgp vgn vtail vb vcm vbn vcas
.endc
.end
