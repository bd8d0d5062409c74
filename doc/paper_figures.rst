=============
Paper figures
=============

The udslice slices are those of the 16x16 radix-4 Booth multiplier of "A 110
GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" (IEEE
JSSC, 2006). The paper's figures were measured in a 90 nm process and ours in
SKY130, so most of them are compared here for reference only.

1. Partial-product bits
=======================

The model ``udslice/booth.py`` builds the partial-product matrix of an n x n
array from Table I (Section IV-A). Each of the n/2 rows holds n+1 mux outputs
and its S bit, which gives 136 mux outputs and 8 S bits for n = 16. Full sign
extension repeats each row's top bit up to column 31 (64 bits). The reduced
sign extension of Section IV-B replaces them with the E bits of Table I and
one pre-computed constant (16 bits). The model's counts are compared below
with those of Section IV-B. These counts are the only figures of the paper
used as pass marks, and the model must reproduce them.

============================  =====  =====
Figure                        Paper  Model
============================  =====  =====
Bits, full sign extension       208    208
Bits, reduced sign extension    160    160
Reduction (%)                    23   23.1
============================  =====  =====

The same command sums each matrix and compares it with a x b for every pair
of the 8x8 array, for the 25 pairings of -32768, -1, 0, 1 and 32767 and for
20,000 pairs drawn with numpy seed 1. It exits non-zero if a count differs
from the paper's or a product is wrong. Its output in the ``make booth`` step
of the ``.ci/run`` of the tree committed as b90d151 (clean clone,
2026-12-20) was:

::

   $ .venv/bin/python -m udslice.booth
   partial-product bits, 16 x 16   model  paper
     full sign extension             208    208
     reduced sign extension          160    160
     reduction (%)                  23.1     23

   products                          scheme     tried  wrong
     8 x 8, every pair               full       65536      0
     8 x 8, every pair               reduced    65536      0
     16 x 16, extremes               full          25      0
     16 x 16, extremes               reduced       25      0
     16 x 16, random, numpy seed 1   full       20000      0
     16 x 16, random, numpy seed 1   reduced    20000      0

   udslice.booth: pass

2. Booth select
===============

Section IV-A of the paper selects each partial-product bit with a one-hot
6:1 transmission-gate mux, so the critical path of the mux is two gate
stages and no XOR stage complements the multiple. ``udslice_booth_mux6_x1``
keeps that structure: a select edge passes the select inverter and the
transmission gate, and a data edge the gate alone. The conventional rival
is a two-level tree of the kit's mux2_1 (TWO picks Y or YP on both rails,
NEG the true or complement result), which passes +-Y and +-YP only. The
figures below come from the ``.ci/run`` of the tree committed as b90d151 on
a clean clone on 2026-12-20 (``make compare``, tt, 40 ps input slew and
2.5 fF load), each circuit measured by the same characteriser on its own
``signoff extract`` netlist.

========================================  =====  =======  ====================
Figure                                    mux6   mux2_1   two-level mux2_1 tree
========================================  =====  =======  ====================
Gate stages, select to output, worst      2      3        5
Gate stages, data to output               1      2        4
Select to output delay, worst (ps)        93.4   316      608
Data to output delay, worst (ps)          66.6   297      589
========================================  =====  =======  ====================

The stages of mux2_1 were counted from its schematic in the kit's CDL (a
select inverter, the mux stage and the output inverter), and the tree's
worst select (TWO) passes both levels. The paper gives the stage count, not
a delay, so the stage count is the figure compared here, and ours matches
it. Every input of the
characteriser is an ideal ramp, so the mux's data delay leaves out its data
driver, which also carries PP's load through the open gate (finding DR-19 in
``doc/design_review.rst``). The same run's ``make table1`` simulated the
extracted encoder driving the extracted mux for all 64 vectors of Table I
(every triplet, both values of Y15 and every Y, YP pair) at tt and at ss, and
all 128 matched. The paper's 15 % power reduction of the one-hot scheme was
measured on its whole 90 nm multiplier and is not compared, because no
multiplier is built here.

3. Write-port flip-flop
=======================

Section V of the paper writes master and slave like the write port of a
register file (Fig. 12). Each latch is a pair of cross-coupled inverters
that the clock never interrupts, and a stack of two NMOS writes it from each
side, so the clock drives six transistors only. The paper measures this
flop against a fully interrupted master-slave pass-gate flip-flop optimized
for the same performance. The write-port flop saves clock power, but every
data edge must overpower a keeper, so its data power is higher.
``udslice_wpff_x1`` keeps that structure with the same six clocked devices
(a local CLK_N inverter and four stack NMOS). The conventional rival here is
the kit's ``sky130_fd_sc_hd__dfxtp_1``, a transmission-gate master-slave
flip-flop with clocked keepers, whose clock drives 12 transistors (two local
inverters, the pass gates and the clocked keepers).

The energies below come from the ``make wpff_energy`` step of the
``.ci/run`` of the tree committed as 275dba3 on a clean clone on 2026-12-20.
``benches/wpff_energy.py`` clocked each flop on its own ``signoff extract``
netlist for 40 cycles of 4 ns, with D toggled in a fixed random choice of
cycles (seed 7) and Q loaded by input A of a static compressor and 0.21 fF
of met2. Energy per cycle is the flop's own supply plus what ideal CMOS
drivers of CLK and D draw to charge their pins. Values are in fJ per cycle.

========  ==========  ==========  ==========  ==========
Activity  udslice tt  dfxtp_1 tt  udslice ss  dfxtp_1 ss
========  ==========  ==========  ==========  ==========
0         31.8        48.4        25.2        38.3
0.1       43.5        53.6        35.3        42.5
0.5       90.1        74.4        75.7        58.8
========  ==========  ==========  ==========  ==========

The paper's figures are set beside ours below. A reduction is how much less
the write-port flop draws than its rival, in % of the rival's. The
break-even is the data activity above which the write-port flop draws more,
as the paper states it, and for ours found by straight interpolation
between the measured activities.

=============================  =====  =======  =======
Figure                         Paper  Ours tt  Ours ss
=============================  =====  =======  =======
Reduction at activity 0 (%)    24     34.3     34.3
Reduction at activity 0.1 (%)  13     18.8     16.8
Reduction at activity 0.5 (%)  n/a    -21.2    -28.6
Break-even activity            0.55   0.26     0.22
=============================  =====  =======  =======

These figures are compared for reference only and are no pass marks. The
paper's 24 % is the clock power at zero data activity and its 13 % the
whole flop's power at activity 0.1, both measured in 90 nm against a
pass-gate flop of the same performance. Its text gives no figure at
activity 0.5, only that the write-port flop draws up to 4 % more above the
break-even. Ours is set against dfxtp_1 as the kit sizes it, which is not
matched to our flop's performance: dfxtp_1 has the shorter setup and the
longer clock to Q (section 8 of ``doc/datasheets/udslice_wpff_x1.rst``).

Ours saves more than the paper's flop at zero activity, where dfxtp_1 draws
41.7 of its 48.4 fJ at tt from its own supply, in its local clock inverters
and the nodes that they switch. It breaks even at a much lower activity,
because each data toggle costs it about 117 fJ at tt against about 52 fJ
for dfxtp_1 (the slope between activity 0 and 0.5), the contention that
Section V describes.
