# udslice-tuner

## 1. Design

udslice-tuner is a library of pitch-matched multiplier slices for SKY130
and the loop that sizes them. Every slice is a row cell with the bit pitch
as its width and the height of the kit's `unithd` site, so it abuts the
cells of sky130_fd_sc_hd and is placed and routed by the stock sky130hd flow
of OpenROAD. The frame and the kit rules that the generators use are held
in `rules/frame.toml`.

For a set of device widths the tuner draws the layout, extracts it with
Magic including parasitics and simulates it in ngspice at the tt and ss
corners. A scipy optimiser then moves the widths until rise and fall delays
balance and the skew between true and complement outputs is small, while
delay, energy and area stay under the caps of the specification.

The circuits are those of the 16x16 Booth multiplier of "A 110 GOPS/W
16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" (IEEE JSSC,
2006). Each function has a static version and a differential cascode
voltage switch (DCVS) version, and both are tuned by the same loop. Every
cell is delivered with CDL, layout source, LEF, Verilog with specify
blocks, Liberty at two corners and a one-page datasheet.

## 2. Set-up

The tools magic, netgen, ngspice, klayout, openroad and signoff must be on
PATH. They are installed on the machine and are not part of the
repository. The Python packages, pinned in `pyproject.toml`, are installed
into `.venv` by `.ci/run`, which also installs the apt packages that the
build needs and then calls `make test`. It must be run as root once on a
new machine (`bash .ci/run`).

The two commands below are used after that.

| Command     | Action                                                       |
|-------------|--------------------------------------------------------------|
| `make`      | builds the library and runs the whole sign-off               |
| `make test` | runs every check that CI runs, and must pass                 |

The steps can also be run one at a time. The ones that take time print it.

| Target            | Action                                                                |
|-------------------|-----------------------------------------------------------------------|
| `make gds`        | draws every cell into `build/gds/`                                    |
| `make lef`        | draws the cells and writes their LEF into `build/lef/`                |
| `make extract`    | `signoff extract` of our cells and of the kit's fa_1, mux2_1 and dfxtp_1 |
| `make lib`        | characterises every cell at tt and ss into `build/lib/`               |
| `make verilog`    | writes the Verilog models from the tt Liberty into `build/verilog/`   |
| `make compare`    | measures our cells, fa_1, mux2_1, a mux2_1 tree and dfxtp_1 at the datasheet points |
| `make block`      | places and routes the block of `block/` with OpenROAD                 |
| `make implant`    | nsdm and psdm enclosure of diffusion and tap (nsd.5a, psd.5a)         |
| `make booth`      | counts the partial-product bits and checks the Booth model's products |
| `make table1`     | simulates the extracted encoder and mux against Table I at tt and ss  |
| `make margin`     | write margin of the flip-flop's storage nodes at ss and fs            |
| `make wpff_energy` | flip-flop and dfxtp_1 energy per cycle at data activity 0, 0.1, 0.5 |
| `make datasheets` | writes the datasheets into `build/datasheets/` after a signoff run    |
| `make views`      | copies the built LEF, Liberty and Verilog over the committed ones     |
| `make docs`       | copies the built datasheets over those in `doc/datasheets/`           |

## 3. Sign-off

`signoff` is the sign-off command installed on the machine. The library is
signed off only when `signoff run signoff/udslice.toml` ends with the line
`SIGNOFF PASS`. A last line `SIGNOFF OPEN` means that open items remain.
They are listed in `signoff/pending`, which `make test` prints.

Signoff's drc check does not report the kit's rules nsd.5a and psd.5a, which
ask for 0.125 um of nsdm or psdm around every diffusion and tap. `make test`
therefore runs `make implant`, which checks them with KLayout on every drawn
cell, on the rows of signoff's abutment check and on the routed block, and
fails on any violation.

## 4. Cells

The library holds the cells below in this release. Every other cell of the
plan is listed in `signoff/pending`.

