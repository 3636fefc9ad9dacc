* kaivo tank: ac-coupled varactors and 3-bit band bank

.subckt tank tankp tankn vcp vcn vtune vref vbank vplate band0 band1 band2 vdd vss
* varactor coupling, 8 pf keeps most of the swing on the varactor
xccp tankp vcp sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
xccn tankn vcn sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* inversion-mode varactors: source and drain on the coupled node, gate on vtune, well at
* vdd. c falls monotonically as vtune rises, with no minimum for the swing to cross, where
* the accumulation connection would need vref near 1.6 v at the hp swing
xvarp vcp vtune vcp vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xvarn vcn vtune vcn vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* varactor bias, 3 kohm from the reference. their noise sets most of the bias noise,
* while they load the tank by about 3% of the inductor's loss
xrvp vcp vref vss sky130_fd_pr__res_high_po w=0.35 l=2
xrvn vcn vref vss sky130_fd_pr__res_high_po w=0.35 l=2

* padding to place the top band, 1.24 pf a side
xcfp tankp vss sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
xcfn tankn vss sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75

* band drivers
xdrv0a band0 band0_n vdd vss drv_inv
xdrv0b band0_n sw0 vdd vss drv_inv
xdrv1a band1 band1_n vdd vss drv_inv
xdrv1b band1_n sw1 vdd vss drv_inv
xdrv2a band2 band2_n vdd vss drv_inv
xdrv2b band2_n sw2 vdd vss drv_inv

* plate bias: 0 v when on and about 1 v (the tail's cascode line) when off, so an
* off switch sees neither a forward junction nor more than 1.98 v gate to drain
xpb0 sw0 pbias0 vbank vss drv_inv
xpb1 sw1 pbias1 vbank vss drv_inv
xpb2 sw2 pbias2 vbank vss drv_inv

* bit 0: one 0.48 pf unit a side. the switch is sized for q above 30 at 2.2 ghz, 60 um
* a unit giving about 6 ohm at 1.62 v of gate drive
xc0p tankp p0p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc0n tankn p0n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xsw0 p0p sw0 p0n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xr0p p0p pbias0 vss sky130_fd_pr__res_high_po w=0.35 l=39
xr0n p0n pbias0 vss sky130_fd_pr__res_high_po w=0.35 l=39

* bit 1: two units a side
xc1pa tankp p1p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc1pb tankp p1p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc1na tankn p1n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc1nb tankn p1n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xsw1 p1p sw1 p1n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xr1p p1p pbias1 vss sky130_fd_pr__res_high_po w=0.35 l=39
xr1n p1n pbias1 vss sky130_fd_pr__res_high_po w=0.35 l=39

* bit 2: four units a side
xc2pa tankp p2p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2pb tankp p2p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2pc tankp p2p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2pd tankp p2p sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2na tankn p2n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2nb tankn p2n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2nc tankn p2n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xc2nd tankn p2n sky130_fd_pr__cap_mim_m3_1 w=15.34 l=15.34
xsw2 p2p sw2 p2n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xr2p p2p pbias2 vss sky130_fd_pr__res_high_po w=0.35 l=39
xr2n p2n pbias2 vss sky130_fd_pr__res_high_po w=0.35 l=39
.ends tank
