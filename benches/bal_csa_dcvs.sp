bal_csa_dcvs: rise, fall and skew of the DCVS compressor pair
* ============================================================================
* bal_csa_dcvs.sp: balance and skew of the DCVS sum and carry slices
* ============================================================================
* Delays run from 50% of the true input to 50% of the output, in ps. Rise
* and fall are the worst arcs with the output rising and falling. The skew
* of an edge is |t50(true output) - t50(complement output)|, and the figure
* is the largest over the edges that switch the pair, in percent of the
* pair's mean delay (the mean of the worst rise and fall of both outputs).
* The delay is the worst rise or fall of the four outputs.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Ideal ramps of 100 ps rail to rail, one edge every 2.0 ns, because the pair
* takes up to 0.9 ns at ss. ABC walks every edge of the input cube once in
* each direction, as in bal_csa_static:
*   000 100 000 010 110 010 000 001 101 001 011 111 101
*   111 110 100 101 100 110 111 011 010 011 001 000
* Each complement rail is the mirror of its true rail, so a pair crosses
* mid-rail at one instant.

va  a  0  pwl(0  0
+   2.00n  0          2.10n  {vdd}
+   4.00n  {vdd}      4.10n  0
+   8.00n  0          8.10n  {vdd}
+  10.00n  {vdd}     10.10n  0
+  16.00n  0         16.10n  {vdd}
+  18.00n  {vdd}     18.10n  0
+  22.00n  0         22.10n  {vdd}
+  40.00n  {vdd}     40.10n  0 )

vb  b  0  pwl(0  0
+   6.00n  0          6.10n  {vdd}
+  12.00n  {vdd}     12.10n  0
+  20.00n  0         20.10n  {vdd}
+  24.00n  {vdd}     24.10n  0
+  26.00n  0         26.10n  {vdd}
+  30.00n  {vdd}     30.10n  0
+  36.00n  0         36.10n  {vdd}
+  46.00n  {vdd}     46.10n  0 )

vc  c  0  pwl(0  0
+  14.00n  0         14.10n  {vdd}
+  28.00n  {vdd}     28.10n  0
+  32.00n  0         32.10n  {vdd}
+  34.00n  {vdd}     34.10n  0
+  38.00n  0         38.10n  {vdd}
+  42.00n  {vdd}     42.10n  0
+  44.00n  0         44.10n  {vdd}
+  48.00n  {vdd}     48.10n  0 )

ba_n  a_n  0  v = {vdd} - v(a)
bb_n  b_n  0  v = {vdd} - v(b)
bc_n  c_n  0  v = {vdd} - v(c)

* ----------------------------------------------------------------------------
* Compressor pair and its loads
* ----------------------------------------------------------------------------
* Each output rail drives one input rail of a second pair, both of its
* slices, whose other inputs are held so that the loaded rail still switches
* every output. Each wire is one minimum-width track, its area plus both long
* edges, with the values of
* $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.
* The stacked pair is two slices tall, so a sum runs twice the slice height
* to the next pair in the column.
*
*   output  wire                 area            edge          total
*   S       met2 0.14 x 5.44 um  16.9423 aF/um2  37.759 aF/um  0.42 fF
*   CO      met3 0.30 x 7.82 um  12.3729 aF/um2  40.989 aF/um  0.67 fF

xsum    a  a_n  b  b_n  c  c_n  s   s_n   vdd  0  vdd  0  udslice_csa_dcvs_sum_x1
xcarry  a  a_n  b  b_n  c  c_n  co  co_n  vdd  0  vdd  0  udslice_csa_dcvs_carry_x1

* S and S_N into C and C_N, with A = 1 and B = 0
xload_s_sum     vdd  0  0  vdd  s  s_n  s_sum    s_sum_n    vdd  0  vdd  0  udslice_csa_dcvs_sum_x1
xload_s_carry   vdd  0  0  vdd  s  s_n  s_carry  s_carry_n  vdd  0  vdd  0  udslice_csa_dcvs_carry_x1
cwire_s         s    0  0.42f
cwire_s_n       s_n  0  0.42f

