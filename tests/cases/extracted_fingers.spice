* extracted netlist in the form that magic writes, fingers of two devices and a varactor
.subckt cell D G S VDD VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.25
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.25
X2 SD G SD VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=13.74 as=0 ps=0 w=2 l=0.5
X3 SD G SD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=1 as=0 ps=0 w=2
+ l=0.5
X4 D VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 D VSS 1.2f
.ends
