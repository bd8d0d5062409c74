=====================
udslice_booth_mux6_x1
=====================

1. Design
=========

udslice_booth_mux6_x1 is the one-hot 6:1 transmission-gate select of "A 110
GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" (IEEE
JSSC, 2006), Section IV-A and Table I. Exactly one of SEL0 to SEL5 is high,
and it passes 0, Y, YP, YP_N, Y_N or 1 onto PP, where Y is multiplicand bit j
and YP bit j-1, each on both rails. Only the selects cross a row, so each mux
inverts them for the PMOS of its gates. From a select edge to PP the path is
two gate stages, the select inverter and the gate. Every device has one finger
of L = 0.15 um. The widths are 0.42 um for the transmission gate NMOS, 0.84 um
for the transmission gate PMOS, 0.42 um for the select inverter NMOS, 0.42 um
for the select inverter PMOS.

2. Pins
=======

The cell has the pins below. Capacitance is the tt Liberty's mean of the
rising and falling input. Exactly one select must be high and each pair of
data rails complementary. A select edge is always one select rising as another
falls. A data pin's capacitance is taken with its gate on and the least load
of the grid on PP, so a data rail also carries PP's load through every open
gate, which the Liberty does not hold (finding DR-19).

====  =========  =====================================  ================
Pin   Direction  Function or use                        Capacitance (fF)
====  =========  =====================================  ================
SEL0  input      select 0, one-hot, passes 0            7.14
SEL1  input      select 1, one-hot, passes Y            6.29
SEL2  input      select 2, one-hot, passes YP           7.27
SEL3  input      select 3, one-hot, passes YP_N         7.53
SEL4  input      select 4, one-hot, passes Y_N          6.11
SEL5  input      select 5, one-hot, passes 1            5.54
Y     input      multiplicand bit j, true rail          8.37
Y_N   input      multiplicand bit j, complement rail    8.34
YP    input      multiplicand bit j-1, true rail        8.38
YP_N  input      multiplicand bit j-1, complement rail  8.41
PP    output     partial-product bit j                  n/a
VDD   supply     power rail, top edge                   n/a
VSS   supply     ground rail, bottom edge               n/a
VPB   body       nwell, tied by udslice_tap             n/a
VNB   body       substrate, tied by udslice_tap         n/a
====  =========  =====================================  ================

3. Frame and area
=================

The cell is two bit pitches wide and one unithd row tall, 15.64 by 2.72 um
(42.54 um2), because its 24 devices need six diffusion strips per band
(finding DR-17). A partial-product row therefore takes two rows of muxes, even
and odd bits, with a tap after every mux. The selects run on met1 and met3
across the whole cell, so abutted muxes share them, and two muxes of different
select groups must never abut. The data pins and PP are met2 shapes inside the
cell. It contains 24 transistors (12 nfet_01v8, 12 pfet_01v8). The layout was
drawn by gdstk, for the reason that the draw step recorded: "PDKMaster could
not draw it: npc rectangle (0, 0.975, 15.64, 1.345): the kit's PDKMaster
technology has no layer for npc".

4. Timing and energy
====================

The figures below are read from the Liberty at two of its grid points: light
(input slew 40 ps, load 2.5 fF) and heavy (input slew 150 ps, load 12 fF).
Delay is the worse of the rising and falling PP over both senses of an arc,
and energy the mean internal energy of the rising and falling PP. Energy
counts the supply only. Where a gate joins PP to a data rail, that rail's
driver charges PP and the supply's share can be negative (finding DR-20).
Delays are in ps and energies in fJ.

==========  =====  ========  =========  ========  =========
Arc         Point  tt delay  tt energy  ss delay  ss energy
==========  =====  ========  =========  ========  =========
SEL0 to PP  light  89.6      7.67       140       6.41
SEL0 to PP  heavy  169       7.56       246       6.13
SEL1 to PP  light  92.4      7.60       144       6.41
SEL1 to PP  heavy  172       7.58       250       6.14
SEL2 to PP  light  93.4      7.68       145       6.41
SEL2 to PP  heavy  173       7.58       251       6.15
SEL3 to PP  light  92.9      7.64       145       6.43
SEL3 to PP  heavy  173       7.61       251       6.17
SEL4 to PP  light  93.4      17.7       145       14.9
SEL4 to PP  heavy  173       17.9       251       14.6
SEL5 to PP  light  93.2      28.6       145       24.2
SEL5 to PP  heavy  173       28.8       251       23.7
Y to PP     light  66.5      -0.00240   103       -0.00643
Y to PP     heavy  133       -0.00357   188       -0.00139
YP to PP    light  66.6      -0.00232   103       -0.00614
YP to PP    heavy  133       -0.00349   188       -0.00143
==========  =====  ========  =========  ========  =========