* CO and CO_N into A and A_N, with B = 1 and C = 0
xload_co_sum    co  co_n  vdd  0  0  vdd  co_sum    co_sum_n    vdd  0  vdd  0  udslice_csa_dcvs_sum_x1
xload_co_carry  co  co_n  vdd  0  0  vdd  co_carry  co_carry_n  vdd  0  vdd  0  udslice_csa_dcvs_carry_x1
cwire_co        co    0  0.67f
cwire_co_n      co_n  0  0.67f

* ----------------------------------------------------------------------------
* Arcs
* ----------------------------------------------------------------------------
* Names give the output, the true input and its edge, and the other two
* inputs in ABC order (sn_bf_10: S_N after B falls with A = 1, C = 0).

.tran 10p 50n

.meas tran s_ar_00    trig v(a) val={vdd/2} td=2.0n  rise=1  targ v(s)    val={vdd/2} td=2.0n  rise=1
.meas tran sn_ar_00   trig v(a) val={vdd/2} td=2.0n  rise=1  targ v(s_n)  val={vdd/2} td=2.0n  fall=1
.meas tran s_af_00    trig v(a) val={vdd/2} td=4.0n  fall=1  targ v(s)    val={vdd/2} td=4.0n  fall=1
.meas tran sn_af_00   trig v(a) val={vdd/2} td=4.0n  fall=1  targ v(s_n)  val={vdd/2} td=4.0n  rise=1
.meas tran s_br_00    trig v(b) val={vdd/2} td=6.0n  rise=1  targ v(s)    val={vdd/2} td=6.0n  rise=1
.meas tran sn_br_00   trig v(b) val={vdd/2} td=6.0n  rise=1  targ v(s_n)  val={vdd/2} td=6.0n  fall=1
.meas tran s_ar_10    trig v(a) val={vdd/2} td=8.0n  rise=1  targ v(s)    val={vdd/2} td=8.0n  fall=1
.meas tran sn_ar_10   trig v(a) val={vdd/2} td=8.0n  rise=1  targ v(s_n)  val={vdd/2} td=8.0n  rise=1
.meas tran co_ar_10   trig v(a) val={vdd/2} td=8.0n  rise=1  targ v(co)   val={vdd/2} td=8.0n  rise=1
.meas tran con_ar_10  trig v(a) val={vdd/2} td=8.0n  rise=1  targ v(co_n) val={vdd/2} td=8.0n  fall=1
.meas tran s_af_10    trig v(a) val={vdd/2} td=10.0n  fall=1  targ v(s)    val={vdd/2} td=10.0n  rise=1
.meas tran sn_af_10   trig v(a) val={vdd/2} td=10.0n  fall=1  targ v(s_n)  val={vdd/2} td=10.0n  fall=1
.meas tran co_af_10   trig v(a) val={vdd/2} td=10.0n  fall=1  targ v(co)   val={vdd/2} td=10.0n  fall=1
.meas tran con_af_10  trig v(a) val={vdd/2} td=10.0n  fall=1  targ v(co_n) val={vdd/2} td=10.0n  rise=1
.meas tran s_bf_00    trig v(b) val={vdd/2} td=12.0n  fall=1  targ v(s)    val={vdd/2} td=12.0n  fall=1
.meas tran sn_bf_00   trig v(b) val={vdd/2} td=12.0n  fall=1  targ v(s_n)  val={vdd/2} td=12.0n  rise=1
.meas tran s_cr_00    trig v(c) val={vdd/2} td=14.0n  rise=1  targ v(s)    val={vdd/2} td=14.0n  rise=1
.meas tran sn_cr_00   trig v(c) val={vdd/2} td=14.0n  rise=1  targ v(s_n)  val={vdd/2} td=14.0n  fall=1
.meas tran s_ar_01    trig v(a) val={vdd/2} td=16.0n  rise=1  targ v(s)    val={vdd/2} td=16.0n  fall=1
.meas tran sn_ar_01   trig v(a) val={vdd/2} td=16.0n  rise=1  targ v(s_n)  val={vdd/2} td=16.0n  rise=1
.meas tran co_ar_01   trig v(a) val={vdd/2} td=16.0n  rise=1  targ v(co)   val={vdd/2} td=16.0n  rise=1
.meas tran con_ar_01  trig v(a) val={vdd/2} td=16.0n  rise=1  targ v(co_n) val={vdd/2} td=16.0n  fall=1
.meas tran s_af_01    trig v(a) val={vdd/2} td=18.0n  fall=1  targ v(s)    val={vdd/2} td=18.0n  rise=1
.meas tran sn_af_01   trig v(a) val={vdd/2} td=18.0n  fall=1  targ v(s_n)  val={vdd/2} td=18.0n  fall=1
.meas tran co_af_01   trig v(a) val={vdd/2} td=18.0n  fall=1  targ v(co)   val={vdd/2} td=18.0n  fall=1
.meas tran con_af_01  trig v(a) val={vdd/2} td=18.0n  fall=1  targ v(co_n) val={vdd/2} td=18.0n  rise=1
.meas tran s_br_01    trig v(b) val={vdd/2} td=20.0n rise=1  targ v(s)    val={vdd/2} td=20.0n fall=1
.meas tran sn_br_01   trig v(b) val={vdd/2} td=20.0n rise=1  targ v(s_n)  val={vdd/2} td=20.0n rise=1
.meas tran co_br_01   trig v(b) val={vdd/2} td=20.0n rise=1  targ v(co)   val={vdd/2} td=20.0n rise=1
.meas tran con_br_01  trig v(b) val={vdd/2} td=20.0n rise=1  targ v(co_n) val={vdd/2} td=20.0n fall=1
.meas tran s_ar_11    trig v(a) val={vdd/2} td=22.0n rise=1  targ v(s)    val={vdd/2} td=22.0n rise=1
.meas tran sn_ar_11   trig v(a) val={vdd/2} td=22.0n rise=1  targ v(s_n)  val={vdd/2} td=22.0n fall=1
.meas tran s_bf_11    trig v(b) val={vdd/2} td=24.0n fall=1  targ v(s)    val={vdd/2} td=24.0n fall=1
.meas tran sn_bf_11   trig v(b) val={vdd/2} td=24.0n fall=1  targ v(s_n)  val={vdd/2} td=24.0n rise=1
.meas tran s_br_11    trig v(b) val={vdd/2} td=26.0n rise=1  targ v(s)    val={vdd/2} td=26.0n rise=1
.meas tran sn_br_11   trig v(b) val={vdd/2} td=26.0n rise=1  targ v(s_n)  val={vdd/2} td=26.0n fall=1
.meas tran s_cf_11    trig v(c) val={vdd/2} td=28.0n fall=1  targ v(s)    val={vdd/2} td=28.0n fall=1
.meas tran sn_cf_11   trig v(c) val={vdd/2} td=28.0n fall=1  targ v(s_n)  val={vdd/2} td=28.0n rise=1
.meas tran s_bf_10    trig v(b) val={vdd/2} td=30.0n fall=1  targ v(s)    val={vdd/2} td=30.0n rise=1
.meas tran sn_bf_10   trig v(b) val={vdd/2} td=30.0n fall=1  targ v(s_n)  val={vdd/2} td=30.0n fall=1
.meas tran co_bf_10   trig v(b) val={vdd/2} td=30.0n fall=1  targ v(co)   val={vdd/2} td=30.0n fall=1
.meas tran con_bf_10  trig v(b) val={vdd/2} td=30.0n fall=1  targ v(co_n) val={vdd/2} td=30.0n rise=1
.meas tran s_cr_10    trig v(c) val={vdd/2} td=32.0n rise=1  targ v(s)    val={vdd/2} td=32.0n fall=1
.meas tran sn_cr_10   trig v(c) val={vdd/2} td=32.0n rise=1  targ v(s_n)  val={vdd/2} td=32.0n rise=1
.meas tran co_cr_10   trig v(c) val={vdd/2} td=32.0n rise=1  targ v(co)   val={vdd/2} td=32.0n rise=1
.meas tran con_cr_10  trig v(c) val={vdd/2} td=32.0n rise=1  targ v(co_n) val={vdd/2} td=32.0n fall=1
.meas tran s_cf_10    trig v(c) val={vdd/2} td=34.0n fall=1  targ v(s)    val={vdd/2} td=34.0n rise=1
.meas tran sn_cf_10   trig v(c) val={vdd/2} td=34.0n fall=1  targ v(s_n)  val={vdd/2} td=34.0n fall=1
.meas tran co_cf_10   trig v(c) val={vdd/2} td=34.0n fall=1  targ v(co)   val={vdd/2} td=34.0n fall=1
.meas tran con_cf_10  trig v(c) val={vdd/2} td=34.0n fall=1  targ v(co_n) val={vdd/2} td=34.0n rise=1
.meas tran s_br_10    trig v(b) val={vdd/2} td=36.0n rise=1  targ v(s)    val={vdd/2} td=36.0n fall=1
.meas tran sn_br_10   trig v(b) val={vdd/2} td=36.0n rise=1  targ v(s_n)  val={vdd/2} td=36.0n rise=1
.meas tran co_br_10   trig v(b) val={vdd/2} td=36.0n rise=1  targ v(co)   val={vdd/2} td=36.0n rise=1
.meas tran con_br_10  trig v(b) val={vdd/2} td=36.0n rise=1  targ v(co_n) val={vdd/2} td=36.0n fall=1
.meas tran s_cr_11    trig v(c) val={vdd/2} td=38.0n rise=1  targ v(s)    val={vdd/2} td=38.0n rise=1
.meas tran sn_cr_11   trig v(c) val={vdd/2} td=38.0n rise=1  targ v(s_n)  val={vdd/2} td=38.0n fall=1
.meas tran s_af_11    trig v(a) val={vdd/2} td=40.0n fall=1  targ v(s)    val={vdd/2} td=40.0n fall=1
.meas tran sn_af_11   trig v(a) val={vdd/2} td=40.0n fall=1  targ v(s_n)  val={vdd/2} td=40.0n rise=1
.meas tran s_cf_01    trig v(c) val={vdd/2} td=42.0n fall=1  targ v(s)    val={vdd/2} td=42.0n rise=1
.meas tran sn_cf_01   trig v(c) val={vdd/2} td=42.0n fall=1  targ v(s_n)  val={vdd/2} td=42.0n fall=1
.meas tran co_cf_01   trig v(c) val={vdd/2} td=42.0n fall=1  targ v(co)   val={vdd/2} td=42.0n fall=1
.meas tran con_cf_01  trig v(c) val={vdd/2} td=42.0n fall=1  targ v(co_n) val={vdd/2} td=42.0n rise=1
.meas tran s_cr_01    trig v(c) val={vdd/2} td=44.0n rise=1  targ v(s)    val={vdd/2} td=44.0n fall=1
.meas tran sn_cr_01   trig v(c) val={vdd/2} td=44.0n rise=1  targ v(s_n)  val={vdd/2} td=44.0n rise=1
.meas tran co_cr_01   trig v(c) val={vdd/2} td=44.0n rise=1  targ v(co)   val={vdd/2} td=44.0n rise=1
.meas tran con_cr_01  trig v(c) val={vdd/2} td=44.0n rise=1  targ v(co_n) val={vdd/2} td=44.0n fall=1
.meas tran s_bf_01    trig v(b) val={vdd/2} td=46.0n fall=1  targ v(s)    val={vdd/2} td=46.0n rise=1
.meas tran sn_bf_01   trig v(b) val={vdd/2} td=46.0n fall=1  targ v(s_n)  val={vdd/2} td=46.0n fall=1
.meas tran co_bf_01   trig v(b) val={vdd/2} td=46.0n fall=1  targ v(co)   val={vdd/2} td=46.0n fall=1
.meas tran con_bf_01  trig v(b) val={vdd/2} td=46.0n fall=1  targ v(co_n) val={vdd/2} td=46.0n rise=1
.meas tran s_cf_00    trig v(c) val={vdd/2} td=48.0n fall=1  targ v(s)    val={vdd/2} td=48.0n fall=1
.meas tran sn_cf_00   trig v(c) val={vdd/2} td=48.0n fall=1  targ v(s_n)  val={vdd/2} td=48.0n rise=1

