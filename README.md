# crustcell

A Rust layout library that builds a decoupled-read 8T SRAM cell (a 6T core written through WWL
and WBL/WBLB, and a two-transistor read stack on RWL/RBL), its arrays and its periphery on SKY130,
from typed primitives under the kit's periphery (logic) rules. Every primitive and block is a Rust
type whose constructor checks its parameters (each refusal names the parameter, the value and the
kit rule) and whose one description writes its SPICE subcircuit, its GDS (gds21) and its LEF
(lef21), so netlist and layout cannot drift apart. Python (numpy, spicelib) will drive ngspice for
the project's own studies.

What is built so far: the core (geometry on the 5 nm grid, the kit's layers and rules, the SPICE,
GDS and LEF writers, the `crustcell` command); the primitives `DiffRow` and `TapStrap`, each
signed off through sample cells `cc_s_*`; the device table (`char/`, ngspice) and the sizing
routine; the 8T cell `cc_bit8t` and the 2 x 2 sample `cc_s_bit8t_2x2`, clean in DRC and LVS, with
the cell_area row met; the hold and read benches (`benches/`) with their SNM post script, meeting
hold_snm, read_snm and mc_read_snm on the extracted cell. Everything of the specification not built yet stands as a row in
`signoff/pending`, which CI prints.

## Two commands on a fresh machine

    make          # builds every view (build/spice, build/gds, build/lef) and runs the whole sign-off
    make test     # runs the tests

`bash .ci/run` does what CI does: installs what is missing, `make test`, `make views`, the whole
`signoff run signoff/sram8t.toml`, then prints `signoff/pending`.

## Tools it needs

- `signoff` (on PATH): the project's sign-off. It runs DRC (the kit's KLayout deck and Magic's full
  rules), LVS (Magic and netgen), extraction, the LEF check, the committed-views check and the
  specification's rows on the extracted netlists. Its last line is the verdict: **only
  `SIGNOFF PASS` is signed off**. `SIGNOFF OPEN` means every failure is listed in
  `signoff/pending`; it is not a sign-off.
- The SKY130 kit under `PDK_ROOT` (models and rule decks, used at run time only; no kit cell is
  read or copied), Magic, netgen, KLayout and ngspice, as `signoff` calls them.
- Rust (cargo); crates gds21, lef21 and rust_decimal from crates.io.
- Python 3.11 or later with venv; `make test` makes `build/venv` from `char/requirements.txt`
  (numpy, spicelib, pytest from PyPI).

## Layout of the repository

    src/            the crate: geom, tech (layers and rules by the kit's names), netlist (SPICE),
                    layout (GDS, LEF), component, prim/ (DiffRow, TapStrap), sample/ (cc_s_* cells),
                    bitcell/ (device table, sizing routine, cc_bit8t), array/ (the tiler)
    char/           crustchar (Python): ngspice characterisation (device_table.toml), the SNM post
                    script of the hold and read benches, the datasheet's butterfly plot; tests
    benches/        ngspice decks, one per bench, run by signoff on the extracted cells
    views/          committed SPICE and LEF of every cell, written by `crustcell build` and copied by
                    `make update-views`; `signoff` fails `rebuilt` when they differ from a fresh build
    signoff/        sram8t.toml (cells, views, benches, faults), sram8t.limits.toml (the locked
                    specification, an unchanged copy), pending (the one list of what is open)
    tests/          cargo integration tests; faults/ holds planted faults, each a deliberate test bug
    docs/           review.md (the design review's findings and what covers each), datasheet.md

## The command

    crustcell list                         # the cell names
    crustcell build [--out DIR] [CELL...]  # DIR/spice, DIR/gds, DIR/lef (DIR defaults to build)
    crustcell sizing                       # the 8T cell's sizes and the margins they were designed to

Every named cell is built in memory before the first file is written, and each file is written
under a temporary name and renamed, so an unknown cell or a refused parameter exits non-zero with a
one-line reason and leaves no file behind.
