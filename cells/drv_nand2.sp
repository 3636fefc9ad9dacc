* kaivo switch-driver nand

.subckt drv_nand2 a b out vdd vss
* series nfets doubled to match the inverter
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends drv_nand2
