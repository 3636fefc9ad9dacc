* kaivo switch-driver inverter

.subckt drv_inv in out vdd vss
* minimum devices, 2:1 for the slower pfet
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends drv_inv
