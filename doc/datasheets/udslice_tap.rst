===========
udslice_tap
===========

1. Design
=========

udslice_tap ties the nwell to VDD and the substrate to VSS. The udslice slices
are tapless like the kit's hd cells, so a tap closes both ends of every row of
slices, and a wide array adds a tap column at the same x in every row. The
kit's latch-up rule (LU.2, LU.3) needs every diffusion within 15 um of a tap.
A tap column after every second bit column meets it, because the farthest
diffusion is then 7.82 um away. The cell keeps met1 between the rails, met2
and met3 free, so the wires between slices pass over it, and it carries the
kit's full hvtp extent, so it abuts the kit's cells.

2. Pins
=======

The cell has the pins below. Its bodies are tied inside it, so they are not
pins.

===  =========  ==================================  ================
Pin  Direction  Function or use                     Capacitance (fF)
===  =========  ==================================  ================
VDD  supply     power rail, tied to the nwell       n/a
VSS  supply     ground rail, tied to the substrate  n/a
===  =========  ==================================  ================

3. Size and layout
==================

The cell is 2 unithd sites wide and one row tall, 0.92 by 2.72 um (2.50 um2).
The layout was drawn by gdstk, for the reason that the draw step recorded:
"PDKMaster could not draw it: tap rectangle (0.21, 0.315, 0.71, 0.78): the kit
writes tap as difftap on 65/20, rules/frame.toml has 65/44".

4. Well tie bench
=================

The bench ``benches/tap_tie.sp`` places a compressor midway between two tap
columns and draws current out of its nwell. Magic extracts the tap's ntap as a
wire with no well node, so the bench models the well path from the kit's nwell
sheet resistance, and a tie missing from the layout would not change the
figure. The row below is that of the specification.

==========================================================  ===  ===  ===========  ======
Figure                                                      tt   ss   Limit        Status
==========================================================  ===  ===  ===========  ======
nwell drop at 100 uA drawn midway between tap columns (mV)  231  231  at most 300  pass
==========================================================  ===  ===  ===========  ======

5. Source of the figures
========================

The figures come from the runs and files below.

- Pins: ``make lib``, ``lib/udslice_tt_025C_1v80.lib`` and
  ``lib/udslice_ss_100C_1v60.lib``.
- Well tie bench: ``signoff run signoff/udslice.toml`` (every check run,
  verdict OPEN), ``build/signoff/udslice/report.json`` and
  ``build/signoff/udslice/spec/values.csv``.
- Size: ``make lef``, ``lef/udslice_tap.lef``.
- Layout backend: ``make gds``, ``build/report/layout_paths.csv``.

The page was written by ``python -m udslice.datasheet`` from commit 54c033c.
