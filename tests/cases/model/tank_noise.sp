noise of the tank resistor alone, referred to a current into the tank node
.param res=500
r1 tank 0 {res}
iin 0 tank dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(tank) iin dec 10 100k 100meg
setplot noise1
wrdata tank_noise.txt inoise_spectrum
.endc
.end
