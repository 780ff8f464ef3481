pulse one cathodic and anodic pulse pair of the H-bridge at codes 6 and 1
* ----------------------------------------------------------------------------
* pulse.sp    one pulse pair at codes 6 and 1
* ----------------------------------------------------------------------------
* The discharge starts at 125 us, not at 130 us as in period.sp. Its edge
* must lie inside the 130 us run, where post.py looks for a time step across
* it, and the PWL times of hbridge.inc must keep rising.

.param code    = 6
.param order   = 1
.param rs      = 2.78k
.param cdl     = 319n
.param rf      = 56.2k
.param t_init  = 5u
.param t_cat   = 10u
.param t_ano   = 70u
.param t_dis   = 125u
.param t_end   = 130u
.param t_edge  = 0.5n
.param t_order = 200n

.option method = gear klu
.include $ROOT/benches/leg/hbridge.inc

.save v(vcc) v(t1) v(t2) v(t3) v(ea) v(eb) v(snk) v(em) v(ers) i(vrs) i(vt1) i(vt2) i(vt3) i(vcc)

.control
set num_threads = 1
foreach c 6 1
  alterparam code = $c
  reset
  tran 0.3u 130u 0 0.3u
  write pulse_B_thesis_{$c}.raw
  destroy all
end
rusage totalcputime
.endc

.end
