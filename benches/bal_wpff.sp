bal_wpff: CLK to Q rise, fall and skew of udslice_wpff_x1
* ============================================================================
* bal_wpff.sp: clock-to-output balance of the write-port flip-flop
* ============================================================================
* Delays run from 50% of CLK rising to 50% of the output, in ps. The
* mismatch of an output is |rise - fall| over their mean, and the figure is
* the worse of Q and Q_N. The skew of a capture edge is |t50(Q) - t50(Q_N)|,
* and the figure is the larger of the two captures over the mean of the four
* delays.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Ideal ramps of 100 ps rail to rail, a 4 ns clock with a 50% duty cycle. D
* moves 1 ns after CLK falls, while the master is open, so it has 1 ns of
* setup. The first capture (CLK rising at 2 ns) sets Q = 0 from whatever
* state the operating point left, the second captures D = 1 and the third
* D = 0.
*
*   time ns  2    4    5    6    8    9    10   12
*   CLK      up   down      up   down      up   down
*   D                  up             down

vclk  clk  0  pwl(0  0
+   2.00n  0          2.10n  {vdd}
+   4.00n  {vdd}      4.10n  0
+   6.00n  0          6.10n  {vdd}
+   8.00n  {vdd}      8.10n  0
+  10.00n  0         10.10n  {vdd}
+  12.00n  {vdd}     12.10n  0 )

vd    d    0  pwl(0  0
+   5.00n  0          5.10n  {vdd}
+   9.00n  {vdd}      9.10n  0 )

* ----------------------------------------------------------------------------
* Flip-flop and its loads
* ----------------------------------------------------------------------------
* Each output drives input A of a static compressor, its heaviest input,
* with B = 0 and C = 1 so that A switches both of the compressor's outputs.
* The wire is one slice height of minimum-width met2, its area plus both long
* edges, with the values of
* $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.
*
*   output  wire                 area            edge          total
*   Q       met2 0.14 x 2.72 um  16.9423 aF/um2  37.759 aF/um  0.21 fF
*   Q_N     met2 0.14 x 2.72 um  16.9423 aF/um2  37.759 aF/um  0.21 fF

xdut      d    clk  q    q_n    vdd  0  vdd  0  udslice_wpff_x1

xload_q   q    0    vdd  q_s    q_co    vdd  0  vdd  0  udslice_csa_static_x1
cwire_q   q    0    0.21f

xload_qn  q_n  0    vdd  qn_s   qn_co   vdd  0  vdd  0  udslice_csa_static_x1
cwire_qn  q_n  0    0.21f

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------
* Every output crossing is searched only between its clock edge and the next
* input edge (CLK falling 2 ns later). An output that has not crossed by then
* fails its measure by name, and every figure below fails with it, so a late
* output is never timed on a later edge.

.tran 10p 13n

.meas tran clk_up_d1   when v(clk)={vdd/2}  rise=1  from=6.00n   to=6.10n
.meas tran q_rise_d1   when v(q)={vdd/2}    rise=1  from=6.00n   to=8.00n
.meas tran qn_fall_d1  when v(q_n)={vdd/2}  fall=1  from=6.00n   to=8.00n

.meas tran clk_up_d0   when v(clk)={vdd/2}  rise=1  from=10.00n  to=10.10n
.meas tran q_fall_d0   when v(q)={vdd/2}    fall=1  from=10.00n  to=12.00n
.meas tran qn_rise_d0  when v(q_n)={vdd/2}  rise=1  from=10.00n  to=12.00n

* ----------------------------------------------------------------------------
* Delays and balance
* ----------------------------------------------------------------------------

.meas tran q_rise_ps        param='1e12 * (q_rise_d1 - clk_up_d1)'
.meas tran q_fall_ps        param='1e12 * (q_fall_d0 - clk_up_d0)'
.meas tran qn_rise_ps       param='1e12 * (qn_rise_d0 - clk_up_d0)'
.meas tran qn_fall_ps       param='1e12 * (qn_fall_d1 - clk_up_d1)'
.meas tran delay_ps         param='max(max(q_rise_ps, q_fall_ps), max(qn_rise_ps, qn_fall_ps))'

.meas tran q_only_mismatch_pct   param='200 * abs(q_rise_ps - q_fall_ps) / (q_rise_ps + q_fall_ps)'
.meas tran qn_only_mismatch_pct  param='200 * abs(qn_rise_ps - qn_fall_ps) / (qn_rise_ps + qn_fall_ps)'
.meas tran q_mismatch_pct        param='max(q_only_mismatch_pct, qn_only_mismatch_pct)'

.meas tran q_skew_ps   param='1e12 * max(abs(q_rise_d1 - qn_fall_d1), abs(q_fall_d0 - qn_rise_d0))'
.meas tran q_skew_pct  param='400 * q_skew_ps / (q_rise_ps + q_fall_ps + qn_rise_ps + qn_fall_ps)'

.end
