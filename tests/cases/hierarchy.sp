* two levels of subcircuits with mos devices at both, for the netlist walk
.subckt inv in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends inv
.subckt top a y vdd vss
xi1 a mid vdd vss inv
xi2 mid y vdd vss inv
xcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1 as=1 pd=4 ps=4
xr y vss vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends top
