* kaivo tail: cascoded mirror with band-weighted lp and hp legs, filtered gate line,
* varactor reference and cascode line from a copy of iref

.subckt tail tail iref vbn vcas vref vplate en hp band1 band2 vdd vss
* reference, the pin sits at one vgs (0.79 v at tt, 0.82 v at ss_cold)
* mirror finger 4 um x 1 um at 5 ua/um, gm/id 9 (nfet_01v8_L1.csv). l 1 gives the legs
* about 0.6 times the flicker current of l 0.5 at the same current
xmr nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode finger 5 um at 4 ua/um, gm/id 16 (nfet_01v8_L0p15.csv), low vdsat for the tail's dips
xmrc iref vcas nref vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate line filter: 100 kohm into 82 pf with the leg gates, 8.6 us. the reference's flicker
* and the pin's noise reach the legs times 290, so they are taken 35 db down at 1 mhz
xrf iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=99
xcbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 m=32 ad=11.6 as=11.6 pd=80.58 ps=80.58

* copy of iref, cascoded from vcas like the reference. it runs while en is low
* xmsu starts the loop: with vcas at 0 the reference cannot conduct, the pin rises and
* xmsu draws current from the pfet diode. in operation it adds about 0.3 ua
xmcp ncp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcpc pg vcas ncp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsu pg iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pfets at 0.4 ua/um, gm/id 15 (pfet_01v8_L0p5.csv), for the 0.17 v left above vref at 1.62 v
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpv vrefs pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* varactor reference and plate level: vplate is 20 ua into 8 kohm (0.13 to 0.16 v), and vref
* adds a vgs and 26 kohm (1.41 v at tt), a vgs plus resistor drops like the pin-based level
* before it. the plate level carries no dc load
xra vrefs vrd vss sky130_fd_pr__res_high_po w=0.35 l=25
xmvd vrd vrd vplate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb vplate vss vss sky130_fd_pr__res_high_po w=0.35 l=7
xcpl vplate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 40 pf on the top of the string takes the copy's flicker (about 7 pa into 37 kohm) nine
* times down at 1 mhz. it sits behind the filter, so the varactor bias network does not see it
xcvrs vss vrefs vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 m=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 400 kohm and 4.9 pf (cgg at 1.4 v). more capacitance here would raise the noise at 1 mhz,
* because it grounds the far end of the 3 kohm varactor bias resistors
xrvf vrefs vref vss sky130_fd_pr__res_high_po w=0.35 l=398
xcvref vss vref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode line: a cascode finger at its own density over 16 kohm, so every mirror drain
* sits near 20 ua x 16 kohm (0.24 v at ff_cold to 0.32 v at ss_hot)
xmvc vcas vcas vct vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrt vct vss vss sky130_fd_pr__res_high_po w=0.35 l=15
* 40 pf keeps the dip to about 35 mv when en connects every cascode gate. the line then
* recovers through the 20 ua branch in about 0.7 us
xcvcas vss vcas vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 m=16 ad=11.6 as=11.6 pd=80.58 ps=80.58

* leg enables
xien en en_n vdd vss drv_inv
xien2 en_n en_on vdd vss drv_inv
xnhp en_on hp hp_n vdd vss drv_nand2
xihp hp_n hp_on vdd vss drv_inv
xnl1 en_on band1 lp1_n vdd vss drv_nand2
xil1 lp1_n lp1_on vdd vss drv_inv
xnl2 en_on band2 lp2_n vdd vss drv_nand2
xil2 lp2_n lp2_on vdd vss drv_inv
xnh1 hp_on band1 hp1_n vdd vss drv_nand2
xih1 hp1_n hp1_on vdd vss drv_inv
xnh2 hp_on band2 hp2_n vdd vss drv_nand2
xih2 hp2_n hp2_on vdd vss drv_inv

* cascode gate switches, vcas when on and vplate when off. the pfet is needed because an
* nfet alone passes no more than about 0.9 v at ss_cold and 1.62 v. an off line ripples by
* about 30 mv at 2 f0 through its cascodes' gate-drain capacitance, which took the off
* switches over 1.98 v when the line sat at vss. vplate (0.13 v at ff_cold) leaves them
* near 1.87 v and still holds the cascodes off
xplb vcas en_on glb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqlb vcas en_n glb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlb glb en_n vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 vcas lp1_on gl1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xql1 vcas lp1_n gl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl1g gl1 lp1_n vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 vcas lp2_on gl2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xql2 vcas lp2_n gl2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl2g gl2 lp2_n vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphb vcas hp_on ghb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqhb vcas hp_n ghb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhb ghb hp_n vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1 vcas hp1_on gh1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqh1 vcas hp1_n gh1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnh1g gh1 hp1_n vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2 vcas hp2_on gh2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqh2 vcas hp2_n gh2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnh2g gh2 hp2_n vplate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick compensation: a leg that turns on releases a third of its mirrors' channel charge
* onto vbn, 0.75 pc (9 mv, 8% of the current) with every leg at en. each dummy has source
* and drain on the inverse of its leg's enable and takes that charge back with its own
* channel, so it tracks vth and cox. one dummy finger balances about 4.6 leg fingers, and
* xklb also covers the buffer sinks and the vb generator's copy
xdlb en_on dlb vdd vss drv_inv
xdl1 lp1_on dl1 vdd vss drv_inv
xdl2 lp2_on dl2 vdd vss drv_inv
xdhb hp_on dhb vdd vss drv_inv
xdh1 hp1_on dh1 vdd vss drv_inv
xdh2 hp2_on dh2 vdd vss drv_inv
xklb dlb vbn dlb vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=22 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkl1 dl1 vbn dl1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkl2 dl2 vbn dl2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkhb dhb vbn dhb vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=27 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkh1 dh1 vbn dh1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkh2 dh2 vbn dh2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lp leg, 0.22 ma a unit (11 fingers): 7 always, 1 with band1, 2 with band2
xmlb mlb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=77 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclb tail glb mlb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=77 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml1 ml1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl1 tail gl1 ml1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=11 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml2 ml2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=22 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl2 tail gl2 ml2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=22 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hp leg, 0.36 ma a unit (18 fingers): 7 always, a half with band1 and 1 with band2.
* the lower bands' steps are smaller than lp's, since at ff_cold their swing put 2.06 v
* across the pair's gate and drain (doc/failures.rst)
xmhb mhb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=126 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchb tail ghb mhb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=126 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmh1 mh1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch1 tail gh1 mh1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmh2 mh2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch2 tail gh2 mh2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tail
