parallel RLC tank held by an ideal tanh transconductor, charge injections for the ISF
.param cap=4p ind=1.5831n res=500 ibias=1m gm=40m amp0=0.6366
.param charge=25f polarity=1 first=20n spacing=30.07n width=10p edge=1p
l1 tank 0 {ind}
c1 tank 0 {cap}
r1 tank 0 {res}
b1 0 tank i={ibias}*tanh({gm}*v(tank)/{ibias})
* eight pulses 60.125 periods apart step the phase of injection by about 45 degrees
iinj 0 tank pulse(0 {polarity*charge/width} {first} {edge} {edge} {width-edge} {spacing})
.ic v(tank)={amp0}
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 252n 0 1p uic
wrdata tank_isf.txt v(tank)
.endc
.end
