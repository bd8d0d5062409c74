===============
udslice_wpff_x1
===============

1. Design
=========

udslice_wpff_x1 is the rising-edge write-port master-slave flip-flop of "A 110
GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" (IEEE
JSSC, 2006), Section V and Fig. 12. Master and slave are each a pair of
cross-coupled inverters, written from both sides by a stack of two NMOS, as
the write port of a register file is. The clock device of each stack sits next
to the storage node and the data device on VSS. The master's stacks take D and
D_N from a local inverter and are clocked by CLK_N from a second local
inverter, so M follows D while CLK is low. The slave's stacks take M and M_N
and are clocked by CLK, so S follows M while CLK is high. Output inverters on
S_N and S drive Q and Q_N, so the outputs' load never sits on a storage node
(finding DR-13). No storage loop is opened by the clock, so the clock drives
six gates only: the local inverter and the four NMOS of the stacks.

A write is a fight. The stack pulls one storage node down while that node's
keeper PMOS, still driven by the other node at its old level, holds it up. The
write takes hold once the node falls below the trip of the inverter that reads
it, which then flips the other node and releases the keeper. The stack must
therefore win against the keeper by a margin (section 5). The slave's stacks
are 0.65 um against a keeper PMOS of 0.6 um. A wider keeper evens the rise and
fall of Q but eats the margin. Every device has one finger of L = 0.15 um. The
widths are 0.42 um for the clock inverter NMOS, 0.42 um for the clock inverter
PMOS, 0.42 um for the data inverter NMOS, 0.42 um for the data inverter PMOS,
0.65 um for the master stacks, 0.42 um for the master keeper NMOS, 0.42 um for
the master keeper PMOS, 0.65 um for the slave stacks, 0.42 um for the slave
keeper NMOS, 0.6 um for the slave keeper PMOS, 0.65 um for the output NMOS,
0.42 um for the output PMOS.

2. Pins
=======

The cell has the pins below. Capacitance is the tt Liberty's mean of the
rising and falling input.

===  =========  ========================================  ================
Pin  Direction  Function or use                           Capacitance (fF)
===  =========  ========================================  ================
D    input      data, captured on the rising edge of CLK  3.99
CLK  input      clock, rising edge                        5.20
Q    output     stored bit                                n/a
Q_N  output     complement of Q                           n/a
VDD  supply     power rail, top edge                      n/a
VSS  supply     ground rail, bottom edge                  n/a
VPB  body       nwell, tied by udslice_tap                n/a
VNB  body       substrate, tied by udslice_tap            n/a
===  =========  ========================================  ================

3. Frame and area
=================

The cell is two bit pitches wide and one unithd row tall, 15.64 by 2.72 um
(42.54 um2), because its 16 NMOS gates need as many poly pads in the frame's
one contact row (finding DR-35). Six diffusion strips run left to right: the
clock and data inverters, the master stacks (NMOS only), the master keepers,
the slave stacks (NMOS only), the slave keepers and the output inverters. A
register row therefore takes two rows of flops, odd and even bits, with a tap
after every flop. CLK and D are met2 pins, and Q and Q_N li1 bars on met2
tracks. The cell contains 24 transistors (16 nfet_01v8, 8 pfet_01v8). The
layout was drawn by gdstk, for the reason that the draw step recorded:
"PDKMaster could not draw it: npc rectangle (0, 0.975, 15.64, 1.345): the
kit's PDKMaster technology has no layer for npc".

4. Timing
=========

The figures below are read from the Liberty at two of its grid points: light
(input slew 40 ps, load 2.5 fF) and heavy (input slew 150 ps, load 12 fF).
Delay and output slew are the worse of the rising and falling output. Delays
and slews are in ps.

==========  =====  ========  =======  ========  =======
Arc         Point  tt delay  tt slew  ss delay  ss slew
==========  =====  ========  =======  ========  =======
CLK to Q    light  262       97.6     449       150
CLK to Q    heavy  385       260      600       364
CLK to Q_N  light  261       95.7     449       148
CLK to Q_N  heavy  370       260      571       364
==========  =====  ========  =======  ========  =======

Setup, hold and minimum pulse width are read at the same points' input slew,
which both CLK and D take, with each output at 2.5 fF. Setup and hold are the
bounds at which the flop still captures with every output's delay from CLK at
most 10% over its delay with the data long settled. A negative hold lets D
change before the clock edge. Figures are in ps.

=====================  =====  =====  =====
Constraint             Point  tt     ss
=====================  =====  =====  =====
Setup, D rising        light  246    409
Setup, D rising        heavy  225    395
Setup, D falling       light  335    521
Setup, D falling       heavy  321    518
Hold, D rising         light  -4.69  -7.71
Hold, D rising         heavy  -46.1  -21.5
Hold, D falling        light  -69.3  -103
Hold, D falling        heavy  -116   -124
Pulse width, CLK high  light  186    330
Pulse width, CLK high  heavy  280    426
Pulse width, CLK low   light  365    564
Pulse width, CLK low   heavy  351    561
=====================  =====  =====  =====

5. Write margin
===============

``make margin`` holds each storage node written against its keeper at DC, with
the other node at its old level and the latch's clock device on, and sweeps
the input of the inverter that reads it for its trip. The margin is the trip
less the written level and must be at least 0.15 V. It is taken at ss (1.60 V,
100 C) and in the kit's fs section at 1.60 V and 100 C, whose NMOS is slower
and PMOS faster than at tt, so the stack is weakest against its keeper there
(finding DR-36). The writes below are of the netlist named in section 9.
Levels are in V.

