* kaivo tank inductor, lumped

.subckt inductor ta tb ct
* two coupled halves, 3.0 nH differential
l1 ta_s ct 1.0n
l2 ct tb_s 1.0n
k12 l1 l2 0.5

* series and parallel loss, q 20.1 each at 1.95 ghz
rs1 ta ta_s 0.9144
rs2 tb_s tb 0.9144
rp1 ta ct 369.4
rp2 ct tb 369.4
.ends inductor