| Cell                        | Function                                   | Size (um)    | Pins                                          |
|-----------------------------|--------------------------------------------|--------------|-----------------------------------------------|
| `udslice_tap`               | nwell and substrate tie, row end           | 0.92 x 2.72  | VDD VSS                                       |
| `udslice_csa_static_x1`     | 28-transistor static mirror 3:2 compressor | 7.82 x 2.72  | A B C S CO VDD VSS VPB VNB                    |
| `udslice_csa_dcvs_sum_x1`   | DCVS XOR3 sum slice, 16 transistors        | 7.82 x 2.72  | A A_N B B_N C C_N S S_N VDD VSS VPB VNB       |
| `udslice_csa_dcvs_carry_x1` | DCVS majority carry slice, 14 transistors  | 7.82 x 2.72  | A A_N B B_N C C_N CO CO_N VDD VSS VPB VNB     |
| `udslice_booth_enc_x1`      | Table I Booth encoder, 60 transistors      | 23.46 x 2.72 | M2 M1 M0 Y15 SEL0..SEL5 NEG E VDD VSS VPB VNB |
| `udslice_booth_mux6_x1`     | one-hot 6:1 Booth select, 24 transistors   | 15.64 x 2.72 | SEL0..SEL5 Y Y_N YP YP_N PP VDD VSS VPB VNB   |
| `udslice_wpff_x1`           | write-port flip-flop, rising edge, 24 transistors | 15.64 x 2.72 | D CLK Q Q_N VDD VSS VPB VNB           |

Each cell is defined in `cells/NAME/` by its schematic `NAME.cdl`, its
sizes `sizes.toml` and its layout recipe `layout.py`. The recipe places and
wires the devices for any widths inside the frame's diffusion bands, and
rejects a width outside them with an error that names the size group and
the largest width that fits. `make gds` draws every cell into `build/gds/`.

`udslice_csa_dcvs_x1` is no library cell but the two DCVS slices stacked as
a compressor would use them: the carry slice in a row, the sum slice
flipped above it so that both share the VDD rail, and a tap at both ends of
each row. It is 9.66 by 5.44 um, listed in `cells/udslice_csa_dcvs_x1/array.toml`
and drawn by `udslice/array.py` from the slices' GDS, with its own
schematic and a structural Verilog model, so that signoff judges the pair
abutted (drc, lvs, lef, logic).

The compressor places all 28 devices in two diffusion strips (sum stage and
S inverter, then carry stage and CO inverter), with one poly line for the
NMOS and PMOS of each column. Because every device may fill its band, the
poly contacts fit in one row between the bands. Its nets use that row, a
li1 row above it (C and the internal SB), met1 over the PMOS strip (COB),
met1 ties of the two internal nodes, and the two in-slice met3 tracks (A on
y = 1.02, B on y = 1.70). A, B and C have their pins on met3, met3 and li1,
and S and CO on li1 bars at the two cell ends. In-slice met2 only joins
those layers and stays 0.325 um clear of the rails. The COB met1 runs from
y = 1.46 to 1.72 um, so the router can drop a via on pin C at the kit's
met1 track y = 1.19 um. With COB 0.03 um lower, the stock router found no
legal access to C (DRT-0073) in the routed block.

The DCVS slices share one drawing module, `udslice/layout/dcvs.py`, and
each recipe is a table of its tree: gate inputs left to right, what each
diffusion region joins and on which row. The tree is one NMOS strip on the
left (10 gates in the sum slice, 8 in the carry slice), and the two loads
and both output inverters sit in a block right after it. The output node
next to the tree's end runs on met1 at y = 0.85 into the block, the other
above the input rows (met3 at y = 1.70 in the sum slice, met1 at y = 1.87
in the carry slice), so the two nodes never run side by side. The six input
pins are li1 tabs at the kit's met1 track y = 2.21 on six met2 tracks, a band
that the cell's own met1 keeps clear. In the carry slice the riser of the
upper node steps 0.18 um left at its foot: with the via on the row above
its contact, the router found no access to pin C_N (DRT-0073).

The Booth encoder and select mux follow Table I of the paper, whose
selection, S and E columns are held once in `udslice/booth.py`. The encoder
predecodes M1 and M0 into Q (00), P_N (not 11) and X_N (M1 = M0) and makes
each select with a NOR2 of one of them and M2 or M2_N. It is three bit
pitches wide, because its PMOS network needs six diffusion strips (finding
DR-18), and is drawn by the table-driven gate row of `udslice/layout/gates.py`.
The mux is two bit pitches wide (finding DR-17), so a partial-product row
takes two rows of muxes, even and odd bits, with a tap after every mux. Its
six selects run across the whole cell on the tracks of
`[tracks.booth_select]` in `rules/frame.toml`, so abutted muxes share them,
and its data pins and PP are met2 shapes. `udslice_booth_mux6_row4` is four
muxes with taps between them, listed for signoff like the DCVS pair: its
selects are labelled on the first mux only, so LVS shows the others joined
by abutment and by the wires that the composer carries over the taps.

