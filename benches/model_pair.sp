kaivo model pair: drain current of one pair finger over its gate-source and drain-source voltage

* the gate and drain are driven from the source, so the table is taken against vgs and vds at
* each source level, and only the weak body effect is interpolated between levels
.include header.spice
vs s 0 0
vg g s 0
vd d s 0
xfinger d g s 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=1.45 as=1.45 pd=10.29 ps=10.29

.control
set wr_singlescale
set wr_vecnames
foreach source 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alter vs dc = $source
  dc vd -0.2 3.6 0.05 vg -0.4 2.6 0.02
  let id = -i(vd)
  let vgs = v(g)-v(s)
  let vds = v(d)-v(s)
  wrdata pair_s{$source}.dat id vgs vds
  destroy all
end
.endc
.end
