binary raw reference output, 2 GHz sine about 1.8 V
voutp outp 0 sin(1.8 0.225 2e9)
rp outp 0 10k
.control
set num_threads=1
set filetype=binary
tran 25p 2.1n 0 25p
write sine.raw v(outp)
.endc
.end
