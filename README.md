# crustcell

crustcell is a Rust layout library for a decoupled-read 8T SRAM cell on SKY130, with its arrays
and periphery. The cell is a 6T core written through WWL and WBL/WBLB, plus a two-transistor
read stack on RWL/RBL. Everything is drawn from typed primitives under the kit's periphery
(logic) rules. Each primitive and block is a Rust type whose constructor checks its parameters
and names the parameter, the value and the kit rule when it refuses one. One description per
type writes its SPICE subcircuit, its GDS (gds21) and its LEF (lef21), so netlist and layout
cannot drift apart. Python (numpy, spicelib) drives ngspice for the project's own studies, always
on the kit's combined models (`libs.tech/combined/sky130.lib.spice`), the set signoff simulates
with.

The cell's figures, sizes and ports are in `doc/datasheet.md`. The design review's findings and
what covers each are in `doc/design_review.rst`.

## State

Built: the core (geometry on the 5 nm grid, the kit's layers and rules, the SPICE, GDS and LEF
writers, the `crustcell` command), the primitives `DiffRow`, `TapStrap`, `DummyEdge` and
`GuardRing` with their sample cells `cc_s_*`, the device table (`char/`) and the sizing routine,
the 8T cell `cc_bit8t`, the tiler with the 2 x 2 sample `cc_s_bit8t_2x2` and the arrays
`cc_array8x8` and `cc_array16x16` (dummies and guard ring), the read periphery `cc_inv`,
`cc_sense` and `cc_rbl_precharge` with the keeper rule, the 16-row column `cc_col16`, the logic
row `LogicRow` (inverters and NAND2s on cc_bit8t's rails) with its sample `cc_s_logicrow_nand2x3`,
`cc_nand2`, the word-line driver `cc_wl_driver` and its stacked sample `cc_s_wl_driver_4`, the
write driver `cc_write_driver` (three logic rows stacked at cc_bit8t's column pitch) and its
side-by-side sample `cc_s_write_driver_2`, the 8 x 8 block `cc_sram8x8` (the cells with their
row drivers and column feet in one guard ring), the hold, read, disturb, write, write-read, leak, drv,
rbl and keeper benches (`benches/`) with their post scripts, the write-margin and RBL margin
studies (`char/studies/`), the leakage report (`doc/leakage.md`), and the guard ring check
(`checks/`).
The cell is clean in DRC and LVS and meets cell_area, hold_snm, read_snm, mc_read_snm,
write_trip and mc_write_read on its extracted netlist, and the stretch rows hold_leak and drv.
It meets the project's rows disturb_snm and mc_disturb_snm. At sf the cell has a third stable
state in the disturb bias, and `crustchar.snm` judges the lobes of the stored states
(`char/README.md`).
The column meets rbl_fall and the project's rows rbl_estimate, keeper_hold and keeper_read on its
extracted netlist.
The word-line and write drivers meet the project's rows wl_rise, wl_estimate, wdrv_fall,
wdrv_logic and wdrv_estimate on their extracted netlists, driving the extracted cc_array16x16.
The block is clean in DRC, LVS, extraction and LEF and passes the guard ring check. Its benches
run on the project's own extraction (`pex/`), and it meets pattern_8x8 at every corner and the
stretch row array_1v2 at 1.2 V.
Everything of the specification not built or not met yet is a row of `signoff/pending`, which CI
prints.

## Two commands on a fresh machine

    make          # builds every view (build/spice, build/gds, build/lef, build/pex), runs the
                  # guard ring and extraction checks, then the whole sign-off
    make test     # runs the tests

`bash .ci/run` does what CI does. It installs what is missing, runs `make test`, `make views`,
`make check-layout` and `make check-extraction`, then the whole `signoff run
signoff/sram8t.toml`, and prints `signoff/pending`.

## Tools it needs

| tool | use |
|---|---|
| `signoff` (on PATH) | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, the LEF check, the committed-views check, and the specification's rows on the extracted netlists |
| the SKY130 kit under `PDK_ROOT` | models and rule decks at run time only; no kit cell is read or copied |
| Magic, netgen, KLayout, ngspice | as `signoff` calls them; Magic also for the project's extraction of the block (`make views`), ngspice also for `char/` and the model tests. The configuration selects ngspice's KLU solver for every signoff simulation, so ngspice must be built with KLU (ngspice-45 here is) |
| Rust (cargo) | crates gds21, lef21 and rust_decimal from crates.io |
| Python 3.11 or later with venv (`make test` run with 3.11.7 and 3.13.5) | `make venv` makes `build/venv` from `char/requirements.txt` (numpy, spicelib, pytest, matplotlib) and `checks/requirements.txt` (klayout), each pinned, from PyPI |

The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, and it is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `src/` | the crate: geom, tech (layers and rules by the kit's names), netlist (SPICE), layout (GDS, LEF), component, `prim/` (DiffRow, TapStrap, DummyEdge, GuardRing), `sample/` (the `cc_s_*` cells), `bitcell/` (device table, sizing routine, cc_bit8t), `array/` (the tiler), `periph/` (inverters, precharge and keeper, the column, the logic row, the NAND2, the word-line driver, the write driver and the column foot), `block/` (cc_sram8x8) |
| `char/` | crustchar (Python): the device table from ngspice, the post scripts of the benches, the butterfly plot, the leakage report, `studies/` (the write-margin and RBL margin studies and their reports), and their tests |
| `checks/` | `guard_ring.py`, the guard ring check, and its tests |
| `benches/` | ngspice decks, one per bench, run by signoff on the extracted cells |
| `pex/` | the project's extraction of the block: `extract.tcl` (Magic), `assemble.py`, `check.py` and their tests |
| `views/` | committed SPICE and LEF of every cell, written by `crustcell build` and copied by `make update-views` |
| `signoff/` | `sram8t.toml` (cells, views, benches, faults, the project's own rows), `sram8t.limits.toml` (an unchanged copy of the locked specification), `sram8t_crossings.toml` (the crossing run, by hand only), `sram8t_rc.toml` (the block without its own extraction, for `signoff extract`), `pending` (the one list of what is open) |
| `tests/` | cargo integration tests, `cases/` with the netlists they read, and `faults/` with the planted faults, each a deliberate test bug |
| `doc/` | `datasheet.md`, `design_review.rst` and `leakage.md` (generated) |

`make views` writes build/ only. After a source change, `make update-views` copies the built
SPICE and LEF into views/. CI never runs it, so signoff's `rebuilt` check fails on a change
committed without its views.

## The command

    crustcell list                         # the cell names
    crustcell build [--out DIR] [CELL...]  # DIR/spice, DIR/gds, DIR/lef (DIR defaults to build)
    crustcell sizing                       # the 8T cell's sizes and the margins they were designed to
    crustcell array ROWS COLS [--name NAME] [--out DIR]  # an array of any size
    crustcell --help                       # the usage

Every named cell is built in memory before the first file is written, and each file is written
under a temporary name and renamed. An unknown cell or a refused parameter exits non-zero with a
one-line reason and leaves no file behind.

## The no-column-mux test

`tests/no_column_mux.rs` reads the SPICE of every array and block and fails when any device other
than a cell's pass gate or a `cc_write_driver` output touches a write bitline, when a word line or
write-driver control opens only some columns, when a write driver's data net reaches any device
outside that driver or the data port of another driver, or when a name reads as a column select.
It checks cc_sram8x8 whole, its 64 cells and 8 write drivers. Its netlists that must fail are in
`tests/cases/no_column_mux/`, among them the block's SPICE with column 3's write driver left out,
which a test holds equal to the built block's but for that driver.

## The project's extraction

The block's benches run on the project's own extraction, `build/pex/cc_sram8x8.spice`, which
`make views` writes and `signoff/sram8t.toml` sets as the block's `extracted`. signoff matches it
against the schematic and its own capacitance before any bench uses it. Every signal net keeps
its wire resistance and VDD and VSS are one node each, since the supplies' resistor networks
made signoff's "rc" netlist about four times slower to simulate for a few per cent of read
delay (probes at 877ef79, `doc/design_review.rst` P1).

`pex/extract.tcl` runs Magic twice over the block's GDS, once for capacitance and once with
`extresist` on every net but VDD and VSS (one `extresist ignore` a net). `pex/assemble.py` keeps
the devices and resistors of the second pass and takes every capacitor from the first, since
Magic's resistance pass counts coupling capacitance twice on some nets and drops it on others. A
capacitor to a supply or another single node is spread over a net's nodes in proportion to the
capacitance that `extresist` gave each node, and a capacitor between two networks joins each
net's node nearest the other's centre. Node `NET.tN` is written `NET__tN`, and the ports come in
the schematic's order.

`make check-extraction` has `signoff extract signoff/sram8t_rc.toml` write Magic's full "rc"
netlist of the block into `build/extracted/` and runs `pex/check.py`. It fails when a port is
missing or extra, when the device count differs from the schematic's, when a resistor lies on VDD
or VSS, when the signal nets hold 1000 resistors or fewer, when a net's nodes do not all join
through its resistors, and when a signal net's capacitance lies more than 5 % from signoff's. The
two netlists are paired net by net through the devices, which Magic writes in the same order
from the same layout, and each pair is held against Magic's node name inside signoff's. The
planted fault `resistance_pass_capacitors` builds the netlist with the resistance pass's own
capacitors, and signoff's faults check expects this command to fail on it.

    make check-extraction
    cd pex && ../build/venv/bin/python -m pytest -q tests

## The guard ring check

`make check-layout` runs `checks/guard_ring.py` on `build/gds/CELL.gds` of every cell in the
Makefile's `GUARD_RING_CELLS`, after `make views`. The list holds the GuardRing samples
`cc_s_guardring_pmin` and `cc_s_guardring_pn`, the arrays `cc_array8x8` and `cc_array16x16`, the
column `cc_col16` and the block `cc_sram8x8`. A listed cell whose layout was
not built fails. The planted fault `removed_tap_ring` builds `cc_array8x8` without its ring, and
signoff's faults check expects this command to fail on it. `make` and `.ci/run` run the check
between `make views` and the sign-off.

The check imports `klayout.db` from the `klayout` package of PyPI, pinned in
`checks/requirements.txt` and installed into `build/venv` by `make venv`. It runs on
`build/venv/bin/python`, never on the Python module that comes with the machine's KLayout.

Each GDS must hold one top cell. The check judges its ptap ring, the tap (65/44) under psdm
(94/20) and outside n-well (64/20). An ntap ring is not judged.

| Requirement | Fails when |
|---|---|
| one closed loop | the cell has no ptap, no ptap shape encloses an opening, two shapes do, or the ring has more than one opening |
| round every diffusion | the cell has no diff (65/20), or a diff shape lies partly or wholly outside the ring's opening |
| tied to VSS | the ring's net through licon (66/44), li1 (67/20), mcon (67/44) and met1 (68/20) holds no met1, or that met1 carries no `VSS` label (text on 68/5), or carries another label as well |
| contacted all round | the ring's centre line, corners included, runs further than the limit without a licon whose li1 reaches the `VSS` met1 through mcon |

The limit is 0.77 um, `BARE_STRETCH_LIMIT_UM` in the script. Contacts at the project's pitch of
0.36 um leave at most a pitch bare between two of them, counting the slack where a row ends near a
corner. Round a corner the centre line also crosses the corner square, whose run equals the ring's
width, 0.41 um at the GuardRing's minimum width. A single missing contact on a straight side leaves 0.55 um bare
and passes. Two in a row fail.

The centre line joins the midpoints of the ring's outer and inner corners, paired one to one. A
point of it is contacted when the ring's cross-section there meets such a licon. A ring whose
edges do not pair up (a ptap strap fused to the ring, a notch in one edge) or that has an edge at
an angle cannot be measured and fails.

For each cell that passes, the check prints one line with the ring's outer size, its width, the
number of tied licons on it and its longest bare stretch. At the first failure it prints one line
naming the cell (or the file) and the fault, and exits 1. A missing file, a file that is not a GDS
stream, and a GDS that KLayout's reader refuses or warns about fail as well.

    build/venv/bin/python checks/guard_ring.py build/gds/cc_s_guardring_pmin.gds
    cd checks && ../build/venv/bin/python -m pytest -q tests

The tests draw their layouts with KLayout's Python API into a temporary folder.