The write-port flip-flop follows Section V and Fig. 12 of the paper. Master
and slave are each a pair of cross-coupled inverters written from both
sides by a stack of two NMOS, the clock device next to the storage node and
the data device on VSS. The master's stacks are clocked by CLK_N from a local
inverter and the slave's by CLK, so the clock drives six gates, and Q and
Q_N come from output inverters on the slave's nodes (finding DR-13). The
cell is two bit pitches wide, because its 16 NMOS gates need 16 poly pads in
the one contact row of the frame (finding DR-35), and it is drawn by the gate
row of `udslice/layout/gates.py`, which also places units with an NMOS strip
only. CLK and D are met2 pins and Q and Q_N li1 bars on met2 tracks. The
write is a fight between a stack and a keeper PMOS, so `make margin`
(`udslice/margin.py`) holds each storage node written against its keeper at
DC, with the opposite node at its old level, and demands that it ends at
least 0.15 V past the trip of the inverter that reads it. It runs at ss and in
the kit's fs section at the same supply and temperature, whose NMOS is slower
and PMOS faster than tt, the worse case by finding DR-36.

Slices with plain pfet_01v8 draw an hvtp strip on the VDD rail, so they
abut the kit's hd cells, whose hvtp reaches their VDD edge. This limits
their PMOS to 0.865 um per finger (finding DR-12 in
`doc/design_review.rst`).

## 5. Layout backends

The build report `build/report/layout_paths.csv` records which backend drew
each cell and why. The draw step tries PDKMaster (with c4m-pdk-sky130)
first. Its backend draws every rectangle on the kit technology's layer and
every cut as the kit's own via primitive, and compares the result with the
gdstk drawing layer by layer before it keeps it. PDKMaster cannot draw the
layers that the slices need on three counts, so every cell of this release
is drawn by gdstk:

| Cell                        | Backend | Reason recorded by the build                                       |
|-----------------------------|---------|--------------------------------------------------------------------|
| `udslice_tap`               | gdstk   | the kit's PDKMaster technology writes tap as difftap on 65/20, not 65/44 |
| `udslice_csa_static_x1`     | gdstk   | the kit's PDKMaster technology has no layer for npc                |
| `udslice_csa_dcvs_sum_x1`   | gdstk   | the kit's PDKMaster technology has no layer for npc                |
| `udslice_csa_dcvs_carry_x1` | gdstk   | the kit's PDKMaster technology has no layer for npc                |
| `udslice_booth_enc_x1`      | gdstk   | the kit's PDKMaster technology has no layer for npc                |
| `udslice_booth_mux6_x1`     | gdstk   | the kit's PDKMaster technology has no layer for npc                |
| `udslice_wpff_x1`           | gdstk   | the kit's PDKMaster technology has no layer for npc                |

It also places a licon with 0.12 um of diffusion past it where the slices
use the kit's 0.06 um (licon.5c), and it writes net labels only at the
centre of a pin shape.

## 6. Views and characterisation

The Liberty files `lib/udslice_tt_025C_1v80.lib` and
`lib/udslice_ss_100C_1v60.lib` are written by the project's characteriser
(`udslice/char`) from the netlists that `signoff extract` writes. It follows
the conventions of the kit's hd library, and its grid, thresholds and cell
functions are held in `udslice/char/library.toml`.

| Item             | Value                                                                 |
|------------------|-----------------------------------------------------------------------|
| Corners          | tt (1.80 V, 25 C) and ss (1.60 V, 100 C), from `signoff/udslice.limits.toml` |
| Models           | the FET sections of the kit's combined library at each corner         |
| Input slew       | 0.01, 0.04, 0.15, 0.5, 1.5 ns (20 % to 80 %, straight ramp)           |
| Output load      | 0.5, 2.5, 5, 12, 30 fF                                                |
| Thresholds       | 50 % for delays, 20 % and 80 % for slews                              |
| Side states      | every state screened at the least and greatest table point, the slowest swept |
| Input history    | DCVS slices: each side state also after an edge of every input, screened with the states |
| Pin capacitance  | input charge over the swing, mean over the screening runs at the least point |
| Leakage          | supply current at DC in every input state                             |
| Energy           | supply energy less leakage and the charged load's CV^2, per arc       |

