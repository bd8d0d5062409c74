hist_csa_dcvs_sum: DCVS sum slice C to S fall a few ns after C rose
* ============================================================================
* hist_csa_dcvs_sum.sp: sum slice C to S fall after a recent C edge
* ============================================================================
* The tree's nodes between the A and C levels charge through NMOS followers
* and creep towards VDD for hundreds of ns, so the arc is slower a few ns
* after an edge than from an operating point. C rises 3 ns before it falls
* with A = B = 0. The post script sets the delay beside the Liberty's S from
* C cell_fall at the same slew and load.

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Straight ramps of 40 ps from 20% to 80%, the table's slew. C_N is the
* mirror of C, as the characteriser drives it.

.param ramp = '40p / 0.6'

va    a    0  0
va_n  a_n  0  {vdd}
vb    b    0  0
vb_n  b_n  0  {vdd}
vc    c    0  pwl(0 0  1n 0  '1n + ramp' {vdd}  4n {vdd}  '4n + ramp' 0)
bc_n  c_n  0  v = {vdd} - v(c)

* ----------------------------------------------------------------------------
* Slice and loads
* ----------------------------------------------------------------------------
* 2.5 fF on each output, a grid point of the Liberty.

xsum  a  a_n  b  b_n  c  c_n  s  s_n  vdd  0  vdd  0  udslice_csa_dcvs_sum_x1
cs    s    0  2.5f
cs_n  s_n  0  2.5f

* ----------------------------------------------------------------------------
* Arcs
* ----------------------------------------------------------------------------
* The C rise must have carried S high before C falls.

.tran 2p 7n

.meas tran rise_before  trig v(c) val={vdd/2} td=1n rise=1  targ v(s) val={vdd/2} td=1n rise=1
.meas tran s_before     find v(s) at=4n
.meas tran fall         trig v(c) val={vdd/2} td=4n fall=1  targ v(s) val={vdd/2} td=4n fall=1

.meas tran s_before_pct  param='100 * s_before / vdd'
.meas tran delay_ps      param='1e12 * fall'

.end
