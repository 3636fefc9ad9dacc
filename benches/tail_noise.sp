kaivo tail_noise: tail current noise at 100 khz and 1 mhz, en high, band 7

* the pair is replaced by a source at its common source level, so the tail sees its
* steady-state bias and the tail current's noise is read at a short circuit. .noise sees
* the operating point, not the 2f0 swing of the tail node: this is an estimate.

.param hp=1 band=7 vtail=0.6
.param bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vhp hp 0 {hp*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}

* reference current from a pmos source on its own supply, as the transceiver's
vddref vddref 0 {vdd}
iirefb irefb 0 20u
xirefd irefb irefb vddref vddref sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xirefo iref irefb vddref vddref sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* the pair's source level, and the probe of the tail current (1 v per a)
vsource source 0 {vtail}
vprobe source tail 0
hprobe probe 0 vprobe 1

.include $ROOT/cells/tail.sp
.include $ROOT/cells/drv_inv.sp
.include $ROOT/cells/drv_nand2.sp
xtail tail iref vbn vcas vref vplate en hp band1 band2 vdd 0 tail

.control
alter @vdd[acmag]=1
noise v(probe) vdd lin 2 100k 1meg
setplot noise1
let in_100khz_na = onoise_spectrum[0]*1e9
let in_1mhz_na = onoise_spectrum[1]*1e9
print in_100khz_na in_1mhz_na
.endc
.end