The DCVS slices take each input on two rails, named in `library.toml` as
complements. The characteriser drives a complement rail as the mirror of its
true pin, so a pair crosses mid-rail at one instant, as signoff's `arcs`
check switches it, and only legal states (each pair complementary) are run
or screened. The rail's arcs are written into the Liberty as the true pin's
tables with the sense turned over, so that timing through the complement
rail is not lost, and the rail carries no internal power of its own, which
would count the edge twice. Its capacitance is measured from its own
source.

In a DCVS tree the inner nodes on the side that is not pulled low are
charged through NMOS followers from the high node, and they creep towards
VDD for hundreds of ns. An arc that must charge them again is therefore
slower a few ns after an input edge than from an operating point. Both
DCVS slices are marked `history` in `library.toml`, so each of their arcs
is run from the operating point and after an edge of each input in turn,
under every side state, and the table keeps the slowest. The edge before
the timed one gets the same window as the timed edge (the ramp, 2 ns and
60 ps per fF of load), and every output must be within 10 % of its rail
when the timed edge starts. Energy and input charge are integrated from
0.1 ns before the timed edge, so the edge before it is not counted. The
spec row `csa_dcvs_sum_c_s_after_edge` holds the sum slice's C to S
falling arc, run by `benches/hist_csa_dcvs_sum.sp` 3 ns after C rose,
within 5 % of the Liberty at tt and ss.

The Booth mux takes one-hot selects, named in `library.toml` as `onehot`.
A select never moves alone: each select arc is run with the select that it
replaces moving the other way at the same instant, over every such partner
and data state, as signoff's `arcs` check moves them, and only one-hot
states are run or screened. A select that PP follows where its data is high
gets a positive arc and one that PP opposes a negative arc. Where a gate
joins PP to a data rail (`passed` in `library.toml`), the rail's driver
charges the load, so the supply energy keeps the load's CV^2 there.

The flip-flop is an `ff` group in the Liberty, characterised by
`udslice/char/sequential.py` in one ngspice process per corner like every
other cell. CLK to Q and Q_N are swept over the same 5 x 5 grid for both
stored levels. Setup and hold of both D edges come from a bisection of ten
steps at each point of a 3 x 3 grid of CLK and D slews (0.04, 0.15 and
1.5 ns, so that the Verilog point lies on it) with 2.5 fF on each output,
and the minimum pulse widths of CLK high and low from the same search over
the CLK slew. A trial passes when every output reaches its new level with
no move back of more than 10 % of the swing, CLK to Q and Q_N stay within
10 % of their delay with D long settled, and a second clock edge moves no
output by more than 10 %. The search evaluates both ends of its bracket
first and fails, naming the arc, where neither or both pass. The CLK pin's
energy is taken with D equal to Q, the clock energy at zero data activity,
and the D pin's with CLK low, where the master is written. Leakage is read
in the eight states of CLK, D and the stored level after 100 us of hold,
because the supply current is still settling after a few ns. The kit's
dfxtp_1 is measured by the same code at the datasheet points.

An arc's table holds the slowest side state at each point. Where one input
edge moves several outputs (A rising with B = 1 and C = 0 moves S and CO),
its energy is shared equally among them, so a power tool that adds every
switching output counts that edge once. Every cell and corner runs in one
single-threaded ngspice process in its own folder, one worker per core, and
the characteriser prints its transient count and time.

The Verilog models in `verilog/` are written from the tt Liberty by
`udslice/verilog.py`, with specify delays read at 0.04 ns input slew and
2.5 fF load. An input that reaches a non-unate output has one conditional
path for each side state, as in the kit's own models. A complement rail
`X_N` of an input `X` takes the paths of `X` with the polarity turned over.
A one-hot select's paths move it against another select, with conditions on
the data inputs only, and every other input's conditions keep the selects
one-hot. LEF, Liberty and
Verilog are committed, and signoff's `rebuilt` check compares them with a
fresh build (`make views` refreshes them). The datasheets in
`doc/datasheets/` are written by `udslice/datasheet.py` and set each cell
beside the kit's cell measured by the same characteriser.

## 7. Routed block

