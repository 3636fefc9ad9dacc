* kaivo vb generator: replica of the pair at hp density, fast charge at enable

.subckt vbgen vb fcb vbn en vdd vss
* enable and one-shot, 20 kohm into 0.6 pf gives a low pulse of about 8 ns on fcb
xien en en_n vdd vss drv_inv
xien2 en_n en_on vdd vss drv_inv
xrd en_on dly vss sky130_fd_pr__res_high_po w=0.35 l=19
xcd vss dly vss vss sky130_fd_pr__nfet_01v8 w=9 l=9 m=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xidl dly dly_n vdd vss drv_inv
xnfc en_on dly_n fcb vdd vss drv_nand2

* 100 ua copy of the reference, 5 of the tail's mirror fingers
xmcp ncp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsw pg en_on ncp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet mirror at 3.3 ua/um, gm/id 8.5 (pfet_01v8_L0p5.csv)
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu pg en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the pair at its hp density, 9.7 ua/um (gm/id 13, nfet_01v8_L0p25.csv),
* over 3.65 kohm for 0.37 v of tail headroom. that holds the pair 50 mv out of triode at
* ss_hot, hp, band 0 and vtune 1.6 v, and the mirror drains above 0.17 v at ss_cold and ff_cold
xmrep vb vb srep vss sky130_fd_pr__nfet_01v8 w=10.3 l=0.25 m=1 ad=2.987 as=2.987 pd=21.18 ps=21.18
xrh srep vss vss sky130_fd_pr__res_high_po w=0.35 l=2.7

* off state and fast charge
xmoff vb en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfc vb fcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends vbgen
