kaivo varactor charge: vref under a steady swing on one varactor branch, no oscillator

* one side of the tank's varactor branch as drawn (coupling mim, varactor, the two bias
* resistors, the reference filter and its capacitor), with vrefs held and the tank node
* driven by a 0.55 v sine at 1.5 ghz. vref has no dc path but the 400 kohm, so a drift
* of its mean is charge that the transient lost, and its size tells which tolerance a
* long record needs
.param rtol=1e-3 tstep=14e-12 vrefs=1.448
.csparam rtol={rtol}
.csparam tstep={tstep}

vtank tank 0 dc {vdd} sin({vdd} 0.55 1.5g)
xcc tank vc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xvar vc vtune vc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=80 ad=1.45 as=1.49 pd=10.29 ps=10.55
xrva vc vref vss sky130_fd_pr__res_high_po w=0.35 l=0.65
xrvb vc vref vss sky130_fd_pr__res_high_po w=0.35 l=0.65
xrvf vrefs vref vss sky130_fd_pr__res_high_po w=0.35 l=398
xcvref vss vref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
vrefs vrefs 0 {vrefs}
vtune vtune 0 0.2
vdd vdd 0 {vdd}
vss vss 0 0

.control
option reltol=$&rtol
tran $&tstep 3u 0 $&tstep
meas tran vref_1us avg v(vref) from=0.9u to=1u
meas tran vref_3us avg v(vref) from=2.9u to=3u
let vref_1us_mv = (vref_1us - 1.448)*1e3
let vref_3us_mv = (vref_3us - 1.448)*1e3
let drift_mv_us = (vref_3us - vref_1us)*1e3/2
print vref_1us_mv vref_3us_mv drift_mv_us
.endc
.end
