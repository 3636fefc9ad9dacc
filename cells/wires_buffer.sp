* kaivo estimated wire loads of the buffer

.subckt wires_buffer outp outn vss
* output routing to the divider
cwop outp vss 40f
cwon outn vss 40f
.ends wires_buffer
