bal_csa_static: rise and fall balance of udslice_csa_static_x1
* ============================================================================
* bal_csa_static.sp: rise and fall balance of the static compressor
* ============================================================================
* Delays run from 50% of the input to 50% of the output. Rise and fall are
* the worst arcs with the output rising and falling, in ps. The delay is the
* worst of them over both outputs.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Ideal ramps of 100 ps rail to rail (60 ps from 20% to 80%), one edge every
* 1.0 ns, so that every output settles before the next edge at ss. ABC walks
* every edge of the input cube once in each direction, so each input moves S
* both ways with the other two at every level, and CO both ways wherever it
* can:
*   000 100 000 010 110 010 000 001 101 001 011 111 101
*   111 110 100 101 100 110 111 011 010 011 001 000

va  a  0  pwl(0  0
+   1.00n  0         1.10n  {vdd}
+   2.00n  {vdd}     2.10n  0
+   4.00n  0         4.10n  {vdd}
+   5.00n  {vdd}     5.10n  0
+   8.00n  0         8.10n  {vdd}
+   9.00n  {vdd}     9.10n  0
+  11.00n  0        11.10n  {vdd}
+  20.00n  {vdd}    20.10n  0 )

vb  b  0  pwl(0  0
+   3.00n  0         3.10n  {vdd}
+   6.00n  {vdd}     6.10n  0
+  10.00n  0        10.10n  {vdd}
+  12.00n  {vdd}    12.10n  0
+  13.00n  0        13.10n  {vdd}
+  15.00n  {vdd}    15.10n  0
+  18.00n  0        18.10n  {vdd}
+  23.00n  {vdd}    23.10n  0 )

vc  c  0  pwl(0  0
+   7.00n  0         7.10n  {vdd}
+  14.00n  {vdd}    14.10n  0
+  16.00n  0        16.10n  {vdd}
+  17.00n  {vdd}    17.10n  0
+  19.00n  0        19.10n  {vdd}
+  21.00n  {vdd}    21.10n  0
+  22.00n  0        22.10n  {vdd}
+  24.00n  {vdd}    24.10n  0 )

* ----------------------------------------------------------------------------
* Compressor and its loads
* ----------------------------------------------------------------------------
* Each output drives one input of a second compressor, whose other inputs are
* held so that the loaded input still switches both of its outputs. Each wire
* is one minimum-width track, its area plus both long edges, with the values
* of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.
*
*   output  wire                 area            edge          total
*   S       met2 0.14 x 2.72 um  16.9423 aF/um2  37.759 aF/um  0.21 fF
*   CO      met3 0.30 x 7.82 um  12.3729 aF/um2  40.989 aF/um  0.67 fF

xdut      a   b    c    s       co       vdd  0  vdd  0  udslice_csa_static_x1

xload_s   0   vdd  s    s_next  co_next  vdd  0  vdd  0  udslice_csa_static_x1
cwire_s   s   0    0.21f

xload_co  co  0    vdd  s_far   co_far   vdd  0  vdd  0  udslice_csa_static_x1
cwire_co  co  0    0.67f

* ----------------------------------------------------------------------------
* Arcs
* ----------------------------------------------------------------------------
* Names give the output, the input and its edge, and the other two inputs in
* ABC order (s_bf_10: S after B falls with A = 1, C = 0).

.tran 10p 25n

