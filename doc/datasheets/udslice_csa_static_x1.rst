=====================
udslice_csa_static_x1
=====================

1. Design
=========

udslice_csa_static_x1 is the 28-transistor static mirror compressor of "A 110
GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" (IEEE
JSSC, 2006), Section IV-C. It reduces three bits of equal weight (A, B and C)
to a sum S and a carry CO. A mirror carry stage forms the inverted carry, a
mirror sum stage forms the inverted sum from it and the inputs, and an
inverter drives each output. Every device has one finger of L = 0.15 um. The
NMOS and PMOS widths are 0.46 and 0.7 um in the carry stage, 0.42 and 0.42 um
in the sum stage and 0.55 and 0.42 um in the output inverters.

2. Pins
=======

The cell has the pins below. Capacitance is the tt Liberty's mean of the
rising and falling input.

===  =========  ==============================  ================
Pin  Direction  Function or use                 Capacitance (fF)
===  =========  ==============================  ================
A    input      addend bit                      6.96
B    input      addend bit                      8.47
C    input      addend bit                      4.57
S    output     sum, A ^ B ^ C                  n/a
CO   output     carry, majority of A, B and C   n/a
VDD  supply     power rail, top edge            n/a
VSS  supply     ground rail, bottom edge        n/a
VPB  body       nwell, tied by udslice_tap      n/a
VNB  body       substrate, tied by udslice_tap  n/a
===  =========  ==============================  ================

3. Frame and area
=================

The cell is one bit pitch wide and one unithd row tall, 7.82 by 2.72 um (21.27
um2), so it abuts sky130_fd_sc_hd cells. It contains 28 transistors (14
nfet_01v8, 14 pfet_01v8). The layout was drawn by gdstk, for the reason that
the draw step recorded: "PDKMaster could not draw it: npc rectangle (0, 0.975,
7.82, 1.345): the kit's PDKMaster technology has no layer for npc".

4. Timing and energy
====================

The figures below are read from the Liberty at two of its grid points: light
(input slew 40 ps, load 2.5 fF) and heavy (input slew 150 ps, load 12 fF).
Delay and output slew are the worse of the rising and falling output over both
senses of an arc, and energy is the mean internal energy of the rising and
falling output. Delays and slews are in ps and energies in fJ.

=======  =====  ========  =======  =========  ========  =======  =========
Arc      Point  tt delay  tt slew  tt energy  ss delay  ss slew  ss energy
=======  =====  ========  =======  =========  ========  =======  =========
A to S   light  354       78.8     12.2       533       117      9.74
A to S   heavy  511       256      12.1       744       359      9.82
B to S   light  361       78.9     13.4       544       117      10.9
B to S   heavy  520       257      13.2       755       360      10.7
C to S   light  333       78.8     12.6       505       117      10.3
C to S   heavy  488       256      12.4       718       359      10.0
A to CO  light  227       77.7     13.0       325       114      10.4
A to CO  heavy  344       257      12.9       520       360      10.4
B to CO  light  239       77.8     13.8       344       115      11.1
B to CO  heavy  357       257      13.4       536       360      11.0
C to CO  light  201       77.7     12.8       290       114      10.3
C to CO  heavy  342       257      12.7       508       360      10.3
=======  =====  ========  =======  =========  ========  =======  =========

5. Leakage
==========

Leakage over all 8 input states of the Liberty is given below in pW.

======  ====  =====  ========
Corner  Mean  Least  Greatest
======  ====  =====  ========
tt      218   74.9   559
ss      1568  417    3609
======  ====  =====  ========

6. Balance
==========

The independent bench ``benches/bal_csa_static.sp`` walks every edge of the
input cube on the ``signoff extract`` netlist, with every input an ideal 60 ps
ramp (20 % to 80 %), S into input C of a second compressor with 0.21 fF of
met2 and CO into input A of another with 0.67 fF of met3. Mismatch is the
difference of the worst rising and worst falling delay over their mean. The
rows are those of the specification.

============================  ====  ====  ==========  =====================
Figure                        tt    ss    Limit       Status
============================  ====  ====  ==========  =====================
rise/fall mismatch of S (%)   3.24  5.03  at most 10  pass
rise/fall mismatch of CO (%)  5.46  3.03  at most 10  pass with ideal ramps
============================  ====  ====  ==========  =====================

With every input driven by a compressor output as in the column, the CO
mismatch misses the 10 % target at tt and ss, because the output inverters
raise an output more slowly than they lower it.

7. Comparison with sky130_fd_sc_hd__fa_1
========================================

Both cells were measured by the same characteriser at the datasheet points,
each on its own ``signoff extract`` netlist, with the kit's CIN, SUM and COUT
taken as C, S and CO. Delays are the worst over edges and senses. Energy per
transition is the energy of section 4 averaged over the six input-to-output
pairs. The Liberty comes from a separate run over the whole grid, so it can
differ slightly from the udslice columns.

=================================  ==========  ========  ==========  ========
Figure                             udslice tt  fa_1 tt   udslice ss  fa_1 ss
=================================  ==========  ========  ==========  ========
C to S delay, light (ps)           333         525       504         915
C to S delay, heavy (ps)           486         639       717         1062
A to CO delay, light (ps)          227         439       325         759
A to CO delay, heavy (ps)          344         549       520         915
Energy per transition, light (fJ)  13.0        13.9      10.5        11.0
Energy per transition, heavy (fJ)  12.9        13.9      10.4        11.1
Greatest input capacitance (fF)    8.48 (B)    7.43 (A)  8.37 (B)    7.25 (A)
Mean leakage (pW)                  218         37.0      1568        39.1
=================================  ==========  ========  ==========  ========

The kit's cell is 7.36 by 2.72 um (20.02 um2) with 28 transistors (14
nfet_01v8, 14 pfet_01v8_hvt). Its PMOS are pfet_01v8_hvt and ours plain
pfet_01v8, so the leakage is not like for like. The pfet_01v8_hvt variant of
this cell is not built yet.

8. Source of the figures
========================

The figures come from the runs and files below.

- Timing, energy, leakage, capacitance: ``make lib``,
  ``lib/udslice_tt_025C_1v80.lib`` and ``lib/udslice_ss_100C_1v60.lib``.
- Comparison: ``make compare``, ``build/char/points/CORNER/CELL/result.json``
  for tt and ss and both cells.
- Balance: ``signoff run signoff/udslice.toml`` (every check run, verdict
  OPEN), ``build/signoff/udslice/report.json`` and
  ``build/signoff/udslice/spec/values.csv``.
- Size: ``make lef``, ``lef/udslice_csa_static_x1.lef``.
- Transistors and widths:
  ``cells/udslice_csa_static_x1/udslice_csa_static_x1.cdl`` and
  ``cells/udslice_csa_static_x1/sizes.toml``.
- The kit's size and transistors:
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`` and
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl``.
- Layout backend: ``make gds``, ``build/report/layout_paths.csv``.

The page was written by ``python -m udslice.datasheet`` from commit 81bb1e8.
