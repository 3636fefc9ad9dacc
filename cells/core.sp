* kaivo core: cross-coupled pair with capacitive taps

.subckt core tankp tankn gp gn tail vb fcb vdd vss
* pair: lp 3.7 ua/um is gm/id 17, hp 9.7 ua/um is gm/id 13 (nfet_01v8_L0p25.csv);
* l 0.25 gives gm/gds near 70 where l 0.15 gives 23
xm1 tankp gp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=30 ad=1.45 as=1.55 pd=10.29 ps=10.98
xm2 tankn gn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=30 ad=1.45 as=1.55 pd=10.29 ps=10.98

* taps, 3 pf cb and 0.67 pf ca give n = 1.40 with the pair's cgg
xcbp tankn gp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xcbn tankp gn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xcap gp vss sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15
xcan gn vss sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15

* gate bias, 8 kohm
xrbp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=7.1
xrbn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=7.1

* fast charge of the gates at enable, bypassing rb; 8 um charges 2.8 pf to vb in about 6 ns
xfcp gp fcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfcn gn fcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends core
