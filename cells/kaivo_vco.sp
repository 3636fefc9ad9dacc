* kaivo top

.subckt kaivo_vco vdd vss en hp band0 band1 band2 vtune iref tankp tankn outp outn
xcore tankp tankn vtune iref vbn vb fcb en hp band0 band1 band2 vdd vss vco_core
xvbgen vb fcb vbn en vdd vss vbgen
xbuf tankp tankn outp outn vbn en vdd vss buffer

* wiring of the undrawn blocks
xwvbgen vb fcb vbn vss wires_vbgen
xwbuf outp outn vss wires_buffer
.ends kaivo_vco
