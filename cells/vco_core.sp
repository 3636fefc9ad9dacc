* kaivo drawn core: tank, pair and tail

.include tank.sp
.include core.sp
.include tail.sp
.include drv_inv.sp
.include drv_nand2.sp

.subckt vco_core tankp tankn vtune iref vbn vb fcb en hp band0 band1 band2 vdd vss
xtank tankp tankn vcp vcn vtune vref vcas vplate band0 band1 band2 vdd vss tank
xcore tankp tankn gp gn tail vb fcb vdd vss core
xtail tail iref vbn vcas vref vplate en hp band1 band2 vdd vss tail
.ends vco_core
