* kaivo buffer: nmos source followers driving the divider clock pair

.subckt buffer inp inn outp outn vbn en vdd vss
* followers, gm/id 11 at l 0.15 (18 ua/um), 2 fingers of 8 um around a shared source
* 24 um would add 4.5 ff on each tank node for about 1% more gain
xmfp vdd inp source_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
xmfn vdd inn source_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58

* enable switches in series with the sinks, so the shared vbn line is never switched
* 8 um drops 0.16 v at ss and 1.62 v, where the sinks have the least headroom
xmsp source_p en sink_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn source_n en sink_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sinks, 15 fingers of the tail's 4 um x 1 um reference finger (20 ua each)
xmkp sink_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkn sink_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output coupling, 1.35 pf against about 85 ff of clock gates
* the bottom plate (second pin) faces the follower, which drives its parasitic
xccp outp source_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xccn outn source_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends buffer
