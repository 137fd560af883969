# GROPA

GROPA is a Rust library of typed layout primitives for IHP SG13G2 and its 3.3 V
sg13_hv devices, written for the column readouts of an image sensor. Each
primitive is a struct whose fields are its electrical parameters. Building it
gives a cell with its shapes, pins, subcells and netlist, and the cell is
written three ways: a SPICE subcircuit from the parameters, a GDS cell from the
shapes (gds21) and a LEF abstract (lef21). LVS therefore compares two views
that were drawn apart. The first block built from the primitives is the
charge-integral ramp generator of a single-slope column ADC
([doc/ramp_gen.rst](doc/ramp_gen.rst)). It is drawn in xschem, laid out whole by
the library and extracted in KLayout. Its amplifier and bias
([doc/amplifier.rst](doc/amplifier.rst)), 3.3 V gates, clock generator and
switches are signed off as cells of their own.

The crate uses gds21 0.2.0 and lef21 0.2.0, the versions that the registry
serves. lef21 0.2.0 ends the MACRO line with a semicolon, which LEF does not
allow, so the LEF writer removes it.

## Primitives

| Primitive | Parameters | What it draws |
|---|---|---|
| `Mos` | sg13_hv_nmos or sg13_hv_pmos, W, L, fingers | Thick-oxide transistor with contacts, Metal1 straps for source, drain and gate, and pins |
| `GuardRing` | p-tap or n-tap, inner box, net | Closed ring of tap with contacts and Metal1; the n-tap ring carries its well |
| `RingedMos` | a `Mos` | The transistor in its own ring, which is its body port B |
| `TransmissionGate` | W and L of each device | HV NMOS and PMOS in parallel between A and B, each in its ring |
| `Mirror` | sg13_hv_nmos or sg13_hv_pmos, finger W and L, reference units, units of each output | Diode-connected reference and its outputs interdigitated about a common centroid in one row, with dummies and a ring on B |
| `Pair` | sg13_hv_nmos or sg13_hv_pmos, finger W and L, units of each device, abba or cc | Matched pair in one ABBA row or two common-centroid rows, with dummies and a ring on B |
| `CapArray` | unit side, rows, columns, Cs units, dummies beside them | cap_cmim units with a shared Ci bottom plate, a common-centroid Cs core, a dummy ring and shielded A and B lanes |
| `Resistor` | w, l, segments | Straight rppd segments in series through Metal1 at alternate ends, in a p-tap ring on SUB |
| `MimCap` | w, l | One cap_cmim with TOP on TopMetal1 and BOT on Metal5, tapped down to Metal4 |

Dimensions are given in um and kept in nm, on the kit's 5 nm grid. A bad
parameter (zero, negative, not a number, off the grid, L under the HV minimum,
a resistor or MIM side under its minimum, zero fingers or segments, an unknown
device or kit) stops the generator with an error that
names the cell and the parameter, and no file is written.

The gallery in `src/gallery.rs` holds the HV NMOS and PMOS at three sizes each
(minimum single finger, four fingers, long channel), each in its ring, the
minimum transmission gate that the ramp uses for its matched top-plate switches,
two transmission gates with unequal NMOS and PMOS widths, the ramp's capacitor
array and two smaller arrays, two current mirrors, four matched pairs, two rppd
resistors and two MIM capacitors ([doc/primitives.rst](doc/primitives.rst)).
Eight more cells draw each primitive that centres a shape or a label at sizes
that are odd multiples of the 5 nm grid, where a half falls between grid points;
the writers refuse any shape, pin or placement off the grid, and labels sit on it
by construction.

The capacitors of the ramp are sized in `src/sizing.rs`, from equations (5),
(19) and (20) of the charge-integral ramp paper and the kit's cap_cmim model.
`make sizing` prints the trade study and writes
[doc/sizing.rst](doc/sizing.rst); the array generator reads its unit size and
counts from the same module. `gropa sizing` with no option takes the amplifier's
measured offset sigma, names the run that measured it, and gives the page's
verdict; `--offset-mv` studies another figure.

## Ramp cells