`block/` holds an OpenROAD-flow-scripts design on the stock sky130hd
platform: a two-row carry-save adder of eight static compressors, and beside
it two DCVS compressors (a sum and a carry slice each) that add three bits
over two columns, the dual-rail sum of the first feeding the C and C_N
rails of the second. Kit inverters make the complement rails of the block's
inputs. The slices enter through ADDITIONAL_LEFS, ADDITIONAL_LIBS and
ADDITIONAL_GDS, and `udslice_tap` is the flow's tap cell and endcap, so it
ties the wells of every row, the kit's buffers included, and closes both
ends of every row. A slice must never end a row, because its hvtp end tab is
narrower than hvtp.1 on its own (finding DR-16). A hook after the power grid
places one static compressor under a VSS and one under a VDD met4 strap,
the sum slice of the first DCVS compressor under a VDD strap and the carry
slice of the second under a VSS strap. A Booth encoder drives four muxes
that select a partial-product nibble from a multiplicand nibble, with kit
inverters for the data rails, the encoder under a VDD and one mux under a
VSS strap. The sum and carry of the adder are registered in eight
write-port flip-flops on the rising edge of `clk`, one of them placed under
a VDD strap. The flow builds the clock tree to their CLK pins and times the
block at a 5 ns period from the committed tt Liberty, with the other ports
constrained against the same clock. `block/under_strap.py` fails the
build unless a strap crosses at least one instance of each slice kind in
the final DEF. Signoff's `routed` check runs DRC and LVS of the block.

## 8. Results

The balance figures below come from the `make test` run on 2026-12-19 of the
tree committed as 035af7f (the balance bench `benches/bal_csa_static.sp` on
the `signoff extract` netlist, through the spec rows of
`signoff/udslice.toml`). Widths are those of
`cells/udslice_csa_static_x1/sizes.toml`. Every input is an ideal 60 ps
ramp (20 % to 80 %), S drives input C of a second compressor with 0.21 fF
of met2 and CO drives input A of another with 0.67 fF of met3. With every
input driven by a compressor output as in the column, the CO mismatch
misses the 10 % target at tt and ss, because the output inverters raise an
output more slowly than they lower it.

| Figure           | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |
|------------------|-------------------|--------------------|
| S rise           | 390 ps            | 590 ps             |
| S fall           | 378 ps            | 561 ps             |
| S mismatch       | 3.2 %             | 5.0 %              |
| CO rise          | 266 ps            | 414 ps             |
| CO fall          | 281 ps            | 401 ps             |
| CO mismatch      | 5.5 %             | 3.0 %              |

The same run characterised the compressor and measured
sky130_fd_sc_hd__fa_1 at the datasheet points. The table below gives the tt
figures at 40 ps input slew and 2.5 fF load, with the kit's CIN and SUM
taken as C and S. `doc/datasheets/udslice_csa_static_x1.rst` has the rest.

| Figure                        | udslice_csa_static_x1 | sky130_fd_sc_hd__fa_1 |
|-------------------------------|-----------------------|-----------------------|
| C to S delay, worst edge      | 333 ps                | 525 ps                |
| A to CO delay, worst edge     | 227 ps                | 439 ps                |
| Energy per transition, mean   | 13.0 fJ               | 13.9 fJ               |
| Area                          | 21.27 um2             | 20.02 um2             |
| Mean leakage                  | 218 pW (pfet_01v8)    | 37 pW (pfet_01v8_hvt) |

The run's step times on the 8-core session machine were 122 s for the
characterisation (572 transients per corner, both corners in parallel),
51 s for the routed block and 15 s for the whole `signoff run`.

The DCVS figures below come from the `.ci/run` of the tree committed as
caaee26 on a clean clone on 2026-12-19 (two cores, HOME unset): the balance
bench `benches/bal_csa_dcvs.sp` on the `signoff extract` netlists of both
slices, through the spec rows of `signoff/udslice.toml`, with every output
rail loaded by one input rail of a second pair and its wire. Skew is the
largest difference between an output and its complement over the edges
that switch them, over the pair's mean delay.

| Output | tt rise | tt fall | tt mismatch | ss rise | ss fall | ss mismatch |
|--------|---------|---------|-------------|---------|---------|-------------|
| S      | 280 ps  | 458 ps  | 48.3 %      | 545 ps  | 821 ps  | 40.5 %      |
| S_N    | 280 ps  | 457 ps  | 48.2 %      | 540 ps  | 823 ps  | 41.6 %      |
| CO     | 251 ps  | 373 ps  | 39.1 %      | 469 ps  | 680 ps  | 36.7 %      |
| CO_N   | 259 ps  | 379 ps  | 37.6 %      | 513 ps  | 687 ps  | 29.1 %      |

