# crustcell datasheet

Figures appear here only with the run that made them. Nothing of the 8T cell, its column or its
arrays is built yet; the open rows are in `signoff/pending`.

## Operating rules

- Supply 1.8 V, 27 C, corners tt, ss, ff, sf and fs (the specification's table).
- WWL[i] and RWL[i] must never be high together for the same row i: with the keeper off, a bit
  written from 1 to 0 during its own read keeps the old value on DOUT while a bit written from 0
  to 1 shows the new one, so the word read would be neither the old nor the new word. A read of
  one row while another row is written is allowed; the bench that shows it is not built yet
  (`todo:bench:read_during_write`).
- Every column is written on every write: each WBL/WBLB pair has its own write driver and there
  is no column select, so no cell is ever half selected.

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