The amplifier and the bias of the ramp are drawn in xschem under `design/`
and generated from the primitives by `src/ramp/`, which places each cell's
primitives in a row and routes every net on a Metal4 track with Metal3 risers
(`src/route.rs`). `make schematics` netlists the xschem drawings into
`build/schematic/`, which LVS holds the layouts to. The benches
`benches/amp_*.sp` measure loop gain, DC gain, supply and power-down current,
start-up and offset, and their rows are the project's own in
`signoff/ramp_gen.toml`. After a sign-off run of the ramp, `make amp-report`
writes the figures into `doc/amplifier_figures.rst`.

The 3.3 V gates (`src/logic.rs`) are drawn from the `Mos` primitive: an
inverter at two drives, a long-channel delay inverter, NAND2, NOR2 and a
flip-flop with an asynchronous set. A row of gates puts every NMOS in one p-tap
ring and every PMOS in one n-tap ring above it, and joins them on Metal1 tracks
in the channel between the rings, with a Metal2 drop from each strap. The clock
generator (`src/ramp/clock.rs`) is one such row of 28 gates. Its netlist lists
the gates, which LVS flattens, and `benches/clock.sp` measures its dead times,
early copies, reset and power-down at every corner.

## The block

`src/ramp/block.rs` places the cells of the ramp as instances in one top cell,
`ramp_gen`, and routes it: the array at the right, the amplifier at its left
edge with the switches above its right end, and the bias and clock generator
at the far left. The generator writes the top cell alone to
`build/top/ramp_gen.gds`, and `make` merges it with the files of the cells that
it places into `build/gds/ramp_gen.gds` (`scripts/merge_gds.py`, run in
KLayout), checking the merge against the flat view. Its schematic is
`design/ramp_gen.sch`. After a sign-off run of the ramp, `make block-report`
writes the block's extracted C(A,B) and summing-node capacitance into
`doc/ramp_gen_layout.rst`. `benches/ramp_probe.py NETLIST` times one whole
1024-step ramp of a netlist of the block at tt on one core
(`benches/ramp_probe.sp`); it is not part of the sign-off.

The staircase bench (`benches/staircase.sp`) resets the block, runs one whole
ramp into the 5 pF column load and reads OUT just before each rising edge of
CLK, then resets it for the minimum RST width with CLK stopped low and releases
it twice more with CLK running. `benches/staircase.py` writes the deck's run
folder, runs ngspice and measures the waveform: steps, swing, peak DNL and INL,
and the supply current while ramping, by the rules of `doc/ramp_gen.rst`. In the
netlist that it writes, each set of parallel MOS fingers of the extracted block
becomes one device and each set of cap_cmim units between the same two nets
becomes one unit of the same area and perimeter; devices and units with every
terminal on one net are left out. signoff runs it at every corner and over 40
samples. On a netlist of your choice:

    python3 benches/staircase.py --netlist build/pex/ramp_gen.spice --corner tt --steps 64

`--keep-units` keeps the MIM units apart, `--keep-parallel` keeps every device
apart, `--sample N` runs Monte Carlo sample N with the kit's mismatch sections,
and `--ideal-switches s3,s4` puts ideal switches in place of the named ones in
a schematic netlist. `benches/swing_check.py` runs 64 steps at tt and projects
the mean step over 1024 steps against the swing row's limits; the sign-off run
uses it as the own check of the fault `cs_unit_dropped`.

The wakeup bench (`benches/wakeup.sp`, run by `benches/wakeup.py`) holds the
block in power-down for 5 us with CLK running, resets it for 20 us, runs a
settled 64-step ramp, powers it down again and runs a second ramp from RST
falling 2 us after PD. It prints `settle_us` and `first_ramp_error_lsb`, and
refuses both unless the settled reset level lies within 10 mV of VL and both
ramps work. The powerdown bench (`benches/powerdown.sp`, run by
`benches/powerdown.py`) averages the current from VDD, VH and VL over 10 us
with PD high and CLK running, and names the device that draws most at DC with
CLK low and high. Both runners combine the block's parallel devices as the
staircase's does, and take the same `--netlist`, `--corner`, `--sample` and
`--out` options outside signoff, for example

    python3 benches/wakeup.py --netlist build/pex/ramp_gen.spice --corner ss_hot

`signoff/crossings.toml` runs the shortest benches at the corner crossings
that the specification's ranges allow, outside CI (`doc/ramp_gen.rst`,
Crossing corners).

