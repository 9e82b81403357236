# crustcell datasheet

Figures appear here only with the run that made them. The 8T cell is laid out and clean in DRC
and LVS; its benches, the column, the arrays and the periphery are not built yet, and every open
row is in `signoff/pending`.

## Operating rules

- Supply 1.8 V, 27 C, corners tt, ss, ff, sf and fs (the specification's table).
- WWL[i] and RWL[i] must never be high together for the same row i: with the keeper off, a bit
  written from 1 to 0 during its own read keeps the old value on DOUT while a bit written from 0
  to 1 shows the new one, so the word read would be neither the old nor the new word. A read of
  one row while another row is written is allowed; the bench that shows it is not built yet
  (`todo:bench:read_during_write`).
- Every column is written on every write: each WBL/WBLB pair has its own write driver and there
  is no column select, so no cell is ever half selected.

## The 8T cell, cc_bit8t

Sizes chosen by the sizing routine (`src/bitcell/sizing.rs`) from the device table
(`char/device_table.toml`, written by `python3 -m crustchar.device_table`), as
`crustcell sizing` printed them on 2026-12-24:

| device | role | W (um) | L (um) |
|---|---|---|---|
| PD1, PD2 | pull-down | 0.42 | 0.15 |
| PU1, PU2 | pull-up | 0.42 | 0.15 |
| PG1, PG2 | pass gate (WWL) | 0.42 | 0.15 |
| RD | read stack, gate Q | 0.42 | 0.15 |
| RA | read stack, gate RWL | 0.42 | 0.15 |

What the routine designed to (`crustcell sizing`, 2026-12-24):

| figure | value | note |
|---|---|---|
| worst write corner | fs | largest pull-up ratio, lowest modelled trip |
| pull-up ratio at fs | 0.8147 | (Idsat_p W_pu) / (Idsat_n W_pg) |
| modelled write trip at fs | 385.1 mV | target 1.25 x 300 mV = 375 mV; the model, (VDD - Vt)(1 - sqrt(PR/2)), reads 385.1 mV where a DC sweep of WBL on the schematic 6T at fs gives 438.1 mV (`cargo test --test write_trip_model`, 2026-12-24); the write_trip row itself is not measured yet |
| worst read corner | fs | least nfet Idsat in the table (344.1 uA/um; ss 353.5) |
| modelled read current | 72.26 uA | ngspice on the same two devices: 77.35 uA at fs, 81.52 uA at ss (`cargo test --test read_current`, 2026-12-24) |
| modelled RBL fall, 30 fF, 200 mV | 0.083 ns | against 3 ns / 10 |

Drawn cell (`signoff run signoff/sram8t.toml`, 2026-12-24, signoff 1.6c): 3.545 um x 3.245 um
(LEF SIZE, the bounding box of every layer: taps, n-well and implant overhang included),
**cc_bit8t.area_um2 = 11.504** against the cell_area limit of 12 um2. Ports in order
`WWL RWL WBL WBLB RBL VDD VSS`; Q and QB labelled on met1. Extracted wiring capacitance
cc_bit8t.wiring_fF = 5.55 (same run, parasitics "rc").

Floorplan: a ptap strap under the VSS rail; the n-strip WBL|PG1|Q|PD1|VSS|PD2|QB|PG2|WBLB; a gap
holding the pass gates' contacts (WWL on met1) and QB's contact; the n-well with the p-strip
Q|PU1|VDD|PU2|QB on the same poly lines as the pull-downs, and beside it, outside the well, the
read stack VSS|RD|m|RA|RBL with RA's contact below it (RWL on met1); Q's contact above the
p-strip, whose poly turns to become RD's gate; the ntap strap under the VDD rail. Q and QB cross
on li1 over poly. WBL, WBLB and RBL run on met2, with a VSS and a VDD met2 strap in every cell so
that an array's rails are joined by metal. `cc_s_bit8t_2x2` (four cells, rows mirrored about
the shared rails, columns abutting) is clean in DRC and LVS in the same run:
cc_s_bit8t_2x2.area_um2 = 41.406.

## Static noise margins (hold and read)

Benches `benches/hold.sp` and `benches/read.sp` on the extracted cell (parasitics "rc"): Q is
forced through a source and swept while QB is recorded, then QB is forced while Q is recorded;
`crustchar.snm` takes the largest square in each lobe by the rotated-axis method. Figures from
`signoff run signoff/sram8t.toml --only spec`, 2026-12-24 (signoff 1.6c), in mV:

| corner | hold.snm_mv | read.snm_mv | limit |
|---|---|---|---|
| tt | 751.70 | 751.70 | 300 |
| ss | 781.22 | 781.22 | 300 |
| ff | 716.08 | 716.08 | 300 |
| sf | 677.34 | 677.34 | 300 |
| fs | 757.25 | 757.25 | 300 |

Read SNM equals hold SNM to the printed digit: with RWL high the read stack only loads Q with
RD's gate, which a DC sweep does not see.

Mismatch (mc_read_snm, read bench, 40 fixed-seed samples at tt, same run): least 652.36 mV
(sample 30), greatest 774.30 mV (sample 6), mean 730.8 mV, standard deviation 28.1 mV, against
the 200 mV limit.

Second method (`char/tests/test_snm_second_method.py`, pytest, 2026-12-24): on the schematic
core at tt with the kit's `.lib` models, noise sources in series with both inverter inputs found
by bisection give 725.95 mV where the rotated-axis method gives 725.93 mV. (The extracted-cell
figure above, 751.70 mV, comes from signoff's model set and the extracted netlist.)

![Butterfly, hold, tt](butterfly_hold_tt.png)

The butterfly at tt (hold, extracted), drawn by `python3 -m crustchar.butterfly_plot` from the
tt run folder of the same signoff run.

## Primitive sample cells

Areas are the bounding box of every drawn layer, as `signoff run signoff/sram8t.toml` reports them
(`CELL.area_um2`); the run and its date are in the table's last column.

| cell | what it holds | area (um2) | run |
|---|---|---|---|
| cc_s_diffrow_nmin | DiffRow: one nfet 0.42/0.15, ptap strap | 1.6005 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_diffrow_pmin | DiffRow: one pfet 0.42/0.15 in its n-well, ntap strap | 1.9656 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_diffrow_n4 | DiffRow: 4 nfets 0.42/0.15, all 5 junctions contacted | 4.5313 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_diffrow_nstack2 | DiffRow: 2 nfets in series, middle junction uncontacted | 3.2119 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_diffrow_njog | DiffRow: nfets 0.84/0.15 and 0.42/0.15, diffusion jogged between | 3.5041 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_diffrow_n3w2 | DiffRow: 3 nfets 2/0.15 | 6.5606 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_diffrow_p3w2 | DiffRow: 3 pfets 2/0.15 in their n-well | 7.3235 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_tapstrap_pmin | TapStrap: ptap 0.41 um long under an nfet | 1.6005 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_tapstrap_p5 | TapStrap: ptap 5 um long under an nfet | 8.6625 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_tapstrap_nmin | TapStrap: ntap 0.41 um long under a pfet | 1.9656 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
| cc_s_tapstrap_n5 | TapStrap: ntap 5 um long under a pfet | 9.7552 | signoff run signoff/sram8t.toml, 2026-12-24 (signoff 1.6c) |