.meas tran s_ar_00   trig v(a) val={vdd/2} td=1.0n  rise=1  targ v(s)  val={vdd/2} td=1.0n  rise=1
.meas tran s_af_00   trig v(a) val={vdd/2} td=2.0n  fall=1  targ v(s)  val={vdd/2} td=2.0n  fall=1
.meas tran s_br_00   trig v(b) val={vdd/2} td=3.0n  rise=1  targ v(s)  val={vdd/2} td=3.0n  rise=1
.meas tran s_ar_10   trig v(a) val={vdd/2} td=4.0n  rise=1  targ v(s)  val={vdd/2} td=4.0n  fall=1
.meas tran co_ar_10  trig v(a) val={vdd/2} td=4.0n  rise=1  targ v(co) val={vdd/2} td=4.0n  rise=1
.meas tran s_af_10   trig v(a) val={vdd/2} td=5.0n  fall=1  targ v(s)  val={vdd/2} td=5.0n  rise=1
.meas tran co_af_10  trig v(a) val={vdd/2} td=5.0n  fall=1  targ v(co) val={vdd/2} td=5.0n  fall=1
.meas tran s_bf_00   trig v(b) val={vdd/2} td=6.0n  fall=1  targ v(s)  val={vdd/2} td=6.0n  fall=1
.meas tran s_cr_00   trig v(c) val={vdd/2} td=7.0n  rise=1  targ v(s)  val={vdd/2} td=7.0n  rise=1
.meas tran s_ar_01   trig v(a) val={vdd/2} td=8.0n  rise=1  targ v(s)  val={vdd/2} td=8.0n  fall=1
.meas tran co_ar_01  trig v(a) val={vdd/2} td=8.0n  rise=1  targ v(co) val={vdd/2} td=8.0n  rise=1
.meas tran s_af_01   trig v(a) val={vdd/2} td=9.0n  fall=1  targ v(s)  val={vdd/2} td=9.0n  rise=1
.meas tran co_af_01  trig v(a) val={vdd/2} td=9.0n  fall=1  targ v(co) val={vdd/2} td=9.0n  fall=1
.meas tran s_br_01   trig v(b) val={vdd/2} td=10.0n  rise=1  targ v(s)  val={vdd/2} td=10.0n  fall=1
.meas tran co_br_01  trig v(b) val={vdd/2} td=10.0n  rise=1  targ v(co) val={vdd/2} td=10.0n  rise=1
.meas tran s_ar_11   trig v(a) val={vdd/2} td=11.0n  rise=1  targ v(s)  val={vdd/2} td=11.0n  rise=1
.meas tran s_bf_11   trig v(b) val={vdd/2} td=12.0n  fall=1  targ v(s)  val={vdd/2} td=12.0n  fall=1
.meas tran s_br_11   trig v(b) val={vdd/2} td=13.0n  rise=1  targ v(s)  val={vdd/2} td=13.0n  rise=1
.meas tran s_cf_11   trig v(c) val={vdd/2} td=14.0n  fall=1  targ v(s)  val={vdd/2} td=14.0n  fall=1
.meas tran s_bf_10   trig v(b) val={vdd/2} td=15.0n  fall=1  targ v(s)  val={vdd/2} td=15.0n  rise=1
.meas tran co_bf_10  trig v(b) val={vdd/2} td=15.0n  fall=1  targ v(co) val={vdd/2} td=15.0n  fall=1
.meas tran s_cr_10   trig v(c) val={vdd/2} td=16.0n  rise=1  targ v(s)  val={vdd/2} td=16.0n  fall=1
.meas tran co_cr_10  trig v(c) val={vdd/2} td=16.0n  rise=1  targ v(co) val={vdd/2} td=16.0n  rise=1
.meas tran s_cf_10   trig v(c) val={vdd/2} td=17.0n  fall=1  targ v(s)  val={vdd/2} td=17.0n  rise=1
.meas tran co_cf_10  trig v(c) val={vdd/2} td=17.0n  fall=1  targ v(co) val={vdd/2} td=17.0n  fall=1
.meas tran s_br_10   trig v(b) val={vdd/2} td=18.0n  rise=1  targ v(s)  val={vdd/2} td=18.0n  fall=1
.meas tran co_br_10  trig v(b) val={vdd/2} td=18.0n  rise=1  targ v(co) val={vdd/2} td=18.0n  rise=1
.meas tran s_cr_11   trig v(c) val={vdd/2} td=19.0n  rise=1  targ v(s)  val={vdd/2} td=19.0n  rise=1
.meas tran s_af_11   trig v(a) val={vdd/2} td=20.0n fall=1  targ v(s)  val={vdd/2} td=20.0n fall=1
.meas tran s_cf_01   trig v(c) val={vdd/2} td=21.0n fall=1  targ v(s)  val={vdd/2} td=21.0n rise=1
.meas tran co_cf_01  trig v(c) val={vdd/2} td=21.0n fall=1  targ v(co) val={vdd/2} td=21.0n fall=1
.meas tran s_cr_01   trig v(c) val={vdd/2} td=22.0n rise=1  targ v(s)  val={vdd/2} td=22.0n fall=1
.meas tran co_cr_01  trig v(c) val={vdd/2} td=22.0n rise=1  targ v(co) val={vdd/2} td=22.0n rise=1
.meas tran s_bf_01   trig v(b) val={vdd/2} td=23.0n fall=1  targ v(s)  val={vdd/2} td=23.0n rise=1
.meas tran co_bf_01  trig v(b) val={vdd/2} td=23.0n fall=1  targ v(co) val={vdd/2} td=23.0n fall=1
.meas tran s_cf_00   trig v(c) val={vdd/2} td=24.0n fall=1  targ v(s)  val={vdd/2} td=24.0n fall=1

* ----------------------------------------------------------------------------
* Worst arcs
* ----------------------------------------------------------------------------

.meas tran s_rise_a   param='max(max(s_ar_00, s_ar_11), max(s_af_10, s_af_01))'
.meas tran s_rise_b   param='max(max(s_br_00, s_br_11), max(s_bf_10, s_bf_01))'
.meas tran s_rise_c   param='max(max(s_cr_00, s_cr_11), max(s_cf_10, s_cf_01))'
.meas tran s_fall_a   param='max(max(s_af_00, s_af_11), max(s_ar_10, s_ar_01))'
.meas tran s_fall_b   param='max(max(s_bf_00, s_bf_11), max(s_br_10, s_br_01))'
.meas tran s_fall_c   param='max(max(s_cf_00, s_cf_11), max(s_cr_10, s_cr_01))'
.meas tran co_rise_a  param='max(co_ar_10, co_ar_01)'
.meas tran co_rise_b  param='max(co_br_10, co_br_01)'
.meas tran co_rise_c  param='max(co_cr_10, co_cr_01)'
.meas tran co_fall_a  param='max(co_af_10, co_af_01)'
.meas tran co_fall_b  param='max(co_bf_10, co_bf_01)'
.meas tran co_fall_c  param='max(co_cf_10, co_cf_01)'

.meas tran s_rise_ps        param='1e12 * max(max(s_rise_a, s_rise_b), s_rise_c)'
.meas tran s_fall_ps        param='1e12 * max(max(s_fall_a, s_fall_b), s_fall_c)'
.meas tran s_mismatch_pct   param='200 * abs(s_rise_ps - s_fall_ps) / (s_rise_ps + s_fall_ps)'
.meas tran co_rise_ps       param='1e12 * max(max(co_rise_a, co_rise_b), co_rise_c)'
.meas tran co_fall_ps       param='1e12 * max(max(co_fall_a, co_fall_b), co_fall_c)'
.meas tran co_mismatch_pct  param='200 * abs(co_rise_ps - co_fall_ps) / (co_rise_ps + co_fall_ps)'
.meas tran delay_ps         param='max(max(s_rise_ps, s_fall_ps), max(co_rise_ps, co_fall_ps))'

.end