After a sign-off run of the ramp, `make staircase-report` writes the staircase
rows into `doc/ramp_gen_staircase.rst`, the table of the samples into
`doc/ramp_gen_samples.rst` and the plot `doc/ramp_gen_staircase.png`. The plot
needs matplotlib, which the target installs (3.11.2, from PyPI) in
`.venv/plot` on first use.

## Setting up and running

You need the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout),
the IHP SG13G2 kit under `PDK_ROOT`, Rust, Python 3.12 from pyenv for
KLayout-PEX, and the `signoff` command. From a fresh clone:

    make         # builds the generator, build/gds (the merged block too), build/lef, build/spice and the schematic netlists
    make test    # extraction, then signoff on the ramp with cargo test and signoff on the gallery beside it

`make pex` creates `.venv/kpex` with klayout-pex 0.6.12 on first use and
extracts every cell from the flat GDS that the generator writes to
`build/flat/`, into `build/pex/CELL.spice`, with each MIM unit left to its model,
one cell on each core at a time. You need xschem and the kit's xschem symbols for
`make schematics`. After a sign-off run of the gallery, `make array-report` writes
the arrays' extracted capacitances into `doc/sizing_layout.rst`. `make lock` copies the
locked specification into `signoff/`; neither `make` nor `make test` runs it.
`.ci/run` installs what the job needs and runs both commands.

You can also generate one cell. `target/release/gropa --help` lists every
command and its options.

    target/release/gropa mos --device sg13_hv_pmos --w 2 --l 0.5 --fingers 2 --out build
    target/release/gropa tgate --nw 0.3 --nl 0.45 --pw 0.3 --pl 0.45 --out build
    target/release/gropa array --rows 5 --cols 6 --hole 4 --cs 2 --out build
    target/release/gropa mirror --device sg13_hv_nmos --w 2 --l 4 --ref 1 --outputs 1,2 --out build
    target/release/gropa pair --device sg13_hv_pmos --w 4 --l 5 --units 4 --pattern cc --out build
    target/release/gropa rppd --w 1 --l 10 --segments 4 --out build
    target/release/gropa mim --w 20 --l 20 --out build
    target/release/gropa ramp --out build

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and
is not part of this repository. It runs the kit's DRC, LVS with Magic and
Netgen, the LEF and extraction checks, the benches over the corners of the
locked specification, and the planted faults. Only `SIGNOFF PASS` on the last
line of its output is signed off.

| Configuration | What it signs off |
|---|---|
| `signoff/primitives.toml` | The gallery: DRC, LVS, LEF, the KLayout extraction, the transmission-gate rows `tg_ron` and `tg_leak`, the ramp array's rows `array_ratio` and `array_ratio_mc` (stretch), the committed views, and the faults `ntap_ring_removed` and `cs_unit_dropped` |
| `signoff/ramp_gen.toml` | The ramp generator: DRC, LVS, LEF and the KLayout extraction of the whole block and of each of its cells, the amplifier's and the clock generator's own rows, the reset-phase loop (`reset_pm`, an own row), the staircase rows (steps, swing, DNL, INL and the stretch row power), the wake and power-down rows at every corner and over 40 samples, and the faults, among them `cs_unit_dropped_swing`, which stands in for the swing row that signoff will not simulate on the faulted extraction. The noise bench is not built yet, so the run ends in `SIGNOFF OPEN` |

Every figure of the specification that is not met yet, and every cell and
fault that is not built yet, is a row of `signoff/pending` with its reason.
`make test` prints the list.

## Layout

| Folder | Contents |
|---|---|
| src/ | The library: technology, geometry, cells, writers, primitives, gallery, routing, the ramp's cells |
| design/ | xschem schematics and symbols of the ramp and its cells |
| benches/ | ngspice decks |
| signoff/ | Configurations, the locked limits copies and the pending list |
| lef/, spice/ | Committed views, held to the built ones by signoff |
| doc/ | Gallery datasheet, ramp description and design review |
| tests/cases/ | Test inputs written for this project |
| tests/faults/ | Fault patches |
| scripts/ | KLayout script that merges the block's GDS, and the staircase's plot and samples table |
