=============
Design review
=============

The plan was reviewed once, before any design work started. Every finding
was shown with a worked failing case, checked against the kit and the tools
installed on the machine, and fixed in the plan. This table keeps the
result, with the test or run that covers each finding. Where that test is
not written yet, the row says so. The finding made while the first cells
were drawn follows in section 2, and those of the second review, of the
frame change and the next parts, in section 3.

1. Findings
===========

The findings are listed below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - DR-01
     - high
     - Each ngspice process spends 9 to 12 s loading the whole combined
       library, which takes CI to 66 to 71 minutes against its 60 and a
       tuner evaluation to 20 s against its 15 s cap.
     - Every ngspice run loads only the FET sections of the same combined
       library (0.3 s), and the characteriser runs one process per cell and
       corner. The budget table holds the measured costs.
     - ``tests/test_char.py::test_fet_sections_match_whole_library``
       runs one edge of a test inverter on both model sets and demands the
       same delay within 0.2 %. The characteriser prints its transient
       count and time for each cell and corner, and ``make`` prints the
       time of each step, in every CI run.
   * - DR-02
     - high
     - Under a met4 strap the grid's via stack lands met2 within 0.185 um
       and met3 within 0.165 um of the rail centre, so a slice with met3 on
       the track at y = 0.34 or met2 across the rail band shorts to a rail.
     - In-slice met2 and met3 stay out of a keep-out band about each rail,
       derived in the rule table from the grid landings and the kit's
       spacing. In-slice met3 uses only y = 1.02 and 1.70, and the wires
       between slices are drawn by the tiler or the router.
     - ``tests/test_frame.py`` checks the keep-out derivation and that the
       in-slice met3 tracks clear it. The routed block of ``block/`` places
       one compressor under a VSS and one under a VDD met4 strap,
       ``block/under_strap.py`` fails the build unless a strap crosses a
       compressor in the final DEF, and signoff ``routed`` runs DRC and LVS
       of the block in every CI run. A DCVS sum slice sits under a VDD and a
       DCVS carry slice under a VSS strap, and the check demands a crossed
       instance of each slice kind.
   * - DR-03
     - high
     - A Booth mux row needs twelve select lines (SEL0 to SEL5 and their
       complements) across every slice, against six free met1 tracks and two
       in-slice met3 tracks.
     - Only SEL0 to SEL5 are distributed and each mux inverts them locally
       (24 transistors). The select tracks are assigned in the rule table.
       The mux takes two bit pitches (DR-17), the area of the plan's
       two-slice fallback.
     - ``tests/test_frame.py`` checks the track assignment (six selects on
       distinct free met1 and in-slice met3 tracks), and
       ``tests/test_recipes_mux6.py`` that the mux draws each select across
       the whole cell on its track. Signoff ``drc``, ``lvs``, ``lef`` and
       ``abutment`` run the mux and the row of four muxes
       ``udslice_booth_mux6_row4``, whose LVS sees the selects joined by
       abutment, in every CI run. Not built: the tiled partial-product rows
       (DR-25).
   * - DR-04
     - high
     - Signoff logic drives every input vector, so the mux with SEL0 = SEL5
       = 1 sits near mid-rail, the column without Verilog stops the check,
       and a wrong carry or sum rule in the tiler passes LVS because layout
       and schematic share its list.
     - The mux and the DCVS cells state their ``legal`` inputs. The column
       gets a structural Verilog model written from the paper's connection
       rule, not generated from the tiler's list.
     - Signoff ``logic`` runs both DCVS slices, the stacked pair, the mux
       (exactly one select high, each data pair complementary) and the row
       of four muxes with their ``legal`` inputs at tt and ss in every CI
       run, and the planted ``dcvs_rail_cross`` and ``booth_sel0_sel1_swap``
       fail it. Not written yet: ``logic`` on the column.
   * - DR-05
     - high
     - With rhobeg = 1.0 on widths in um, COBYLA's second evaluation asks
       for a 1.55 um NMOS against the frame's 0.65 um, the recipe raises and
       the 10-evaluation CI tune dies.
     - The optimiser works on normalised variables in [0, 1] over the
       frame's range with rhobeg = 0.1. Points outside are clipped and
       penalised, and a failed draw, extraction or simulation returns a
       logged penalty instead of an exception.
     - Not written yet: tests that start the loop at each bound, and that
       resume from a log whose best point lies on a bound.
   * - DR-06
     - high
     - At ss (1.60 V, 100 C) the write-port flip-flop with a 0.65 um
       two-NMOS stack and a 0.90 um keeper leaves the written node at
       0.87 V, above the 0.85 V trip of its reader, so it never writes.
     - The loop carries a write-margin constraint at ss (the node 0.15 V
       past the reader's trip, from a DC run in the same session), and the
       keeper group is bounded against the stack group.
     - ``tests/test_margin.py`` reports a 0.65 um stack against a 0.90 um
       keeper at ss as a write failure of both nodes of that latch, and
       ``make margin`` prints every write of the flip-flop at ss and in the
       fs section in every CI run (DR-36). Not written yet: the loop's
       write-margin constraint.
   * - DR-07
     - medium
     - The loop measured its own Magic extraction while the bench ran on
       the ``signoff extract`` netlist, and the two differ by more than 5 %,
       so a 3 % agreement test can fail on a clean copy.
     - Every evaluation extracts with ``signoff extract`` (``-D`` for the
       paths, ``--to`` and ``--out`` per folder), so loop, bench and signoff
       see one netlist. The unbalanced point is drawn and extracted the
       same way.
     - Not written yet: the loop-versus-bench test at the tuned and the
       unbalanced point of each tuned cell.
   * - DR-08
     - medium
     - With ``signoff/pending`` locked, a DCVS cell that tunes to 12 %
       cannot be listed, and CI goes red although the 10 % target allows
       listed misses.
     - The locked list authorises the target misses
       (``udslice:spec:*_mismatch``, and ``udslice:spec:*_skew`` with the
       first differential cell), narrowed to the cells that miss. A cell's
       spec rows are locked when its work is filed.
     - ``signoff lock`` passes with the mismatch row on the locked list, and
       CI prints the pending list through ``make test``.
   * - DR-09
     - medium
     - A recipe patch has no effect without a redraw, and the extraction in
       ``make`` stops on the very LVS error that the fault plants, so
       signoff counts the failed build as no catch.
     - A fault's build is ``make gds``, which draws only. The cut fails
       ``lvs``, the crossed rail and the SEL swap fail ``logic``, and the
       Table I check is its own command entry.
     - Signoff ``faults`` plants ``csa_inner_node_cut``, built by ``make gds``,
       which ``lvs`` catches, and ``dcvs_rail_cross`` and
       ``booth_sel0_sel1_swap``, built by ``make gds cdl`` because they
       cross nets in the schematic too, which ``logic`` catches, in the
       whole ``signoff run`` of ``make test``. The SEL swap is planted a
       second time with ``make table1`` as its command, which prints
       "vectors differ from Table I". Not written yet: the two faults of the
       loop (``loop_rise_fall_swap``, ``loop_skew_sign``).
   * - DR-10
     - medium
     - An ``_hvt`` slice with hvtp only over its PMOS band (to y = 2.485),
       in a row under a flipped kit cell (hvtp from y = 2.72), leaves
       0.235 um against the 0.38 um of hvtp.2.
     - hvtp is drawn from y = 1.25 to 2.72 over the whole cell width, the
       kit's extent.
     - ``tests/test_frame.py`` checks that extent in the rule table. Not
       written yet: signoff ``abutment`` with the ``_hvt`` variants, which
       pairs them with kit cells.
   * - DR-11
     - medium
     - A tap at least every 14 um puts a tap between every two slices
       (15.64 um), and a tap with only rail pins cuts the carries and
       selects of a row, which fails LVS of an array.
     - Every diffusion lies within 15 um of a tap (LU.2, LU.3), with a tap
       column after every second bit column at the same x in every row. The
       tap cell keeps the signal tracks free, so the tiler's wires pass over
       it.
     - The tap cell ``udslice_tap`` is in the library, and
       ``tests/test_frame.py`` checks the tap rule in the rule table
       (7.82 um at worst). Not written yet: the tiled column and wider
       arrays through signoff ``drc`` and ``lvs``.

2. Findings during layout
=========================

The findings below were made by signoff on drawn cells. DR-12 came from
``abutment`` on the first compressor and changes the frame. DR-16 came from
``routed`` on the block with the DCVS slices, and follows the plan's rule
that a tap closes both ends of every row of slices.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-12
     - high
     - Every kit hd cell carries hvtp from y = 1.25 to its VDD edge. A slice
       with plain pfet_01v8 and no hvtp, placed between kit cells so that
       two kit cells meet only at a corner across the shared VDD rail,
       leaves their hvtp touching at a point, which fails hvtp.1 and hvtp.2
       (KLayout). Squares of hvtp on the slice's corners instead leave
       necks of 0.27 um against the kit's edges.
     - A slice without hvt PMOS draws a full-width hvtp strip centred on the
       VDD rail (y = 2.53 to 2.91, overhanging both edges by 0.19 as the
       nwell does) and a tab at each end down to y = 2.34, so it meets the
       kit's hvtp over 0.38 um. The strip keeps hvtp.4 (0.18 um) to the
       PMOS gates, so the PMOS band of such slices ends at y = 2.35 (0.865
       um per finger). The ``_hvt`` variants keep the band to y = 2.485.
       The tap cell carries the kit's full hvtp extent.
     - Signoff ``abutment`` (every pair and flip of the row cells with each
       other and with kit cells) and ``drc`` in the whole ``signoff run`` of
       ``make test``, on the static compressor, both DCVS slices and the
       stacked DCVS pair ``udslice_csa_dcvs_x1``.
   * - DR-16
     - high
     - The hvtp end tab of DR-12 is 0.24 um wide on the static compressor
       and 0.265 um on the DCVS sum slice, narrower than hvtp.1 (0.38 um),
       and is legal only where a neighbour's hvtp continues it. In the routed block the placer put a
       static compressor at the right end of a row with nothing beyond, and
       KLayout reported hvtp.1 there. The stacked DCVS pair with a tap on
       one side only failed the same way.
     - ``udslice_tap`` is the flow's endcap as well as its tap cell
       (``block/tapcell.tcl``), so both ends of every row are taps, and the
       stacked pair has a tap at both ends of each row. No slice may end a
       row.
     - Signoff ``routed`` (DRC of the block) and ``drc`` of
       ``udslice_csa_dcvs_x1`` in the whole ``signoff run`` of ``make test``.

The fix of DR-16 was given to one reviewer with the plan and the change
alone. The reviewer ran the block's tapcell script on its floorplan in a
standalone OpenROAD session (24 endcaps in 12 rows, all locked, in every
row orientation because the tap's LEF declares ``SYMMETRY X Y``) and put
test layouts through the kit's KLayout deck: a slice beside each of 40
common kit cells and the fillers, rows of both orientations, and two
stacked DCVS pairs side by side were clean, and the worst point of a row
stays 13.55 um from a tap against 15 um. No fault was shown. The reviewer
noted that tapcell splits rows only at macros, so a placement blockage
added to the block later would need the same check.

3. Review of the frame change and the next parts
================================================

One reviewer read the requirements and the plan after DR-12 and worked the
next parts at ss on schematic netlists with lumped loads. The findings
below change the plan of the flip-flop, the finger rule and the
characterisation budget.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-13
     - high
     - With Q and Q_N taken from the slave's storage nodes, Q falls through
       the write stack but rises only through the keeper after Q_N has
       crossed its trip. With a 0.65 um stack and 5 fF on Q, a 0.42 um
       keeper gives 88 % mismatch and a 0.865 um keeper 21 % with only
       0.03 V of write margin left.
     - Output inverters drive Q and Q_N from the storage nodes, the write
       margin is a fixed floor with its own headroom, and balance is
       measured on the buffered outputs.
     - The balance bench ``bal_wpff`` times the buffered Q and Q_N on the
       extracted netlist in every CI run (spec rows ``wpff_q_mismatch`` and
       ``wpff_q_skew``), and ``tests/test_margin.py`` holds the write-failure
       case at stack 0.65 um and keeper 0.90 um.
   * - DR-14
     - medium
     - Equal fingers of at least 0.42 um cannot draw 0.655 to 0.835 um of
       NMOS, so a loop that moves a group across that gap gets refusals.
     - The finger count is a fixed property of each size group, and the
       loop's range of a group of n fingers is 0.42 n to n times the band.
       The X1 cells use one finger per device.
     - ``tests/test_recipes.py`` and ``tests/test_recipe_widths.py`` draw
       every one-finger group of the static compressor, both DCVS slices,
       the Booth encoder and the mux at 0.42 um and at the top of its band,
       and refuse 0.005 um past either end. Not written yet: the same for the multi-finger
       groups of the X2 cells.
   * - DR-15
     - medium
     - Items 1 to 5 need about 210 switching edges per table point, and a
       full sweep of every side state takes 35 CPU-minutes, over the
       15-minute line of the budget.
     - Side states are screened at the least and greatest table point and
       only the slowest are swept. The ``_hvt`` variants get their own
       budget line, and CI prints the transients and cost of each cell and
       corner.
     - ``make lib`` prints the transients and seconds of every cell and
       corner in every CI run. ``tests/test_char.py`` checks that the
       screened state does not depend on the order of the states, for a
       single-ended cell and for a DCVS cell whose rails switch together,
       and signoff ``arcs`` demands the slowest side state of every arc.


4. Booth select parts
=====================

The first two findings below were made while the Booth encoder and mux were
planned for layout, and change the plan's cells. A 20-device mux (one device
for each constant), the encoder at three bit pitches, the characterisation
of one-hot selects and the row of four muxes were then given to one
reviewer with the plan and the changes alone. The reviewer simulated the
sized schematics at tt and ss (select swaps of every ordered pair with the
old select leading and lagging, data arcs with the charge of every source,
the encoder driving 17 muxes on an RC select line, and a data rail driven by
an inverter of the kit's inv_1 size into one and eight rows), and read the
array composer and signoff's extraction for the LVS argument of the row.
Nothing was extracted for that review, because no layout existed yet. Its
findings are DR-19 to DR-24. A layout study then showed that even the
20-device mux does not fit one bit pitch, and DR-17 took its present form,
which keeps the plan's 24 devices. The reviewer's finding on the one-device
constants of the 20-device mux fell away with it. A second reviewer got the
plan and that change alone, composed stub rows with the project's array
composer, searched every placement of the data and PP pins on the met2
tracks, and computed the select and PP loads from the kit's RC values. Its
findings are DR-25 to DR-28. They bind the tiled partial-product rows, which
this release does not build.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-17
     - high
     - The plan's mux (six transmission gates and six select inverters, 24
       devices) cannot fit one bit pitch. In each band VSS or VDD touches
       seven devices and eleven nets one device each, so each band needs six
       diffusion strips, about 8.28 um with the cell edges against 7.82 um.
       Driving the constants with one device each (20 devices, five strips)
       still needs 15 poly pads in the one contact row, 7.80 um at 0.48 um
       before any wiring, and SEL0 and SEL1 on met1 over the NMOS band leave
       every NMOS net to rise on li1 between the pads.
     - The mux is two bit pitches wide (34 sites, 15.64 um) and keeps the
       plan's 24 devices. A partial-product row takes two rows of muxes,
       odd and even bits, which is the area of the plan's two-slice
       fallback, and a tap after every mux keeps the tap rule.
     - Signoff ``drc``, ``lvs``, ``lef`` and ``abutment`` of the mux and of
       the row of four muxes ``udslice_booth_mux6_row4`` in every CI run.
   * - DR-18
     - medium
     - The 60-device encoder has twelve PMOS nets of odd degree, so at least
       six PMOS strips, and its gate row alone needs about 15.89 um against
       two bit pitches (15.64 um), before pads, wiring and pins.
     - The encoder is three bit pitches wide (51 sites, 23.46 um). One
       encoder starts each partial-product row, so its width does not set
       the array pitch.
     - Signoff ``drc``, ``lvs``, ``lef`` and ``abutment`` of the encoder in
       every CI run.
   * - DR-19
     - high
     - A data rail sees PP's load through every open gate (about 12 fF per
       mux at ss), which the Liberty's pin capacitance of Y does not hold.
       With an inv_1-sized driver into eight rows that pass Y, driver input
       to PP took 997 ps, where a timing tool adds about 325 ps.
     - Not fixed in this release. The Liberty holds for a data driver that
       is strong against the rows it feeds, as the characteriser's ideal
       ramps are. The datasheet and the README state the load that each
       row adds to a data rail.
     - Open. A bench with a kit buffer driving one data rail into eight
       rows, compared with the timing tool's path, is not written.
   * - DR-20
     - medium
     - Internal energy counts the supply only, as signoff's ``arcs``
       check does. Where PP is charged through a gate, that energy is drawn
       from the data rail and is booked nowhere, and a supply figure can be
       slightly negative, because the drain junctions give charge back to
       the well as PP rises.
     - The characteriser keeps the load's CV^2 in the supply energy where a
       data rail charges PP (``passed`` in ``udslice/char/library.toml``),
       so the figure is the supply's own share. The datasheet says so.
     - ``tests/test_char_onehot.py::test_passed_output_energy_keeps_the_load``
       compares both bookings at one point with the load's CV^2.
   * - DR-21
     - medium
     - A 17-mux select line is about 52 fF with its wire. The X1 encoder's
       select slew at ss is then 1.30 to 1.44 ns, near the library's 1.5 ns
       limit, and over it with 0.6 fF more per mux.
     - Not fixed in this release. The encoder's Liberty bounds each select
       at 30 fF (max_capacitance), so the flow buffers a longer line.
       Two-finger select PMOS (0.59 to 0.83 ns by the reviewer's run)
       belong to an X2 encoder.
     - Open. A row bench of the encoder, 17 extracted muxes and an
       extracted select wire at ss is not written.
   * - DR-22
     - medium
     - When only M2 changes, the new select rises one stage after M2 and
       the old one falls two stages after it, so both are on for about
       1 ns at ss (100 to 000: SEL3 falls at 817 ps, SEL0 rises at 850 ps,
       slews 0.76 and 1.23 ns). In a mux the data rails then fight through
       PP, up to 37 fJ per mux.
     - Not fixed in this release. Each select keeps its falling-edge arc
       in the Liberty, which bounds the delay.
     - Open. A check that the old select passes 50 % first for every swap
       at both corners is not written.
   * - DR-23
     - low
     - In a row of tap, encoder, mux, tap, encoder diffusion lies up to
       19.55 um from a tap.
     - Every encoder has a tap on both sides. In the routed block the
       flow's tap columns (``block/tapcell.tcl``) leave 27 um between taps
       in a row, so the placer can put the encoder only between two.
     - Signoff ``routed`` runs DRC of the block with the encoder in every
       CI run. No composed encoder row is built.
   * - DR-24
     - low
     - The select wires run to both cell edges, so two muxes on different
       select nets short when a placer abuts them.
     - Not changed: the selects are shared by abutment in a row, as the
       plan wants. A block with more than one Booth row must keep the rows'
       muxes apart or in their own rows. The datasheet says so.
     - ``udslice_booth_mux6_row4`` shows the selects joined by abutment in
       signoff ``lvs``. A block with two select groups is not built.
   * - DR-25
     - high
     - With the same mux in the even and the odd row of a pair, every data
       pin and PP sits at the same x in both rows on different nets. Joining
       Y and YP takes at least 16.56 um of horizontal wire per rail per two
       bits, against the one free tiler track of a mux row (met3 at
       y = 0.34), and PP of the odd row reaches its column 7.82 um away
       across the even row's PP track.
     - Not built in this release. A twin of the mux for the odd rows, with
       its data pins and PP on other met2 tracks, lets Y run as one straight
       line through both rows (1.38 um per rail per two bits by the search)
       and PP drop straight to its column.
     - Open. A composed pair of rows over a compressor row through signoff
       ``drc``, ``lvs`` and ``abutment`` is not built.
   * - DR-26
     - medium
     - A 17-bit row gives rows of nine and eight muxes (149.96 and
       133.40 um), which the composer refuses as unequal, and the last mux
       reaches 7.82 um past the compressor columns.
     - Not built in this release. A 34-site filler with the frame's wells,
       implants and hvtp, or rows padded by the composer.
     - Open, with DR-25.
   * - DR-27
     - medium
     - Each select runs along both rows of a pair: 283.36 um of track, so
       78.5 fF (met1) or 90.6 fF (met3) at ss against 53.6 and 59.6 fF for
       one row, and the six joins across the shared rail need six met2
       tracks where the end tap has two.
     - Not built in this release. The joins go through the encoder's
       footprint, and the encoder's drive follows DR-21.
     - Open, with DR-21 and DR-25.
   * - DR-28
     - low
     - The balance bench loads PP with one slice height of met2 (0.21 fF),
       where a PP of the far row of a pair runs 5.44 um of met2 and at least
       7.82 um of met3 (1.09 fF by the kit's LEF values).
     - Not changed. The bench loads the near row, as the routed block uses
       one row.
     - Open. The bench at the far-row load is not run.

5. Write-port flip-flop
=======================

The first finding below was made while the flip-flop was planned for
layout, and changes the plan's cell width. The change was given to one
reviewer with the plan alone. The reviewer simulated the sized schematic at
tt, ss and the kit's skewed sections at 1.60, 1.80 and 1.95 V and -40, 25
and 100 C, shifted data through two flops on one clock at every corner, and
solved the pad and diffusion spacing of the one-pitch placement by a script
of the kit's rules. Its findings are DR-36 and DR-37, and its corrected
width figures are those of DR-35.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-35
     - high
     - The flip-flop's 16 NMOS gates cannot share one bit pitch. With full
       bands the frame has exactly one poly-contact row (licon centre at
       y = 1.16 between licon.14 and licon.9), and 16 pads at the 0.48 um
       pad pitch put two strips (the clock and data inverters, and one
       14-device strip from Q to Q_N through every stack and keeper) at
       about 8.45 um. Pads of the NMOS-only stacks moved above the row
       still need 8.28 um and cuts in psdm, and the diffusion alone is
       7.64 um with the cell edges, against 7.82 um.
     - The flip-flop is two bit pitches wide (34 sites, 15.64 um), as the
       mux is (DR-17). Six strips run left to right: the clock and data
       inverters, the master stacks (NMOS only), the master keepers, the
       slave stacks (NMOS only), the slave keepers and the output
       inverters. A register row takes two rows of flops, odd and even
       bits, with a tap after every flop, so that no diffusion lies
       farther than about 8.3 um from a tap. A flop and its tap are
       16.56 um, two bit columns and the array's tap column.
     - Signoff ``drc``, ``lvs``, ``lef``, ``abutment`` and ``routed`` of the
       flip-flop in every CI run. No tiled register row is built.
   * - DR-36
     - medium
     - The write margin was stated at ss only. In the kit's fs section at
       1.60 V and 100 C, whose NMOS is slower and PMOS faster than tt by
       the reviewer's current measurement (0.438 against 0.476 mA and
       0.207 against 0.183 mA at 1 um), a 0.75 um slave keeper against the
       0.65 um stack leaves the written node at 0.957 V over a trip of
       0.928 V, a margin of -0.03 V against the 0.15 V floor. The flop
       still captured in a transient there, 12 to 14 % slower than at ss.
     - The write-margin check runs at ss and in the fs section, both at
       1.60 V and 100 C, and the floor holds at both. The slave keeper
       starts at 0.60 um (0.19 V in fs, 0.41 V at ss on the schematic).
     - ``make margin`` in every CI run prints the four writes at both
       corners and fails under the floor. ``tests/test_margin.py`` reports
       the DR-06 case as a write failure.
   * - DR-37
     - low
     - The starting figures come from the sized schematic without wiring.
       Hand estimates of the wire on M, M_N, S, S_N and CLK_N in a
       two-pitch layout (0.4 to 0.8 fF) move CLK to Q at tt from 139/154
       to 152/175 ps, 14 % mismatch, and the schematic already misses the
       10 % skew target at tt (10.6 %).
     - Not fixed by the starting sizes. The balance and skew rows stay in
       ``signoff/pending`` with their measured values until the sizing
       loop tunes the flop under the write-margin floor.
     - The balance bench ``bal_wpff`` on the extracted netlist in every CI
       run, through the spec rows ``wpff_q_mismatch`` and ``wpff_q_skew``.

6. Characterisation
===================

The findings below were made on the committed Liberty and balance benches.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-38
     - high
     - In signoff sim of 7e43f13, C to S falling 3 ns after C rose
       exceeded the sum slice's table by 15 % (tt) and 20 % (ss).
     - Arcs timed after each input's edge too.
     - Spec row ``csa_dcvs_sum_c_s_after_edge``.
   * - DR-39
     - medium
     - Under array drive (compressor outputs; kit inv_1 data rails),
       static CO and mux PP miss the 10 % mismatch at tt and ss.
     - Not fixed. Datasheets and README name the ideal-ramp conditions.
     - No bench written.
