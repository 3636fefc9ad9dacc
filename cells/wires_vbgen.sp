* kaivo estimated wire loads of the vb generator

.subckt wires_vbgen vb fcb vbn vss
cwvb vb vss 40f
cwfc fcb vss 60f
cwbn vbn vss 40f
.ends wires_vbgen
