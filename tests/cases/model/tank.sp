parallel RLC tank held by an ideal tanh transconductor, 2 GHz
.param cap=4p ind=1.5831n res=500 ibias=1m gm=40m amp0=0.6366
l1 tank 0 {ind}
c1 tank 0 {cap}
r1 tank 0 {res}
b1 0 tank i={ibias}*tanh({gm}*v(tank)/{ibias})
.ic v(tank)={amp0}
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 30n 0 1p uic
wrdata tank.txt v(tank)
.endc
.end
