* kaivo drawn core: tank, pair and tail

.subckt vco_core tankp tankn vtune iref vbn vb fcb en hp band0 band1 band2 vdd vss
xtank tankp tankn vcp vcn vtune vref vcas vplate band0 band1 band2 vdd vss tank
xcore tankp tankn gp gn tail vb fcb vdd vss core
xtail tail iref vbn vcas vref vplate en hp band1 band2 vdd vss tail

* estimated wiring until the layout is extracted
xwire tankp tankn vcp vcn gp gn tail vb vss wires_vco_core
.ends vco_core