====  ======  =======  =====  ======  ======
Node  Corner  Written  Trip   Margin  Status
====  ======  =======  =====  ======  ======
M     ss      0.250    0.793  0.542   pass
M_N   ss      0.250    0.793  0.542   pass
S     ss      0.412    0.823  0.411   pass
S_N   ss      0.412    0.823  0.411   pass
M     fs      0.420    0.897  0.477   pass
M_N   fs      0.420    0.897  0.477   pass
S     fs      0.730    0.917  0.186   pass
S_N   fs      0.730    0.917  0.186   pass
====  ======  =======  =====  ======  ======

6. Leakage
==========

Leakage over all 8 input states of the Liberty is given below in pW.

======  ====  =====  ========
Corner  Mean  Least  Greatest
======  ====  =====  ========
tt      261   237    284
ss      1840  1647   2034
======  ====  =====  ========

7. Balance
==========

The independent bench ``benches/bal_wpff.sp`` walks a capture of each level on
the ``signoff extract`` netlist, with each output loaded by input A of a
static compressor and one slice height of met2. Mismatch is the difference of
the rising and falling delay from CLK over their mean, the worse of Q and Q_N.
Skew is the larger difference between Q and Q_N over the two captures, over
the mean of the four delays. The rows are those of the specification.

===================================================  ====  ====  ==========  =============
Figure                                               tt    ss    Limit       Status
===================================================  ====  ====  ==========  =============
CLK to Q rise/fall mismatch, worse of Q and Q_N (%)  10.7  12.1  at most 10  fail, pending
skew between Q and Q_N (%)                           11.6  11.6  at most 10  fail, pending
===================================================  ====  ====  ==========  =============

8. Comparison with sky130_fd_sc_hd__dfxtp_1
===========================================

sky130_fd_sc_hd__dfxtp_1 is the kit's transmission-gate master-slave
flip-flop. Both flops were measured by the same characteriser at the datasheet
points, each on its own ``signoff extract`` netlist, with only Q compared,
because the kit's flop has no Q_N. Delays are the worse of the rising and
falling Q, and setup and hold the worse of the two D edges. The Liberty comes
from a separate run over the whole grid, so it can differ slightly from the
udslice columns.

===============================  ==========  ==========  ==========  ==========
Figure                           udslice tt  dfxtp_1 tt  udslice ss  dfxtp_1 ss
===============================  ==========  ==========  ==========  ==========
CLK to Q delay, light (ps)       261         310         447         517
CLK to Q delay, heavy (ps)       385         411         600         640
Setup, worse D edge, light (ps)  335         115         521         215
Setup, worse D edge, heavy (ps)  321         132         518         217
Hold, worse D edge, light (ps)   -4.69       -32.9       -7.71       -52.1
Hold, worse D edge, heavy (ps)   -46.1       -43.4       -21.5       -66.6
CLK capacitance (fF)             5.20        2.04        5.13        1.99
Mean leakage (pW)                261         59.0        1840        62.5
===============================  ==========  ==========  ==========  ==========

The flop takes 42.54 um2 and 24 transistors, and the kit's 20.02 um2 and 24 (8
nfet_01v8, 12 pfet_01v8_hvt, 4 special_nfet_01v8), so ours is 2.12 times as
large. The kit's PMOS are pfet_01v8_hvt and ours plain pfet_01v8, so the
leakage is not like for like.

The energy bench ``benches/wpff_energy.py`` clocks each flop on its own
``signoff extract`` netlist for 40 cycles of 4 ns, with D toggled in a fixed
random choice of cycles at each data activity (toggles per cycle). The load is
udslice_csa_static_x1 input A and 0.21 fF of met2 on Q. Energy per cycle is
the flop's own supply plus what ideal CMOS drivers of CLK and D would draw to
charge their pins, so a heavier clock pin counts against its flop. Energies
are in fJ per cycle. The reduction is how much less ours draws in % of
dfxtp_1's, and a negative reduction means that ours draws more.

========  ==========  ==========  ============  ==========  ==========  ============
Activity  tt udslice  tt dfxtp_1  tt reduction  ss udslice  ss dfxtp_1  ss reduction
========  ==========  ==========  ============  ==========  ==========  ============
0         31.8        48.4        34.3          25.2        38.3        34.3
0.1       43.5        53.6        18.8          35.3        42.5        16.8
0.5       90.1        74.4        -21.2         75.7        58.8        -28.6
========  ==========  ==========  ============  ==========  ==========  ============

By straight interpolation between the measured activities, both flops draw the
same at an activity of 0.26 at tt and 0.22 at ss.

9. Source of the figures
========================

The figures come from the runs and files below.

- Timing, constraints, leakage, capacitance: ``make lib``,
  ``lib/udslice_tt_025C_1v80.lib`` and ``lib/udslice_ss_100C_1v60.lib``.
- Write margin: ``make margin``, ``build/margin/margin.json``, of
  ``build/extracted/udslice_wpff_x1.spice``.
- Comparison: ``make compare``, ``build/char/points/CORNER/CELL/result.json``
  for tt and ss and both flops.
- Energy per cycle: ``make wpff_energy`` (``benches/wpff_energy.py``),
  ``build/energy/wpff_energy.json``.
- Balance: ``signoff run signoff/udslice.toml`` (every check run, verdict
  OPEN), ``build/signoff/udslice/report.json`` and
  ``build/signoff/udslice/spec/values.csv``.
- Size: ``make lef``, ``lef/udslice_wpff_x1.lef``.
- Transistors and widths: ``cells/udslice_wpff_x1/udslice_wpff_x1.cdl`` and
  ``cells/udslice_wpff_x1/sizes.toml``.
- The kit's size and transistors:
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`` and
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl``.
- Layout backend: ``make gds``, ``build/report/layout_paths.csv``.

The page was written by ``python -m udslice.datasheet`` from commit 275dba3.