The skew of S against S_N is 183 ps (49.5 %) at tt and 288 ps (42.2 %) at
ss, and of CO against CO_N 154 ps (48.9 %) and 238 ps (40.6 %). Every one
of these misses its 10 % target and is listed in `signoff/pending`.

The `.ci/run` of the tree committed as d6767e6 on a clean clone on
2026-12-20 (two cores, HOME unset) measured the DCVS pair, the static
compressor and sky130_fd_sc_hd__fa_1 at the datasheet points. The table
gives the tt figures at 40 ps input slew and 2.5 fF load, with the DCVS
delays the worse of the true and complement output over the input history
of section 6, and energy per transition as defined in the datasheets (a
pair of rails counts as one output).

| Figure                      | DCVS pair (both slices) | udslice_csa_static_x1 | sky130_fd_sc_hd__fa_1 |
|-----------------------------|-------------------------|-----------------------|-----------------------|
| C to S delay                | 205 ps                  | 333 ps                | 525 ps                |
| A to CO delay               | 379 ps                  | 227 ps                | 439 ps                |
| Energy per transition, mean | 48.4 fJ                 | 13.0 fJ               | 13.9 fJ               |
| Transistors                 | 30                      | 28                    | 28                    |
| Area                        | 42.54 um2               | 21.27 um2             | 20.02 um2             |

The DCVS pair is the fastest through C, the input that sits at the top of
its trees and takes the sum of the stage above in a column, and the slowest
through A at the bottom. Its energy is 3.7 times the static compressor's,
mostly the current that flows while a tree fights its cross-coupled load.
In that run the sum slice took 1384 transients and 266 s to characterise at
tt and 1009 and 198 s at ss, and the carry slice 492 and 76 s and 517 and
83 s. The spec row `csa_dcvs_sum_c_s_after_edge` found the sum slice's C to
S falling arc 3 ns after C rose 0.8 % faster than the Liberty at tt and
1.9 % faster at ss.

The Booth figures below come from the `.ci/run` of the tree committed as
b90d151 on a clean clone on 2026-12-20 (two cores, HOME unset). The balance
bench `benches/bal_booth_mux6.sp` walks every ordered pair of selects and
two data edges under each data select on the `signoff extract` netlist, with
the selects and data rails ideal 60 ps ramps (20 % to 80 %) and PP into
input A of a compressor with 0.21 fF of met2. With these ideal rails both
corners meet the 10 % target. With each data rail driven by a
sky130_fd_sc_hd__inv_1, as in the routed block, the PP mismatch misses the
10 % target at tt and ss, because PP rises through the driver's PMOS and
falls through its NMOS.

| Figure       | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |
|--------------|-------------------|--------------------|
| PP rise      | 121 ps            | 180 ps             |
| PP fall      | 115 ps            | 180 ps             |
| PP mismatch  | 5.0 %             | 0.17 %             |

The same run measured the mux, sky130_fd_sc_hd__mux2_1 and a two-level tree
of three mux2_1 (`benches/mux2_1_tree.sp`) at the datasheet points. The table
gives the tt figures at 40 ps input slew and 2.5 fF load. Every input is an
ideal ramp, so the mux's data delay leaves out the driver that also carries
PP's load through the open gate (finding DR-19).

| Figure                         | udslice_booth_mux6_x1 | mux2_1    | mux2_1 tree |
|--------------------------------|-----------------------|-----------|-------------|
| Select to output delay, worst  | 93.4 ps               | 316 ps    | 608 ps      |
| Data to output delay, worst    | 66.6 ps               | 297 ps    | 589 ps      |
| Transistors                    | 24                    | 12        | 36          |
| Area                           | 42.54 um2             | 11.26 um2 | 33.78 um2   |

The encoder takes 63.81 um2 for 60 transistors in 16 gates. Its slowest arc
at that point is M1 to SEL1 or SEL4 through the predecode, 587 ps at tt and
921 ps at ss. `make table1` of that run matched all 64 vectors of Table I at
tt and at ss on the extracted encoder driving the extracted mux, and
`make booth` gave 208 and 160 partial-product bits with every product of
the model right (`doc/paper_figures.rst`). The characterisation took 1060 s
on two cores (encoder 2013 and 2038 transients per corner, 592 and 632 s;
mux 1195 and 1220, 154 and 172 s), the routed block 161 s, the whole
`signoff run` 291 s, and the whole `.ci/run` 1845 s.

