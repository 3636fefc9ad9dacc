kaivo vbias_noise: noise of the varactor bias at 1 mhz, en high, band 0 at vtune 0.5 v

* the varactors' control voltage is vtune minus their source and drain node. vref and
* the two 3 kohm resistors move that node; what both sides share (the common mode)
* moves the frequency as vtune does, so its density times the tuning slope is the
* bias's fm noise. band 0 near 0.5 v has the steepest slope. .noise sees the op point,
* not the swing: this is an estimate from .noise and says so.

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/cells/kaivo_vco.sp
.param hp=1 band=0 vtune=0.5 en0=1

* probe, not part of the ip: the mean of the two varactor nodes
evcm vcm 0 vol='(v(xdut.xcore.vcp)+v(xdut.xcore.vcn))/2'

.control
alter @vvt[acmag]=1
noise v(vcm) vvt lin 2 100k 1meg
setplot noise1
let vn_100khz_nv = onoise_spectrum[0]*1e9
let vn_1mhz_nv = onoise_spectrum[1]*1e9
print vn_100khz_nv vn_1mhz_nv
.endc
.end