* ----------------------------------------------------------------------------
* Worst arcs
* ----------------------------------------------------------------------------
* S rises and S_N falls on the same twelve edges, and the other way round.

.meas tran s_up_a    param='max(max(s_ar_00, s_ar_11), max(s_af_10, s_af_01))'
.meas tran s_up_b    param='max(max(s_br_00, s_br_11), max(s_bf_10, s_bf_01))'
.meas tran s_up_c    param='max(max(s_cr_00, s_cr_11), max(s_cf_10, s_cf_01))'
.meas tran s_down_a  param='max(max(s_af_00, s_af_11), max(s_ar_10, s_ar_01))'
.meas tran s_down_b  param='max(max(s_bf_00, s_bf_11), max(s_br_10, s_br_01))'
.meas tran s_down_c  param='max(max(s_cf_00, s_cf_11), max(s_cr_10, s_cr_01))'
.meas tran sn_up_a   param='max(max(sn_af_00, sn_af_11), max(sn_ar_10, sn_ar_01))'
.meas tran sn_up_b   param='max(max(sn_bf_00, sn_bf_11), max(sn_br_10, sn_br_01))'
.meas tran sn_up_c   param='max(max(sn_cf_00, sn_cf_11), max(sn_cr_10, sn_cr_01))'
.meas tran sn_down_a param='max(max(sn_ar_00, sn_ar_11), max(sn_af_10, sn_af_01))'
.meas tran sn_down_b param='max(max(sn_br_00, sn_br_11), max(sn_bf_10, sn_bf_01))'
.meas tran sn_down_c param='max(max(sn_cr_00, sn_cr_11), max(sn_cf_10, sn_cf_01))'
.meas tran co_up_a   param='max(co_ar_10, co_ar_01)'
.meas tran co_up_b   param='max(co_br_10, co_br_01)'
.meas tran co_up_c   param='max(co_cr_10, co_cr_01)'
.meas tran co_down_a param='max(co_af_10, co_af_01)'
.meas tran co_down_b param='max(co_bf_10, co_bf_01)'
.meas tran co_down_c param='max(co_cf_10, co_cf_01)'
.meas tran con_up_a  param='max(con_af_10, con_af_01)'
.meas tran con_up_b  param='max(con_bf_10, con_bf_01)'
.meas tran con_up_c  param='max(con_cf_10, con_cf_01)'
.meas tran con_down_a param='max(con_ar_10, con_ar_01)'
.meas tran con_down_b param='max(con_br_10, con_br_01)'
.meas tran con_down_c param='max(con_cr_10, con_cr_01)'

