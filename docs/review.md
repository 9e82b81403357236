# Review table

The findings of the architecture's design review (R1 to R10) and of the second review of the plan
(S1, S2), each with what covers it in this project now. "Not built yet" means the part is not
built; its row in `signoff/pending` names it.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | A lone tap strap or guard ring cannot pass signoff's analog LVS ("the schematic holds no device") | each primitive is signed off through sample cells holding the smallest device it serves: `cc_s_tapstrap_pmin`, `cc_s_tapstrap_p5` (ptap under a 0.42/0.15 nfet), `cc_s_tapstrap_nmin`, `cc_s_tapstrap_n5` (ntap under a pfet in its n-well), and every `cc_s_diffrow_*` with its body strap | TapStrap samples pass drc, lvs, pex and lef in `signoff run signoff/sram8t.toml`; GuardRing samples not built yet |
| R2 | The write-trip bench can lose its state and pass | the forced-state, no-collapse and inside-the-sweep rules of the write bench | not built yet (`todo:bench:write`) |
| R3 | The sizing faults cannot be planted if PD and PG share one width | `DiffRow` takes a width and length per gate and jogs the diffusion between neighbours of different width (`cc_s_diffrow_njog`: 0.84 um beside 0.42 um, clean in drc and lvs); the cell's n-strip gives PD and PG their own widths from the sizing routine; the read stack is sized at the 0.42 um minimum, so its half is under difftap.2 and the halved_read_stack fault cannot be built | DiffRow and cell parts built; faults not built yet (`todo:fault:widened_pulldown`, `todo:fault:halved_read_stack`) |
| R4 | The write-read transient can pass without a real 0-to-1 write | the rw bench starting from a forced, checked state | not built yet (`todo:bench:rw`) |
| R5 | The mismatch write-read row shows no mismatch when rw prints only rw.ok | analog figures printed beside rw.ok | not built yet (`todo:bench:rw`) |
| R6 | Hold leakage is about 40% simulator conductance; the worse state is noise | gmin 1e-15 and a small abstol; the report gives the gap and the solver's resolution | not built yet (`todo:bench:leak`, `todo:report:leakage`) |
| R7 | `rebuilt` cannot fail in CI if `make views` refreshes views/ | `make views` writes build/ only; `make update-views` copies and CI never calls it; the `stale_views` fault (one width in `src/cells.rs` changed, views untouched) | the fault is caught by rebuilt in `signoff run signoff/sram8t.toml` |
| R8 | The CI budget undercounts the pattern runs | 10 pattern runs budgeted; period and step fixed from a timed extracted run | not built yet (`todo:bench:pattern`) |
| R9 | The build steps were far over one issue each | thirteen steps, each with one bounded flow run | the issues follow that order |
| R10 | The area estimate was optimistic | staggered poly contacts are how `DiffRow` draws every row (neighbouring gates put their pads on opposite sides; a same-side pair is refused with poly.2); the cell's own poly contacts are placed one by one in its description, `src/bitcell/bit8t.rs` | cell_area met: cc_bit8t.area_um2 = 11.504 against 12 (`signoff run signoff/sram8t.toml`, 2026-12-24); about 4% under the limit, still the tightest binding row |
| S1 | No CI step runs the guard ring check on the layouts that ship: a ring cut to let rows out passes drc, lvs and every row | the guard ring check will run in `.ci/run` and in `make` after `make views`, on every built array and block; a missing layout or an open ring fails | not built yet (`todo:check:guard_ring`): no array or block and no guard ring exist yet |
| S2 | Reading and writing the same row in one cycle returns old OR new per bit | operating rule: WWL[i] and RWL[i] never overlap for the same row; different rows may overlap (stated in docs/datasheet.md, "Operating rules"); a bench that reads one row while writing another | rule stated; bench not built yet (`todo:bench:read_during_write`) |
