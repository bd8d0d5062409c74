====================
udslice_booth_enc_x1
====================

1. Design
=========

udslice_booth_enc_x1 is the encoder of "A 110 GOPS/W 16-bit Multiplier and
Reconfigurable PLA Loop in 90-nm CMOS" (IEEE JSSC, 2006), Section IV-A and
Table I. It reads the multiplier triplet M2 M1 M0 and the multiplicand sign
Y15 and drives the one-hot selects SEL0 to SEL5 (+0, +M, +2M, -2M, -M, -0),
NEG (the S column) and E (the E column). M1 and M0 are predecoded once into Q
(00), P_N (not 11) and X_N (M1 = M0), and each select is a NOR2 of one of them
with M2 or M2_N. E is the inverted sign of the selected 17-bit row, P_N & Y15
when M2 is high and Q | !Y15 when it is low. The cell has 16 gates: four
inverters, eight NOR2, three NAND2 and one AOI22. Every device has one finger
of L = 0.15 um. The widths are 0.42 um for the select NOR2 NMOS, 0.865 um for
the select NOR2 PMOS, 0.42 um for the other NMOS, 0.42 um for the other PMOS.

2. Pins
=======

The cell has the pins below. Capacitance is the tt Liberty's mean of the
rising and falling input.

====  =========  ========================================  ================
Pin   Direction  Function or use                           Capacitance (fF)
====  =========  ========================================  ================
M2    input      multiplier bit 2i+1                       15.2
M1    input      multiplier bit 2i                         2.72
M0    input      multiplier bit 2i-1                       3.16
Y15   input      multiplicand sign                         3.66
SEL0  output     one-hot select 0 of Table I               n/a
SEL1  output     one-hot select 1 of Table I               n/a
SEL2  output     one-hot select 2 of Table I               n/a
SEL3  output     one-hot select 3 of Table I               n/a
SEL4  output     one-hot select 4 of Table I               n/a
SEL5  output     one-hot select 5 of Table I               n/a
NEG   output     S column of Table I, the row is negative  n/a
E     output     E column of Table I, sign extension       n/a
VDD   supply     power rail, top edge                      n/a
VSS   supply     ground rail, bottom edge                  n/a
VPB   body       nwell, tied by udslice_tap                n/a
VNB   body       substrate, tied by udslice_tap            n/a
====  =========  ========================================  ================

3. Frame and area
=================

The cell is three bit pitches wide and one unithd row tall, 23.46 by 2.72 um
(63.81 um2), because its PMOS network needs six diffusion strips (finding
DR-18). One encoder starts each partial-product row. It contains 60
transistors (30 nfet_01v8, 30 pfet_01v8), 1.06 um2 each. The layout was drawn
by gdstk, for the reason that the draw step recorded: "PDKMaster could not
draw it: npc rectangle (0, 0.975, 23.46, 1.345): the kit's PDKMaster
technology has no layer for npc".

4. Timing and energy
====================

The figures below are read from the Liberty at two of its grid points: light
(input slew 40 ps, load 2.5 fF) and heavy (input slew 150 ps, load 12 fF). For
each output the slowest input is given, with the worse of the rising and
falling output over both senses. A select line of a whole partial-product row
is longer than the Liberty's 30 fF, so the flow buffers it (finding DR-21).
Delays are in ps.

======  =====  =======  ========  =======  ========
Output  Point  tt from  tt delay  ss from  ss delay
======  =====  =======  ========  =======  ========
SEL0    light  M1       466       M1       712
SEL0    heavy  M1       629       M1       923
SEL1    light  M1       587       M1       921
SEL1    heavy  M1       689       M1       1065
SEL2    light  M1       264       M1       401
SEL2    heavy  M0       406       M1       606
SEL3    light  M1       466       M1       713
SEL3    heavy  M1       629       M1       924
SEL4    light  M1       587       M1       921
SEL4    heavy  M1       689       M1       1065
SEL5    light  M2       357       M2       549
SEL5    heavy  M2       479       M2       717
NEG     light  M2       336       M2       514
NEG     heavy  M2       470       M2       700
E       light  M1       490       M1       743
E       heavy  M1       804       M1       1172
======  =====  =======  ========  =======  ========

5. Leakage
==========

Leakage over all 16 input states of the Liberty is given below in pW.

======  ====  =====  ========
Corner  Mean  Least  Greatest
======  ====  =====  ========
tt      1209  1120   1280
ss      7742  7032   8323
======  ====  =====  ========

6. Source of the figures
========================

The figures come from the runs and files below.

- Timing, leakage, capacitance: ``make lib``, ``lib/udslice_tt_025C_1v80.lib``
  and ``lib/udslice_ss_100C_1v60.lib``.
- Size: ``make lef``, ``lef/udslice_booth_enc_x1.lef``.
- Transistors and widths:
  ``cells/udslice_booth_enc_x1/udslice_booth_enc_x1.cdl`` and
  ``cells/udslice_booth_enc_x1/sizes.toml``.
- Layout backend: ``make gds``, ``build/report/layout_paths.csv``.

The page was written by ``python -m udslice.datasheet`` from commit b90d151.