5. Leakage
==========

Leakage over all 24 input states of the Liberty is given below in pW.

======  ====  =====  ========
Corner  Mean  Least  Greatest
======  ====  =====  ========
tt      458   62.4   1215
ss      2489  243    6942
======  ====  =====  ========

6. Balance
==========

The independent bench ``benches/bal_booth_mux6.sp`` walks every ordered pair
of selects and two data edges under each data select on the ``signoff
extract`` netlist, with the selects and data rails ideal 60 ps ramps (20 % to
80 %) and PP into input A of a compressor with 0.21 fF of met2. Mismatch is
the difference of the worst rising and worst falling delay over their mean.
The rows are those of the specification.

======================================================  ====  =====  ==========  =====================
Figure                                                  tt    ss     Limit       Status
======================================================  ====  =====  ==========  =====================
rise/fall mismatch of PP over every selected input (%)  5.00  0.167  at most 10  pass with ideal rails
======================================================  ====  =====  ==========  =====================

With each data rail driven by a sky130_fd_sc_hd__inv_1, as in the routed
block, the PP mismatch misses the 10 % target at tt and ss, because PP rises
through the driver's PMOS and falls through its NMOS.

7. Comparison with sky130_fd_sc_hd__mux2_1 and a two-level mux2_1 tree
======================================================================

The mux, the kit's sky130_fd_sc_hd__mux2_1 and a tree of three mux2_1 in two
levels (``benches/mux2_1_tree.sp``: TWO picks Y or YP on both rails, NEG the
true or the complement result) were measured by the same characteriser at the
datasheet points, each on its own ``signoff extract`` netlist. The tree
selects +-Y and +-YP as the conventional scheme does, and the +0 and -0 rows
would need one gate more, which is not counted. Delays are the worst over the
data inputs or over the select inputs, edges and senses. The mux's select
edges move two selects at once. Every input is an ideal ramp, so the mux's
data delay leaves out its driver, which also carries PP's load through the
open gate (finding DR-19), where mux2_1 drives its output from its own stage.
Energy is not compared, because the mux's data path draws its energy from the
data rails, which the supply figure of section 4 does not hold.

==================================  ===========  =========  ==========  ===========  =========  ==========
Figure                              mux6 tt      mux2_1 tt  tree tt     mux6 ss      mux2_1 ss  tree ss
==================================  ===========  =========  ==========  ===========  =========  ==========
Data to output delay, light (ps)    66.6         297        589         103          512        1027
Data to output delay, heavy (ps)    133          398        691         188          649        1164
Select to output delay, light (ps)  93.4         316        608         145          545        1059
Select to output delay, heavy (ps)  173          416        708         251          686        1200
Greatest input capacitance (fF)     11.8 (YP_N)  3.75 (S)   7.50 (TWO)  12.3 (YP_N)  3.66 (S)   7.32 (TWO)
Mean leakage (pW)                   458          22.0       67.3        2489         23.7       73.4
==================================  ===========  =========  ==========  ===========  =========  ==========

The mux takes 42.54 um2 and 24 transistors, mux2_1 11.26 um2 and 12, and the
tree three times that, 33.78 um2 and 36. The kit's PMOS are pfet_01v8_hvt and
ours plain pfet_01v8, so the leakage is not like for like.

8. Source of the figures
========================

The figures come from the runs and files below.

- Timing, energy, leakage, capacitance: ``make lib``,
  ``lib/udslice_tt_025C_1v80.lib`` and ``lib/udslice_ss_100C_1v60.lib``.
- Comparison: ``make compare``, ``build/char/points/CORNER/CELL/result.json``
  for tt and ss and all three circuits, and ``benches/mux2_1_tree.sp``.
- Balance: ``signoff run signoff/udslice.toml`` (every check run, verdict
  OPEN), ``build/signoff/udslice/report.json`` and
  ``build/signoff/udslice/spec/values.csv``.
- Size: ``make lef``, ``lef/udslice_booth_mux6_x1.lef``.
- Transistors and widths:
  ``cells/udslice_booth_mux6_x1/udslice_booth_mux6_x1.cdl`` and
  ``cells/udslice_booth_mux6_x1/sizes.toml``.
- The kit's size and transistors:
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`` and
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl``.
- Layout backend: ``make gds``, ``build/report/layout_paths.csv``.

The page was written by ``python -m udslice.datasheet`` from commit 81bb1e8.