.meas tran s_rise_ps     param='1e12 * max(max(s_up_a, s_up_b), s_up_c)'
.meas tran s_fall_ps     param='1e12 * max(max(s_down_a, s_down_b), s_down_c)'
.meas tran sn_rise_ps    param='1e12 * max(max(sn_up_a, sn_up_b), sn_up_c)'
.meas tran sn_fall_ps    param='1e12 * max(max(sn_down_a, sn_down_b), sn_down_c)'
.meas tran co_rise_ps    param='1e12 * max(max(co_up_a, co_up_b), co_up_c)'
.meas tran co_fall_ps    param='1e12 * max(max(co_down_a, co_down_b), co_down_c)'
.meas tran con_rise_ps   param='1e12 * max(max(con_up_a, con_up_b), con_up_c)'
.meas tran con_fall_ps   param='1e12 * max(max(con_down_a, con_down_b), con_down_c)'

.meas tran s_only_mismatch_pct    param='200 * abs(s_rise_ps - s_fall_ps) / (s_rise_ps + s_fall_ps)'
.meas tran sn_only_mismatch_pct   param='200 * abs(sn_rise_ps - sn_fall_ps) / (sn_rise_ps + sn_fall_ps)'
.meas tran co_only_mismatch_pct   param='200 * abs(co_rise_ps - co_fall_ps) / (co_rise_ps + co_fall_ps)'
.meas tran con_only_mismatch_pct  param='200 * abs(con_rise_ps - con_fall_ps) / (con_rise_ps + con_fall_ps)'
.meas tran s_mismatch_pct   param='max(s_only_mismatch_pct, sn_only_mismatch_pct)'
.meas tran co_mismatch_pct  param='max(co_only_mismatch_pct, con_only_mismatch_pct)'
.meas tran delay_ps         param='max(max(max(s_rise_ps, s_fall_ps), max(sn_rise_ps, sn_fall_ps)), max(max(co_rise_ps, co_fall_ps), max(con_rise_ps, con_fall_ps)))'

