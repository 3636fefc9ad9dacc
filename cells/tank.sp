* kaivo tank: ac-coupled varactors and 3-bit band bank

.subckt tank tankp tankn vcp vcn vtune vref vbank vplate band0 band1 band2 vdd vss
* varactor coupling, 4 pf against the 800 um varactor. the varactor takes about half the
* swing at vtune 0.2 v, which keeps the frequency step between the modes small, and the
* branch still spans 1.38 pf a side
xccp tankp vcp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xccn tankn vcn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* inversion-mode varactors: source and drain on the coupled node, gate on vtune, well at
* vdd. c falls monotonically as vtune rises, with no minimum for the swing to cross, where
* the accumulation connection would need vref near 1.6 v at the hp swing
xvarp vcp vtune vcp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=80 ad=1.45 as=1.49 pd=10.29 ps=10.55
xvarn vcn vtune vcn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=80 ad=1.45 as=1.49 pd=10.29 ps=10.55

* varactor bias, 0.8 kohm from the reference as two 1.6 kohm in parallel. their loss,
* about 15% of the inductor's at band 0 and vtune 1.6 v, holds the hp swing near 1.1 v
* now that the varactor's own q is above 100
xrvpa vcp vref vss sky130_fd_pr__res_high_po w=0.35 l=0.65
xrvpb vcp vref vss sky130_fd_pr__res_high_po w=0.35 l=0.65
xrvna vcn vref vss sky130_fd_pr__res_high_po w=0.35 l=0.65
xrvnb vcn vref vss sky130_fd_pr__res_high_po w=0.35 l=0.65

* padding to place the top band, 0.12 pf a side, trimmed for the extracted wiring
xcfp tankp vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xcfn tankn vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* band drivers
xdrv0a band0 band0_n vdd vss drv_inv
xdrv0b band0_n sw0 vdd vss drv_inv
xdrv1a band1 band1_n vdd vss drv_inv
xdrv1b band1_n sw1 vdd vss drv_inv
xdrv2a band2 band2_n vdd vss drv_inv
xdrv2b band2_n sw2 vdd vss drv_inv

* switch gates through res_high_po, so that an on gate rides its plates' 2 f0 common mode
* (0.35 v pp) instead of pushing it into the driver. each resistor gives its switch's gate
* (cgg 1.33 ff/um at 1.8 v, nfet_01v8_L0p15.csv: 0.19, 0.37 and 0.75 pf) about 14 ns
xrg0 sw0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrg1 sw1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrg2 sw2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=20
* driver outputs held by 1.27 pf a finger at vdd and 0.35 pf at 0 v (.ac of one finger at
* tt) against the 2.4 to 9 ua of ripple that the resistors pass, which leaves about 0.1 mv
* on a high output and 0.4 mv on a low one
xcd0 vss sw0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd1 vss sw1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd2 vss sw2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* plate bias: vplate (0.1 to 0.25 v) when on, so the gate at vdd stays within 1.98 v of
* its plates at ff_cold, and about 1 v (the tail's cascode line) when off, so an off switch
* sees neither a forward junction nor more than 1.98 v gate to drain. the pull-downs are
* written out because their body must stay on vss
xpb0p pbias0 sw0 vbank vbank sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb0n pbias0 sw0 vplate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb1p pbias1 sw1 vbank vbank sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb1n pbias1 sw1 vplate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2p pbias2 sw2 vbank vbank sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb2n pbias2 sw2 vplate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 0: one 0.56 pf unit a side. the switch is sized for q above 30 at 2.2 ghz at ss_hot
* with the plates at 0.25 v: 140 um a unit reads 9.2 ohm there, q 31
xc0p tankp p0p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc0n tankn p0n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xsw0 p0p gate0 p0n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=14 ad=1.45 as=1.66 pd=10.29 ps=11.76
xr0p p0p pbias0 vss sky130_fd_pr__res_high_po w=0.35 l=39
xr0n p0n pbias0 vss sky130_fd_pr__res_high_po w=0.35 l=39

* bit 1: two units a side
xc1pa tankp p1p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc1pb tankp p1p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc1na tankn p1n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc1nb tankn p1n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xsw1 p1p gate1 p1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=28 ad=1.45 as=1.55 pd=10.29 ps=11.03
xr1p p1p pbias1 vss sky130_fd_pr__res_high_po w=0.35 l=39
xr1n p1n pbias1 vss sky130_fd_pr__res_high_po w=0.35 l=39

* bit 2: four units a side
xc2pa tankp p2p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2pb tankp p2p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2pc tankp p2p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2pd tankp p2p sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2na tankn p2n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2nb tankn p2n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2nc tankn p2n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xc2nd tankn p2n sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52
xsw2 p2p gate2 p2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=56 ad=1.45 as=1.5 pd=10.29 ps=10.66
xr2p p2p pbias2 vss sky130_fd_pr__res_high_po w=0.35 l=39
xr2n p2n pbias2 vss sky130_fd_pr__res_high_po w=0.35 l=39
.ends tank
