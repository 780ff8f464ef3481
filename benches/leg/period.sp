period one period of the H-bridge at code 6, for its CPU time and tap charge
* ----------------------------------------------------------------------------
* period.sp    one period at code 6 into the thesis load, edge order B
* ----------------------------------------------------------------------------

.param code    = 6
.param order   = 1
.param rs      = 2.78k
.param cdl     = 319n
.param rf      = 56.2k
.param t_init  = 5u
.param t_cat   = 10u
.param t_ano   = 70u
.param t_dis   = 130u
.param t_end   = 500u
.param t_edge  = 0.5n
.param t_order = 200n

.option method = gear klu
.include $ROOT/benches/leg/hbridge.inc

.save v(vcc) v(t1) v(t2) v(t3) v(ea) v(eb) v(snk) v(em) v(ers) i(vrs) i(vt1) i(vt2) i(vt3) i(vcc)

.control
set num_threads = 1
tran 0.3u 500u 0 0.3u
write period_B_thesis_6.raw
rusage totalcputime
.endc

.end
