* kaivo tail: cascoded mirror with band-weighted lp and hp legs, varactor reference

.subckt tail tail iref vbn vcas vref en hp band1 band2 vdd vss
* self-biased cascode reference, 20 ua from the pin. the 0.24 v across rcas sets the
* mirror's vds near 0.2 v. mirror 5 ua/um is gm/id 12.7 (nfet_01v8_L0p5.csv), cascode
* 12 ua/um is gm/id 12.6 (nfet_01v8_L0p15.csv), so the stack needs 0.35 v
xrref iref vcas vss sky130_fd_pr__res_high_po w=0.35 l=21.6
xrcas vcas vbn vss sky130_fd_pr__res_high_po w=0.35 l=11.1
xmcr vbn vcas nref vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmr nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, both lines stay biased while en is low
xdvbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdvcas1 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdvcas2 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* varactor reference: the pin sits 0.45 v above vcas through rref, then 400 kohm and
* 4.9 pf (two mos capacitors, cgg 2.47 pf each at 1.4 v) filter it with a corner near
* 80 khz. more capacitance here would raise the noise at 1 mhz, because it grounds the
* far end of the 3 kohm varactor bias resistors, so their noise reaches the varactors
* undivided
xrf iref vref vss sky130_fd_pr__res_high_po w=0.35 l=398
xdvref1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdvref2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

* cascode gate switches, vcas when on and ground when off; 2 um passes the largest
* line (0.5 pf) in about 1 ns
xplb vcas en_on glb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlb glb en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 vcas lp1_on gl1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl1g gl1 lp1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 vcas lp2_on gl2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2g gl2 lp2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphb vcas hp_on ghb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhb ghb hp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1 vcas hp1_on gh1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh1g gh1 hp1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2 vcas hp2_on gh2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh2g gh2 hp2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lp leg, 0.22 ma a unit (11 times the reference): 7 always, 1 with band1, 2 with band2
xmlb mlb vbn vss vss sky130_fd_pr__nfet_01v8 w=308 l=0.5 nf=28 ad=44.66 as=47.85 pd=316.12 ps=338.7
xclb tail glb mlb vss sky130_fd_pr__nfet_01v8 w=129.36 l=0.15 nf=14 ad=18.757 as=21.437 pd=133.42 ps=152.48
xml1 ml1 vbn vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
xcl1 tail gl1 ml1 vss sky130_fd_pr__nfet_01v8 w=18.48 l=0.15 nf=2 ad=2.68 as=5.359 pd=19.06 ps=38.12
xml2 ml2 vbn vss vss sky130_fd_pr__nfet_01v8 w=88 l=0.5 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9
xcl2 tail gl2 ml2 vss sky130_fd_pr__nfet_01v8 w=36.96 l=0.15 nf=4 ad=5.359 as=8.039 pd=38.12 ps=57.18

* hp leg, 0.36 ma a unit (18 times the reference) in the same steps
xmhb mhb vbn vss vss sky130_fd_pr__nfet_01v8 w=504 l=0.5 nf=56 ad=73.08 as=75.69 pd=520.24 ps=538.82
xchb tail ghb mhb vss sky130_fd_pr__nfet_01v8 w=211.68 l=0.15 nf=28 ad=30.694 as=32.886 pd=219.8 ps=235.5
xmh1 mh1 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
xch1 tail gh1 mh1 vss sky130_fd_pr__nfet_01v8 w=30.24 l=0.15 nf=4 ad=4.385 as=6.577 pd=31.4 ps=47.1
xmh2 mh2 vbn vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
xch2 tail gh2 mh2 vss sky130_fd_pr__nfet_01v8 w=60.48 l=0.15 nf=8 ad=8.77 as=10.962 pd=62.8 ps=78.5
.ends tail
