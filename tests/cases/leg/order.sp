leg post case, the H-bridge at code 6 in orders A and B
* ----------------------------------------------------------------------------
* order.sp    one period of the leg H-bridge on a stand-in leg
* ----------------------------------------------------------------------------

.param code    = 6
.param order   = 0
.param rs      = 2.78k
.param cdl     = 319n
.param rf      = 56.2k
.param t_init  = 5u
.param t_cat   = 10u
.param t_ano   = 70u
.param t_dis   = 130u
.param t_end   = 140u
.param t_edge  = 0.5n
.param t_order = 200n

.include $ROOT/benches/leg/hbridge.inc
.include $ROOT/benches/leg/save.inc

.control
set num_threads = 1
alterparam order = 0
reset
tran 1u 140u 0 1u
write order_A_thesis_6.raw
destroy all
alterparam order = 1
reset
tran 1u 140u 0 1u
write order_B_thesis_6.raw
rusage totalcputime
.endc

.end
