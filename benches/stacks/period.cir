* one stimulus period through the NMOS stack
* ----------------------------------------------------------------------------
* period.cir    CPU time of one 500 us period
* ----------------------------------------------------------------------------

* ============================================================================
* Electrode model and supply
* ============================================================================

Vcc     vcc     0       12
Rs      vcc     ex      2.78k
Cdl     ex      el      319n
Rf      ex      el      56.2k

* ============================================================================
* Stack and sink
* ============================================================================
* The sink fades out below about 0.2 V on SNK, so SNK settles near 0 V
* instead of running away while the stack is off.

Vt1     t1      0       3.3
Bsnk    snk     0       I = 3m * tanh(V(snk) / 0.1)
Xn4     snk g1 t1 t1 t1 n12 n23 n34 el 0 stack_n4

* ============================================================================
* Switch gate G1
* ============================================================================
* On 0 to 50 us, off 10 us, on 60 to 110 us, off to 500 us. Every 0.5 ns
* point along each 10 ns edge is a breakpoint, which holds the time step to
* 0.5 ns or less across the edges while the rest runs at up to 1 us.

Vg1     g1      0       PWL(
+      0.0n 0.000       0.5n 0.165       1.0n 0.330       1.5n 0.495       2.0n 0.660       2.5n 0.825       3.0n 0.990
+      3.5n 1.155       4.0n 1.320       4.5n 1.485       5.0n 1.650       5.5n 1.815       6.0n 1.980       6.5n 2.145
+      7.0n 2.310       7.5n 2.475       8.0n 2.640       8.5n 2.805       9.0n 2.970       9.5n 3.135      10.0n 3.300
+  50000.0n 3.300   50000.5n 3.135   50001.0n 2.970   50001.5n 2.805   50002.0n 2.640   50002.5n 2.475   50003.0n 2.310
+  50003.5n 2.145   50004.0n 1.980   50004.5n 1.815   50005.0n 1.650   50005.5n 1.485   50006.0n 1.320   50006.5n 1.155
+  50007.0n 0.990   50007.5n 0.825   50008.0n 0.660   50008.5n 0.495   50009.0n 0.330   50009.5n 0.165   50010.0n 0.000
+  60000.0n 0.000   60000.5n 0.165   60001.0n 0.330   60001.5n 0.495   60002.0n 0.660   60002.5n 0.825   60003.0n 0.990
+  60003.5n 1.155   60004.0n 1.320   60004.5n 1.485   60005.0n 1.650   60005.5n 1.815   60006.0n 1.980   60006.5n 2.145
+  60007.0n 2.310   60007.5n 2.475   60008.0n 2.640   60008.5n 2.805   60009.0n 2.970   60009.5n 3.135   60010.0n 3.300
+ 110000.0n 3.300  110000.5n 3.135  110001.0n 2.970  110001.5n 2.805  110002.0n 2.640  110002.5n 2.475  110003.0n 2.310
+ 110003.5n 2.145  110004.0n 1.980  110004.5n 1.815  110005.0n 1.650  110005.5n 1.485  110006.0n 1.320  110006.5n 1.155
+ 110007.0n 0.990  110007.5n 0.825  110008.0n 0.660  110008.5n 0.495  110009.0n 0.330  110009.5n 0.165  110010.0n 0.000
+ 500u 0.000 )

.control
set num_threads=1
set rndseed=1
tran 1u 500u 0 1u

* current figures
meas tran icat avg i(vcc) from=10u to=50u
meas tran iano avg i(vcc) from=70u to=110u
let i_cat = -icat * 1e3
let i_ano = -iano * 1e3
let points = length(time)
echo "i_cat_ma = $&i_cat"
echo "i_ano_ma = $&i_ano"
echo "timepoints = $&points"

* G1 samples for the edge step check
wrdata g1.txt v(g1)

rusage totalcputime
rusage time
.endc

.end
