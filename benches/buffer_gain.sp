kaivo buffer gain: followers into the divider load, small and large signal

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/buffer.sp
.include divider_load.sp
.param vdd=1.8

* supplies, the divider on its own so idd is the buffer's alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* gate line of the tail's 20 ua reference diode
iref 0 vbn 20u
xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable through 1 kohm
ven en_s 0 {vdd}
ren en_s en 1k

* tank ends at vdd, each through half of the tank's 370 ohm parallel resistance
vtp tank_p 0 dc {vdd} ac 0.5 sin({vdd} 0.3 1.6g 0 0 0)
vtn tank_n 0 dc {vdd} ac 0.5 180 sin({vdd} 0.3 1.6g 0 0 180)
rtp tank_p inp 185
rtn tank_n inn 185

xbuffer inp inn outp outn vbn en vdd 0 buffer
xload outp outn vddl 0 divider_load

.control
set num_threads=1

* supply current, en high
op
let idd_ma = -i(vdd)*1e3
let vdd_v = v(vdd)
set vdd_dc = "$&vdd_v"
print idd_ma

* small-signal gain, input capacitance of each tank node at 2.2 ghz
destroy all
ac lin 7 1.6g 2.2g
let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
let gain_1600 = gain[0]
let gain_2200 = gain[6]
let yin = (v(tank_p)-v(inp))/185/v(inp)
let cin_ff = imag(yin[6])/(2*pi*real(frequency[6]))*1e15
print gain_1600 gain_2200 cin_ff

* 0.6 v differential peak at 1.6 ghz
destroy all
alter @vtp[sin] = [ $vdd_dc 0.3 1.6e9 0 0 0 ]
alter @vtn[sin] = [ $vdd_dc 0.3 1.6e9 0 0 180 ]
tran 5p 40n 30n 5p
if time[length(time)-1] < 39.99e-9
  echo "error: transient stopped early"
  quit 1
end
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let gain_tran_1600 = (vecmax(vout)-vecmin(vout))/(vecmax(vin)-vecmin(vin))
print gain_tran_1600

* same at 2.2 ghz, with the divider tail under drive
destroy all
alter @vtp[sin] = [ $vdd_dc 0.3 2.2e9 0 0 0 ]
alter @vtn[sin] = [ $vdd_dc 0.3 2.2e9 0 0 180 ]
tran 5p 40n 30n 5p
if time[length(time)-1] < 39.99e-9
  echo "error: transient stopped early"
  quit 1
end
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let gain_tran_2200 = (vecmax(vout)-vecmin(vout))/(vecmax(vin)-vecmin(vin))
let vds_tail1 = mean(v(xload.tail1))
let vds_tail1_min = vecmin(v(xload.tail1))
print gain_tran_2200 vds_tail1 vds_tail1_min

* follower stress at 0.6 v peak on each tank end
destroy all
alter @vtp[sin] = [ $vdd_dc 0.6 2.2e9 0 0 0 ]
alter @vtn[sin] = [ $vdd_dc 0.6 2.2e9 0 0 180 ]
tran 5p 40n 30n 5p
if time[length(time)-1] < 39.99e-9
  echo "error: transient stopped early"
  quit 1
end
let vgs_p = abs(v(inp)-v(xbuffer.source_p))
let vgs_n = abs(v(inn)-v(xbuffer.source_n))
let vgd_p = abs(v(inp)-v(vdd))
let vgd_n = abs(v(inn)-v(vdd))
let vgs_peak_v = vecmax(vgs_p)
if vecmax(vgs_n) > vgs_peak_v
  let vgs_peak_v = vecmax(vgs_n)
end
let vgd_peak_v = vecmax(vgd_p)
if vecmax(vgd_n) > vgd_peak_v
  let vgd_peak_v = vecmax(vgd_n)
end
print vgs_peak_v vgd_peak_v

* supply current, en low
destroy all
alter ven dc=0
op
let idd_off_ua = -i(vdd)*1e6
print idd_off_ua
.endc
.end
