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

## 3. Sign-off

`signoff` is the sign-off command installed on the machine. The library is
signed off only when `signoff run signoff/udslice.toml` ends with the line
`SIGNOFF PASS`. A last line `SIGNOFF OPEN` means that open items remain.
They are listed in `signoff/pending`, which `make test` prints.

## 4. Layout backends

The build report `build/report/layout_paths.csv` records which backend drew
each cell.
