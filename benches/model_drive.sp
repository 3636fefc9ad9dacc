kaivo model drive: tank conductance at a given swing, with the loop opened

* the gates are shorted differentially as in the noise deck, and a sine across the tank at
* the carrier ramps up over 2 ns to the amplitude that the model asks. the tank's common mode
* at twice the carrier then moves the varactors, whose loss at the carrier grows with the
* swing, which the .ac at the bias point does not see
.include header.spice
.include cells.spice
.include kaivo_vco.sp
.include fixture.sp
.include $ROOT/benches/divider_load.sp
.param hp=1 band=0 vtune=0.5 en0=1 kick=0 amplitude=1 fosc=2g tstop=8n
.csparam tstop={tstop}
cgate pgp pgn 1u
vsense tankp drive 0
bdrive drive tankn v={amplitude}*min(time/2n,1)*sin(2*pi*{fosc}*time)

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) i(vsense)
tran 4p $&tstop 0 4p
let vtank = v(tankp)-v(tankn)
let idrive = -i(vsense)
write drive.raw vtank idrive
.endc
.end
