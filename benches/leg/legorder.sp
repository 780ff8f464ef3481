legorder both edge orders over a cathodic, gap and anodic phase
* ----------------------------------------------------------------------------
* legorder.sp    edge order A against B at codes 1 and 6
* ----------------------------------------------------------------------------
* Order A switches both stacks first and lets the sink current alone time the
* phase. Order B switches the sink stack and the sink current first and the
* source stack t_order later, and turns off in the reverse order. Each run
* ends 30 us into the discharge, after the last edge. Codes 1 and 6 give the
* charge figures; legstress runs order B at every code.

.param code    = 6
.param order   = 0
.param rs      = 2.78k
.param cdl     = 319n
.param rf      = 56.2k
.param t_init  = 5u
.param t_cat   = 10u
.param t_ano   = 70u
.param t_dis   = 130u
.param t_end   = 160u
.param t_edge  = 0.5n
.param t_order = 200n

.option method = gear klu
.include $ROOT/benches/leg/hbridge.inc
.include $ROOT/benches/leg/save.inc

.control
set num_threads = 1
alterparam order = 0
foreach c 1 6
  alterparam code = $c
  reset
  tran 1u 160u 0 1u
  write legorder_A_thesis_{$c}.raw
  destroy all
end
alterparam rf = 1e12
foreach c 1 6
  alterparam code = $c
  reset
  tran 1u 160u 0 1u
  write legorder_A_norf_{$c}.raw
  destroy all
end

alterparam order = 1
alterparam rf = 56.2k
foreach c 1 6
  alterparam code = $c
  reset
  tran 1u 160u 0 1u
  write legorder_B_thesis_{$c}.raw
  destroy all
end
alterparam rf = 1e12
foreach c 1 6
  alterparam code = $c
  reset
  tran 1u 160u 0 1u
  write legorder_B_norf_{$c}.raw
  destroy all
end
rusage totalcputime
.endc

.end