The flip-flop figures below come from the `.ci/run` of the tree committed
as 275dba3 on a clean clone on 2026-12-20 (eight cores, HOME unset). Every
signoff check passes on the flop and the block that registers with it, and
its balance misses the 10 % targets by a little, as `signoff/pending` lists.

| Figure (`make margin`, `bal_wpff`)        | tt       | ss       | fs (1.60 V, 100 C) |
|-------------------------------------------|----------|----------|--------------------|
| Write margin, worst node (S)              |          | 0.411 V  | 0.186 V            |
| CLK to Q and Q_N mismatch, worse output   | 10.7 %   | 12.1 %   |                    |
| Q against Q_N skew                        | 11.6 %   | 11.6 %   |                    |

The same run characterised the flop and measured sky130_fd_sc_hd__dfxtp_1
by the same code at the datasheet points. The table gives the tt figures at
40 ps input slew and 2.5 fF load, and energy per cycle from
`benches/wpff_energy.py` (40 cycles of 4 ns, Q loaded by a compressor
input). `doc/datasheets/udslice_wpff_x1.rst` has the rest.

| Figure                              | udslice_wpff_x1 | sky130_fd_sc_hd__dfxtp_1 |
|-------------------------------------|-----------------|--------------------------|
| CLK to Q, worse edge                | 261 ps          | 310 ps                   |
| Setup, worse D edge                 | 335 ps          | 115 ps                   |
| Hold, worse D edge                  | -4.7 ps         | -32.9 ps                 |
| CLK pin capacitance                 | 5.20 fF         | 2.04 fF                  |
| Energy per cycle, data activity 0   | 31.8 fJ         | 48.4 fJ                  |
| Energy per cycle, data activity 0.1 | 43.5 fJ         | 53.6 fJ                  |
| Energy per cycle, data activity 0.5 | 90.1 fJ         | 74.4 fJ                  |
| Area                                | 42.54 um2       | 20.02 um2                |
| Mean leakage                        | 261 pW (pfet_01v8) | 59 pW (pfet_01v8_hvt) |

The flop draws 34 % less than dfxtp_1 with the data still and 19 % less at
activity 0.1, where the paper gives 24 % and 13 % against its pass-gate
flop, and breaks even near activity 0.26 against the paper's 0.55, because
every data edge fights a keeper (`doc/paper_figures.rst`). Its setup is
three times dfxtp_1's for the same reason. In that run the flop took 569
transients and 130 s at tt and 115 s at ss to characterise, its datasheet
points 28 and 23 s and dfxtp_1's 27 and 26 s, the energy bench 81 s and
the margin 5 s.
The routed block met its 5 ns clock with 0.92 ns of setup slack and no hold
violation, timed by the flow from the committed Liberty.

The static recipe was also drawn and run through signoff `drc`, `lvs`, `abutment`
and `lef` on 2026-12-19 at four width sets in scratch copies of the tree
committed as 035af7f: every group at its least width (0.42), every group at
its band (0.65 NMOS, 0.865 PMOS), the logic stages at 0.42 with the
inverters at their band, and the reverse. All four passed. The DCVS
recipes of caaee26 were drawn the same way with every group at 0.42 and
with every group at its band (0.65 NMOS, 0.865 PMOS), and both sets passed
signoff `drc`, `lvs`, `lef`, `abutment`, `original` and `pex`. The Booth
recipes of b90d151 were drawn the same way on 2026-12-20 with every group
at 0.42 and with every group at its band, and both sets passed the same
checks. These runs are not part of CI.

CI must end within 60 minutes on two cores. The steps of the `.ci/run` of
the tree committed as f4a2fe1 on a clean clone on 2026-12-20, pinned to two
cores with HOME unset, are set against the plan's budget below. The whole
run took 3291 s. The same steps of 2b851fd took 2138 s on the machine of
that run, and the `signoff run`, which has one short bench more here, took
506 s here against 340 s there. Characterisation is over its line, with the
encoder at 800 and 827 s a corner and the DCVS sum slice at 258 and 176 s,
and the datasheet points are over theirs.

