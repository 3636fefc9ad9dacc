* kaivo divider load: clock side of a cml master-slave divide-by-two

.subckt divider_load clkp clkn vdd vss
* clock gate bias, 20 kohm
xrgp clkp bias_clock vss sky130_fd_pr__res_high_po w=0.35 l=19
xrgn clkn bias_clock vss sky130_fd_pr__res_high_po w=0.35 l=19

* 1.0 v clock level from a vgs multiplier, gm/id 16 at l 0.5 (2.5 ua/um)
* it follows the threshold with a gain of 1.43, which holds the tails out of triode at every corner
xrfeed vdd bias_clock vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xrup bias_clock bias_gate vss sky130_fd_pr__res_high_po w=0.35 l=30
xrdn bias_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=70
xmbias bias_clock bias_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcclock bias_clock vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* tail reference fed from the clock level rather than vdd, gm/id 14 at l 0.5, 1:8 to each tail
xrtail bias_clock bias_tail vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xmtref bias_tail bias_tail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xctail bias_tail vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* latch 1 (master), clkp samples, data held at one
* tail gm/id 14 at l 0.5 (3.9 ua/um), 0.31 ma, vdsat near 0.12 v
* clock pair gm/id 15.5 at l 0.15 (5 ua/um), low density so tail1 stays above 0.2 v
* data and hold pairs gm/id 12 at l 0.15, loads 1.3 kohm
xmtail1 tail1 bias_tail vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmclk1s sample1 clkp tail1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmclk1h hold1 clkn tail1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmd1p q1n vdd sample1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmd1n q1p vss sample1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmh1p q1n q1p hold1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmh1n q1p q1n hold1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrl1p vdd q1p vss sky130_fd_pr__res_high_po w=1.41 l=4.4
xrl1n vdd q1n vss sky130_fd_pr__res_high_po w=1.41 l=4.4

* latch 2 (slave), clkn samples latch 1
xmtail2 tail2 bias_tail vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmclk2s sample2 clkn tail2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmclk2h hold2 clkp tail2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmd2p q2n q1p sample2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmd2n q2p q1n sample2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmh2p q2n q2p hold2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmh2n q2p q2n hold2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrl2p vdd q2p vss sky130_fd_pr__res_high_po w=1.41 l=4.4
xrl2n vdd q2n vss sky130_fd_pr__res_high_po w=1.41 l=4.4
.ends divider_load
