kaivo model noise: tank and gate admittance and noise with the loop opened, slow lines' noise

.include header.spice
.include cells.spice
.include kaivo_vco.sp
.include fixture.sp
.include $ROOT/benches/divider_load.sp
.param hp=1 band=0 vtune=0.5 en0=1

* the loop is opened by a differential short across the gates, so each cb returns to an ac
* ground at the gates' own bias while their common mode moves as it does in the vco. for the
* gate network's noise the short goes across the tank instead
.param cgate=1f ctank=1f fosc=2g
.csparam fosc={fosc}
cgate pgp pgn {cgate}
ctank tankp tankn {ctank}

* differential test currents, and the varactor nodes' common mode
itank tankn tankp dc 0 ac 1
igate pgn pgp dc 0 ac 0
itailac 0 ptail dc 0 ac 0
bvcm pvcm 0 v=(v(pvcp)+v(pvcn))/2

.control
set wr_singlescale
set wr_vecnames
op
let vtail = v(ptail)
let vb = v(pvb)
let vtp = v(tankp)
let vtn = v(tankn)
let itail = i(vctap)
wrdata op.dat vtail vb vtp vtn itail
destroy all

* tank with the gates grounded
alterparam cgate=1u
reset
let flow = 0.5*fosc
let fhigh = 1.5*fosc
ac lin 101 $&flow $&fhigh
let zr = real(v(tankp)-v(tankn))
let zi = imag(v(tankp)-v(tankn))
wrdata ac_tank.dat zr zi
destroy all

* tail node at twice the carrier, whose capacitance carries the pair's peaks
alter @itank[acmag]=0
alter @itailac[acmag]=1
let ftwice = 2*fosc
ac lin 1 $&ftwice $&ftwice
let zr = real(v(ptail))
let zi = imag(v(ptail))
wrdata ac_tail.dat zr zi
destroy all
alter @itailac[acmag]=0
alter @itank[acmag]=1
noise v(tankp,tankn) itank lin 1 $&fosc $&fosc 1
setplot noise1
write noise_tank.raw all
setplot const
destroy all

* gates with the tank grounded
alterparam cgate=1f
alterparam ctank=1u
reset
alter @itank[acmag]=0
alter @igate[acmag]=1
ac lin 101 $&flow $&fhigh
let zr = real(v(pgp)-v(pgn))
let zi = imag(v(pgp)-v(pgn))
wrdata ac_gate.dat zr zi
destroy all
noise v(pgp,pgn) igate lin 1 $&fosc $&fosc 1
setplot noise1
write noise_gate.raw all
setplot const
destroy all

* slow lines with the loop closed: tail current at the centre tap, vb, varactor nodes, vtune
alterparam ctank=1f
reset
noise v(pctap) igate dec 5 100k 100meg 1
setplot noise1
write noise_tail.raw all
setplot const
destroy all
noise v(pvb) igate dec 5 100k 10meg 1
setplot noise1
write noise_vb.raw all
setplot const
destroy all
noise v(pvcm) igate dec 5 100k 10meg 1
setplot noise1
write noise_vcm.raw all
setplot const
destroy all
noise v(vtune) igate dec 5 100k 10meg 1
setplot noise1
write noise_vtune.raw all
.endc
.end
