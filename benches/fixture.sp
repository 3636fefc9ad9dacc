* kaivo bench surroundings: sources, inductor, divider load

.param band=4 vtune=0.9 hp=1 ten=2n kick=1m kickw=1 tsw1=1 tsw2=2 en0=0 flip=0 tband=1
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
* the band bits set in flip toggle at tband
.param flip0={flip-2*floor(flip/2)} flip1={floor(flip/2)-2*floor(flip/4)} flip2={floor(flip/4)}

* supplies, the divider on its own so idd is the ip's alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* digital pins through 1 kohm with 100 ps edges
* en starts at en0 (0 low, 1 high) and rises at ten
ven en_s 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
ren en_s en 1k
vhp hp_s 0 pwl(0 {hp*vdd} {tsw1} {hp*vdd} {tsw1+100p} {(1-hp)*vdd} {tsw2} {(1-hp)*vdd} {tsw2+100p} {hp*vdd})
rhp hp_s hp 1k
vb0 b0_s 0 pwl(0 {bit0*vdd} {tband} {bit0*vdd} {tband+100p} {abs(bit0-flip0)*vdd})
rb0 b0_s band0 1k
vb1 b1_s 0 pwl(0 {bit1*vdd} {tband} {bit1*vdd} {tband+100p} {abs(bit1-flip1)*vdd})
rb1 b1_s band1 1k
vb2 b2_s 0 pwl(0 {bit2*vdd} {tband} {bit2*vdd} {tband+100p} {abs(bit2-flip2)*vdd})
rb2 b2_s band2 1k

* reference current from a pmos source on its own supply, as the transceiver's
vddref vddref 0 {vdd}
iirefb irefb 0 20u
xirefd irefb irefb vddref vddref sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xirefo iref irefb vddref vddref sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tuning through the loop filter's 1 kohm and 100 pf
vvt vt_s 0 {vtune}
rvt vt_s vtune 1k
cvt vtune 0 100p

* the only kick: 1 mv in series with one inductor end, stepped at the en edge and held
* for kickw (the whole run unless a bench gives a pulse)
vkick tankp tankp_l pwl(0 0 {ten} 0 {ten+100p} {kick} {ten+100p+kickw} {kick} {ten+200p+kickw} 0)
xind tankp_l tankn vdd inductor

xdut vdd 0 en hp band0 band1 band2 vtune iref tankp tankn outp outn kaivo_vco
xload outp outn vddl 0 divider_load
