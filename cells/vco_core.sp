* kaivo drawn core: tank, pair and tail

.include tank.sp
.include core.sp
.include tail.sp
.include drv_inv.sp
.include drv_nand2.sp

.subckt vco_core tankp tankn vtune iref vbn vb fcb en hp band0 band1 band2 vdd vss
xtank tankp tankn vcp vcn vtune vref vcas vplate band0 band1 band2 vdd vss tank
xcore tankp tankn gp gn tail vb fcb vdd vss core
xtail tail iref vbn vcas vref en hp band1 band2 vdd vss tail

* bank plate level, vdd/12 at 3 ua, a stand-in until the tail provides vplate. it is taken
* from vdd because a load on vcas would come out of the tail's reference current
xrpt vdd vplate vss sky130_fd_pr__res_high_po w=0.35 l=552
xrpb vplate vss vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends vco_core