| Step                                      | Budget | f4a2fe1, two cores                     |
|-------------------------------------------|--------|----------------------------------------|
| apt and pip install                       | 2 min  | 43 s                                   |
| layout, LEF and `signoff extract`         | 2 min  | 21 s                                   |
| characterisation, both corners            | 15 min | 1584 s                                 |
| characterisation of the `_hvt` variants   | 8 min  | none built                             |
| routed block                              | 4 min  | 132 s                                  |
| `signoff run`, whole                      | 12 min | 506 s                                  |
| `make compare`, energy bench, datasheets  | 4 min  | 610 s (464, 144 and 2 s)               |
| own tests and the write margin            | 8 min  | 305 s (pytest 292 s, margin 13 s)      |
| Booth model and Table I                   | 1 min  | 87 s                                   |

## 9. Known limits

- The Booth mux's data pins see PP's load through every open gate, which
  the Liberty's pin capacitance does not hold, so a timing tool is
  optimistic for every real driver of a data rail, the routed block's kit
  inv_1 included, because the mux is characterised with ideal rails
  (finding DR-19). Its data path energy is drawn from the data rails and
  is not in its supply figures (DR-20).
- The X1 encoder is characterised to 30 fF per select. A select line of a
  whole 17-bit row is about 52 fF and needs a buffer or an X2 encoder
  (DR-21). When only M2 changes, the new select rises before the old one
  falls, so two gates of a mux are on together for up to 1 ns at ss
  (DR-22).
- The mux's select wires run to both cell edges, so two muxes of different
  select groups must never abut (DR-24).
- The flip-flop misses the 10 % balance and skew targets (10.7 to 12.1 %).
  Q and Q_N fall only after the slave's keeper PMOS lifts the other node,
  and a keeper wide enough to even the edges misses the write-margin floor
  in the fs section (DR-36). Its setup, 335 ps at tt, is three times
  dfxtp_1's, because the master is written through the same fight.
- The write margin holds the opposite node at its old level for good, so it
  is pessimistic: the write comes from both sides, and a flop with the
  DR-06 keeper still captured in a transient. The margin is the floor that
  the design keeps, not a prediction of failure.
- The flop's devices end 3.36 um short of its right edge. The cell keeps
  two bit pitches so that a flop and its tap fill two bit columns and a tap
  column of an array.
- The energy bench loads Q only, so the flop's Q_N switches without a load,
  and a pulse width at the 1.5 ns clock slew is stated below the ramp,
  because a narrower triangular pulse still writes the flop.

- The extracted tap has no well node, because Magic takes the ntap and
  ptap as wires. The tap bench `benches/tap_tie.sp` therefore models the
  nwell path between two tap columns from the kit's sheet resistance, and a
  tie missing from the tap's layout would not change its figure. The
  substrate path is not modelled. Signoff `routed`, which compares every
  transistor's body in the routed block, is the check that catches a
  missing tie.
- An input edge that moves two outputs has its energy split equally
  between them, which is a convention, not a measured attribution. Each
  output's internal energy per related pin is the mean of its positive and
  negative arcs at their slowest side states, with no `when` per state.
- `make block` reruns the whole flow each time (about a minute), because
  the flow does not track the slices' LEF or the hooks. The block has no
  constant net, so the flow inserts no tie cell, and the kit cells that it
  does insert are port buffers only.
- `benches/size_sweep.py` simulates the sized schematic, which has no
  diffusion areas or wiring. Its delays run 40 to 50 % short of the
  extracted cell's, so it only ranks width sets. `benches/dcvs_sweep.py`
  draws and extracts each width set of the DCVS slices instead, because
  their wiring doubles the schematic's delays.
- The DCVS slices miss the 10 % balance and skew targets by far (listed in
  `signoff/pending`). The output that follows the cross-coupled load is the
  slow one, and a wider load, which would even rise and fall, slows the
  tree's fight against it at ss. With one finger per device (finding DR-14)
  no width set of the extracted sweep meets the targets and keeps a fast
  write at ss.
- The Liberty's arcs from a complement rail are the true pin's tables. They
  hold only while both rails of a pair switch together, as the
  characteriser and signoff drive them. A rail that arrives late in a block
  is not modelled.
- The DCVS tables hold for input edges at least one characterisation window
  apart (about 2.2 ns at the light point). Edges closer together, such as
  the glitches of a column, leave the tree's inner nodes lower still and the
  arc slower. The history is one edge of each input, not every sequence.
- Signoff extracts the slices with capacitance only, so the poly arches
  that join two gates of one input (C_N in the sum slice, B_N in the carry
  slice, about 12 squares each) carry no resistance in any figure here.
