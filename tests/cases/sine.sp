wrdata reference output, 2 GHz differential sine about 1.8 V
voutp outp 0 sin(1.8 0.225 2e9)
voutn outn 0 sin(1.8 -0.225 2e9)
rp outp 0 10k
rn outn 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25p 2.1n 0 25p
wrdata sine.txt v(outp) v(outn)
.endc
.end
