legstress one period of the H-bridge for each code and load
* ----------------------------------------------------------------------------
* legstress.sp    device stress over periods at every code
* ----------------------------------------------------------------------------
* The edge order is B, which legorder chose. A period starts from a
* discharged electrode pair: discharge until t_init, cathodic phase from
* t_cat, anodic phase from t_ano, discharge from t_dis. The drive edges take
* 0.5 ns, so every ramp is one time step at most. Each run ends 30 us into
* the discharge, when the last edge has settled; the rest of the 500 us
* period holds no edge, and on the extracted netlist it would take two thirds
* of the run time.

.param code    = 6
.param order   = 1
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
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 0.3u 160u 0 0.3u
  write legstress_B_thesis_{$c}.raw
  destroy all
end

* Rs alone: Rf of 1 mOhm shorts Cdl. The other loads run at the codes at
* both ends of the range, which bound the electrode swing.
alterparam rf = 1e12
foreach c 1 6
  alterparam code = $c
  reset
  tran 0.3u 160u 0 0.3u
  write legstress_B_norf_{$c}.raw
  destroy all
end

alterparam rs = 3k
alterparam rf = 1m
foreach c 0 1 6 7
  alterparam code = $c
  reset
  tran 0.3u 160u 0 0.3u
  write legstress_B_rs_{$c}.raw
  destroy all
end

* Rs with Cdl
alterparam rf = 1e12
foreach c 0 1 6 7
  alterparam code = $c
  reset
  tran 0.3u 160u 0 0.3u
  write legstress_B_rscdl_{$c}.raw
  destroy all
end
rusage totalcputime
.endc

.end