* ----------------------------------------------------------------------------
* Skew
* ----------------------------------------------------------------------------

.meas tran s_skew_a  param='max(max(max(abs(s_ar_00 - sn_ar_00), abs(s_af_00 - sn_af_00)), max(abs(s_ar_10 - sn_ar_10), abs(s_af_10 - sn_af_10))), max(max(abs(s_ar_01 - sn_ar_01), abs(s_af_01 - sn_af_01)), max(abs(s_ar_11 - sn_ar_11), abs(s_af_11 - sn_af_11))))'
.meas tran s_skew_b  param='max(max(max(abs(s_br_00 - sn_br_00), abs(s_bf_00 - sn_bf_00)), max(abs(s_br_10 - sn_br_10), abs(s_bf_10 - sn_bf_10))), max(max(abs(s_br_01 - sn_br_01), abs(s_bf_01 - sn_bf_01)), max(abs(s_br_11 - sn_br_11), abs(s_bf_11 - sn_bf_11))))'
.meas tran s_skew_c  param='max(max(max(abs(s_cr_00 - sn_cr_00), abs(s_cf_00 - sn_cf_00)), max(abs(s_cr_10 - sn_cr_10), abs(s_cf_10 - sn_cf_10))), max(max(abs(s_cr_01 - sn_cr_01), abs(s_cf_01 - sn_cf_01)), max(abs(s_cr_11 - sn_cr_11), abs(s_cf_11 - sn_cf_11))))'
.meas tran co_skew_a param='max(max(abs(co_ar_10 - con_ar_10), abs(co_af_10 - con_af_10)), max(abs(co_ar_01 - con_ar_01), abs(co_af_01 - con_af_01)))'
.meas tran co_skew_b param='max(max(abs(co_br_10 - con_br_10), abs(co_bf_10 - con_bf_10)), max(abs(co_br_01 - con_br_01), abs(co_bf_01 - con_bf_01)))'
.meas tran co_skew_c param='max(max(abs(co_cr_10 - con_cr_10), abs(co_cf_10 - con_cf_10)), max(abs(co_cr_01 - con_cr_01), abs(co_cf_01 - con_cf_01)))'

.meas tran s_skew_ps    param='1e12 * max(max(s_skew_a, s_skew_b), s_skew_c)'
.meas tran co_skew_ps   param='1e12 * max(max(co_skew_a, co_skew_b), co_skew_c)'
.meas tran s_skew_pct   param='400 * s_skew_ps / (s_rise_ps + s_fall_ps + sn_rise_ps + sn_fall_ps)'
.meas tran co_skew_pct  param='400 * co_skew_ps / (co_rise_ps + co_fall_ps + con_rise_ps + con_fall_ps)'

.end
