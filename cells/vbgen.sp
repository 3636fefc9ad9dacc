* kaivo vb generator: replica of the pair at hp density, fast charge at enable

.subckt vbgen vb fcb vbn en vdd vss
* enable and one-shot, 20 kohm into 0.6 pf gives a low pulse of about 8 ns on fcb
xien en en_n vdd vss drv_inv
xien2 en_n en_on vdd vss drv_inv
xrd en_on dly vss sky130_fd_pr__res_high_po w=0.35 l=19
xcd vss dly vss vss sky130_fd_pr__nfet_01v8 w=9 l=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xidl dly dly_n vdd vss drv_inv
xnfc en_on dly_n fcb vdd vss drv_nand2

* 100 ua copy of the reference, 5 times the tail's mirror device
xmcp ncp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsw pg en_on ncp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet mirror at 3.3 ua/um, gm/id 8.5 (pfet_01v8_L0p5.csv)
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmpo vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmpu pg en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the pair at its hp density, 9.7 ua/um (gm/id 13, nfet_01v8_L0p25.csv),
* over 4.5 kohm for 0.45 v of tail headroom
xmrep vb vb srep vss sky130_fd_pr__nfet_01v8 w=10.3 l=0.25 nf=1 ad=2.987 as=2.987 pd=21.18 ps=21.18
xrh srep vss vss sky130_fd_pr__res_high_po w=0.35 l=3.6

* off state and fast charge
xmoff vb en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfc vb fcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends vbgen
