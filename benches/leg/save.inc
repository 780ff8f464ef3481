* ----------------------------------------------------------------------------
* save.inc    top-level nodes and currents every leg bench keeps
* ----------------------------------------------------------------------------
* benches/leg/run.py adds a save of every device terminal, which it reads
* from the netlist of the run.

.save v(vcc) v(t1) v(t2) v(t3) v(vl) v(gpa) v(gpb) v(gna) v(gnb) v(ea) v(eb) v(snk) v(em) v(ers)
+ i(vrs) i(vt1) i(vt2) i(vt3)
