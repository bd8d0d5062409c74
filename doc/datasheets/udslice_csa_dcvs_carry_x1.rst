=========================
udslice_csa_dcvs_carry_x1
=========================

1. Design
=========

udslice_csa_dcvs_carry_x1 is one of the two slices of the differential cascode
voltage switch (DCVS) compressor, the rival of udslice_csa_static_x1 and of
the compressor of "A 110 GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop
in 90-nm CMOS" (IEEE JSSC, 2006), Section IV-C. It takes A, B and C on both
rails and holds a differential majority tree of 8 NMOS with C at the top, next
to the outputs. The tree pulls one of two nodes low against a pair of
cross-coupled PMOS loads, and an inverter on each node drives CO and CO_N. The
slice is stacked with udslice_csa_dcvs_sum_x1, which takes the same inputs.
Every device has one finger of L = 0.15 um. The widths are 0.65 um for the
NMOS tree, 0.42 um for the cross-coupled PMOS loads, 0.65 um for the output
NMOS, 0.42 um for the output PMOS.

2. Pins
=======

The cell has the pins below. Capacitance is the tt Liberty's mean of the
rising and falling input. Each pair of rails must be driven complementary, and
the two rails of a pair switch together.

====  =========  =======================================  ================
Pin   Direction  Function or use                          Capacitance (fF)
====  =========  =======================================  ================
A     input      addend bit, true rail                    1.41
A_N   input      addend bit, complement rail              1.38
B     input      addend bit, true rail                    2.81
B_N   input      addend bit, complement rail              2.78
C     input      addend bit, true rail, fast input        1.46
C_N   input      addend bit, complement rail, fast input  1.52
CO    output     carry, majority of A, B and C            n/a
CO_N  output     complement of CO                         n/a
VDD   supply     power rail, top edge                     n/a
VSS   supply     ground rail, bottom edge                 n/a
VPB   body       nwell, tied by udslice_tap               n/a
VNB   body       substrate, tied by udslice_tap           n/a
====  =========  =======================================  ================

3. Frame and area
=================

The cell is one bit pitch wide and one unithd row tall, 7.82 by 2.72 um (21.27
um2), so it abuts sky130_fd_sc_hd cells. It contains 14 transistors (10
nfet_01v8, 4 pfet_01v8). The whole compressor takes both slices, 42.54 um2 and
30 transistors, with the sum slice flipped over the carry slice so that they
share the VDD rail. The layout was drawn by gdstk, for the reason that the
draw step recorded: "PDKMaster could not draw it: npc rectangle (0, 0.975,
7.82, 1.345): the kit's PDKMaster technology has no layer for npc".

4. Timing and energy
====================

The figures below are read from the Liberty at two of its grid points: light
(input slew 40 ps, load 2.5 fF) and heavy (input slew 150 ps, load 12 fF).
Delay and output slew are the worse of the rising and falling output over both
senses of an arc, and energy is the mean internal energy of the rising and
falling output. Delays and slews are in ps and energies in fJ. The tree's
inner nodes charge slowly through NMOS followers, so each arc is the slowest
over its side states and over the input history, from an operating point and
after an edge of each input. The two edges are as far apart as the window
after the timed one, the ramp plus 2 ns and 60 ps per fF of load, and the
figures hold for input edges at least that far apart.

=========  =====  ========  =======  =========  ========  =======  =========
Arc        Point  tt delay  tt slew  tt energy  ss delay  ss slew  ss energy
=========  =====  ========  =======  =========  ========  =======  =========
A to CO    light  371       118      27.5       691       205      26.5
A to CO    heavy  446       273      27.4       786       391      25.9
B to CO    light  333       117      23.6       661       201      23.6
B to CO    heavy  438       269      23.5       739       384      22.4
C to CO    light  335       120      25.3       617       211      24.4
C to CO    heavy  431       269      25.5       727       386      23.8
A to CO_N  light  381       118      27.6       712       202      26.6
A to CO_N  heavy  458       274      27.6       810       392      26.1
B to CO_N  light  342       117      23.7       640       199      23.6
B to CO_N  heavy  439       270      23.4       766       386      22.5
C to CO_N  light  332       116      23.9       634       198      23.8
C to CO_N  heavy  430       270      23.9       730       386      22.8
=========  =====  ========  =======  =========  ========  =======  =========

5. Leakage
==========

Leakage over all 8 input states of the Liberty is given below in pW.

