* ----------------------------------------------------------------------------
* save.inc    nodes every leg bench keeps: each device terminal of both legs
* ----------------------------------------------------------------------------
* The kit's MOS add seven internal nodes each, so the raw files keep only the
* nets that the stress measurement reads.

.save v(vcc) v(t1) v(t2) v(t3) v(vl) v(gpa) v(gpb) v(gna) v(gnb) v(ea) v(eb) v(snk) v(em) v(ers)
+ v(xla.b) v(xla.cn) v(xla.cp) v(xla.p12) v(xla.p23) v(xla.p34) v(xla.n12) v(xla.n23) v(xla.n34)
+ v(xla.xa.r34) v(xla.xa.r23) v(xla.xa.r12)
+ v(xlb.b) v(xlb.cn) v(xlb.cp) v(xlb.p12) v(xlb.p23) v(xlb.p34) v(xlb.n12) v(xlb.n23) v(xlb.n34)
+ v(xlb.xa.r34) v(xlb.xa.r23) v(xlb.xa.r12)
+ i(vrs) i(vt1) i(vt2) i(vt3)
