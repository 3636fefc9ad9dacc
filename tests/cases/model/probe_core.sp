* a small core in the form of the extracted one: a pair, a cut gate resistor, a varactor
* with its bias resistor, a bank switch and a tail device
.subckt vco_core tankp tankn vtune vb vdd vss
xfinger1 tail gp tankp vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=30
xfinger2 tankn gn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=30
x10 gp net_1_2 vss sky130_fd_pr__res_high_po_0p35 l=3.5
x11 net_1_2 net_3_4 vss sky130_fd_pr__res_high_po_0p35 l=3.5
x12 net_3_4 vb vss sky130_fd_pr__res_high_po_0p35 l=3.5
x20 gn vb vss sky130_fd_pr__res_high_po_0p35 l=7.1
xcb tankn gp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xvar vcp vtune vcp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=80
x30 vcp vref vss sky130_fd_pr__res_high_po_0p35 l=0.65
xsw xtank_p0p xtank_sw0 xtank_p0n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=14
xmirror tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=77
x40 vref net_9 vss sky130_fd_pr__res_high_po_0p35 l=99
x41 net_9 iref vss sky130_fd_pr__res_high_po_0p35 l=99
.ends vco_core