======  ====  =====  ========
Corner  Mean  Least  Greatest
======  ====  =====  ========
tt      68.5  62.3   79.4
ss      425   417    438
======  ====  =====  ========

6. Balance
==========

The independent bench ``benches/bal_csa_dcvs.sp`` walks every edge of the
input cube on the ``signoff extract`` netlist, with both slices driven
together and each output rail loaded by one input rail of a second compressor
(both of its slices) and its wire. Mismatch is the difference of the worst
rising and worst falling delay over their mean, the worse of the true and
complement output. Skew is the largest difference between the true and
complement output's delay over the edges that switch them, over the mean of
their worst rising and falling delays. The rows are those of the
specification.

=====================================  ====  ====  ==========  =============
Figure                                 tt    ss    Limit       Status
=====================================  ====  ====  ==========  =============
rise/fall mismatch of CO and CO_N (%)  39.1  36.7  at most 10  fail, pending
skew of CO against CO_N (%)            48.9  40.6  at most 10  fail, pending
=====================================  ====  ====  ==========  =============

7. Comparison with udslice_csa_static_x1 and sky130_fd_sc_hd__fa_1
==================================================================

The DCVS compressor (both slices), the static compressor and the kit's full
adder were measured by the same characteriser at the datasheet points, each on
its own ``signoff extract`` netlist, with the kit's CIN, SUM and COUT taken as
C, S and CO. Delays are the worst over edges and senses, and for the DCVS
compressor the worse of the true and complement output. Energy per transition
is the internal energy of section 4 averaged over the six input-to-output
pairs, where the two rails of a DCVS output count as one output, so that their
shares of an edge add up. Capacitance and leakage of the DCVS compressor add
both slices. The DCVS slices are timed over their input history as in section
4, the static compressor and fa_1 from an operating point. The Liberty comes
from a separate run over the whole grid, so it can differ slightly from these
columns.

=================================  ==========  =========  ========  ==========  =========  ========
Figure                             DCVS tt     static tt  fa_1 tt   DCVS ss     static ss  fa_1 ss
=================================  ==========  =========  ========  ==========  =========  ========
C to S delay, light (ps)           205         333        525       333         504        915
C to S delay, heavy (ps)           333         486        639       486         717        1062
A to CO delay, light (ps)          379         227        439       707         325        759
A to CO delay, heavy (ps)          456         344        549       806         520        915
Energy per transition, light (fJ)  48.4        13.0       13.9      45.4        10.5       11.0
Energy per transition, heavy (fJ)  49.3        12.9       13.9      44.6        10.4       11.1
Greatest input capacitance (fF)    5.74 (B_N)  8.48 (B)   7.43 (A)  5.65 (B_N)  8.37 (B)   7.25 (A)
Mean leakage (pW)                  148         218        37.0      871         1568       39.1
=================================  ==========  =========  ========  ==========  =========  ========

The DCVS compressor takes 42.54 um2 and 30 transistors, the static compressor
21.27 um2 and 28, and the kit's cell 20.02 um2 and 28. The kit's PMOS are
pfet_01v8_hvt and ours plain pfet_01v8, so the leakage is not like for like.
The pfet_01v8_hvt variants are not built yet.

8. Source of the figures
========================

The figures come from the runs and files below.

- Timing, energy, leakage, capacitance: ``make lib``,
  ``lib/udslice_tt_025C_1v80.lib`` and ``lib/udslice_ss_100C_1v60.lib``.
- Comparison: ``make compare``, ``build/char/points/CORNER/CELL/result.json``
  for tt and ss and all four cells.
- Balance and skew: ``signoff run signoff/udslice.toml`` (every check run,
  verdict OPEN), ``build/signoff/udslice/report.json`` and
  ``build/signoff/udslice/spec/values.csv``.
- Size: ``make lef``, ``lef/udslice_csa_dcvs_sum_x1.lef`` and
  ``lef/udslice_csa_dcvs_carry_x1.lef``.
- Transistors and widths:
  ``cells/udslice_csa_dcvs_carry_x1/udslice_csa_dcvs_carry_x1.cdl`` and
  ``cells/udslice_csa_dcvs_carry_x1/sizes.toml``.
- The kit's size and transistors:
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`` and
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl``.
- Layout backend: ``make gds``, ``build/report/layout_paths.csv``.

The page was written by ``python -m udslice.datasheet`` from commit d6767e6.
