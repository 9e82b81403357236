# crustcell datasheet

## The 8T cell, cc_bit8t

`cc_bit8t` is a decoupled-read 8T cell, after the 8T cell of "An 8T-SRAM for Variability
Tolerance and Low-Voltage Operation in High-Performance Caches" (Chang et al., section
"Principle of SRAM cell transistor sizing"). A 6T core is written through WWL and the
differential pair WBL/WBLB. A two-transistor stack reads it onto RBL without touching the
storage nodes. RBL is precharged high and falls when Q = 1 and RWL is high, so a sense inverter
on RBL gives Q.

### Ports

| port | direction | use |
|---|---|---|
| WWL | input | write word line, gate of PG1 and PG2 |
| RWL | input | read word line, gate of RA |
| WBL | inout | write bitline on the Q side |
| WBLB | inout | write bitline on the QB side |
| RBL | inout | read bitline, precharged high, pulled low through RA and RD when Q = 1 |
| VDD | supply | 1.8 V, pull-ups and n-well |
| VSS | supply | ground, pull-downs, read stack and substrate |

The SPICE subcircuit takes the ports in that order. Q and QB are labelled on met1 inside the cell
so that a bench can probe and force them (`xdut.q`, `xdut.qb`). They are not ports.

### Devices

All devices are `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`, at the sizes that the
sizing routine chose (below).

| device | kind | drain gate source body | W (um) | L (um) |
|---|---|---|---|---|
| PU1 | pfet | Q QB VDD VDD | 0.42 | 0.15 |
| PU2 | pfet | QB Q VDD VDD | 0.42 | 0.15 |
| PD1 | nfet | Q QB VSS VSS | 0.42 | 0.15 |
| PD2 | nfet | QB Q VSS VSS | 0.42 | 0.15 |
| PG1 | nfet | WBL WWL Q VSS | 0.42 | 0.15 |
| PG2 | nfet | WBLB WWL QB VSS | 0.42 | 0.15 |
| RD | nfet | m Q VSS VSS | 0.42 | 0.15 |
| RA | nfet | RBL RWL m VSS | 0.42 | 0.15 |

### Layout

From bottom to top, the cell holds:

1. a ptap strap under the VSS rail;
2. the n-strip WBL, PG1, Q, PD1, VSS, PD2, QB, PG2, WBLB;
3. a gap holding the pass gates' poly contacts (WWL on met1), QB's poly contact and RA's poly
   contact (RWL on met1);
4. the n-well with the p-strip Q, PU1, VDD, PU2, QB on the same poly lines as the pull-downs,
   and beside it, outside the well, the read stack VSS, RD, m, RA, RBL with an uncontacted
   middle junction;
5. Q's poly contact above the p-strip, whose poly turns to become RD's gate, and the ntap strap
   under the VDD rail.

Q and QB cross on li1 over poly. WBL, WBLB and RBL run vertically on met2. A VSS and a VDD met2
strap run through every cell, so that the rails of an array are joined by metal. Horizontal met1
(rails and word lines) runs to the cell's outline, so abutting cells join.

The 2 x 2 sample `cc_s_bit8t_2x2` places four cells as the tiler does: rows mirrored about the
shared rails, columns abutting.

Figures of `signoff run signoff/sram8t.toml` (signoff 1.6c, 2026-12-24, on the views committed
with this datasheet):

| figure | value | limit |
|---|---|---|
| cc_bit8t.area_um2 (3.545 um x 3.245 um, every layer's bounding box) | 11.504 | 12 |
| cc_bit8t.wiring_fF (parasitics "rc") | 5.55 | |
| cc_s_bit8t_2x2.area_um2 | 41.406 | |

Both cells are clean in DRC (the kit's KLayout deck and Magic's full rules) and LVS in that run.

## Arrays

The tiler (`src/array/tiler.rs`) places cells in rows mirrored about the shared rails and in
abutting columns. The arrays `cc_array8x8` and `cc_array16x16` add dummies round the cells and a
ptap guard ring. Each edge carries the strips that a neighbouring cell would turn towards it, as
off dummies on that cell's poly lines, so that within 0.555 um of its outline every cell sees the
interior's diffusion and gates. The ring is joined to VSS on met1 and keeps at least 0.505 um from
every tap inside. No strap is added, because every cell carries a ptap and an ntap under its rails
and met2 VSS and VDD straps, which puts every diffusion far inside the 15 um of LU.2 and LU.3 and
meshes the supplies at the cell pitch. The SPICE instantiates `cc_bit8t` once a cell and holds its
definition. `crustcell array ROWS COLS` writes any size.

| port | one per |
|---|---|
| WWL{i}, RWL{i} | row i |
| WBL{j}, WBLB{j}, RBL{j} | column j |
| VDD, VSS | array |

From `signoff run signoff/sram8t.toml` (signoff 1.6c, 2026-12-24), both clean in DRC and LVS and
passing the guard ring check (`make check-layout`):

| array | area (um2) | per bit (um2) | wiring_fF (parasitics "c") |
|---|---|---|---|
| cc_array8x8 | 885.04 | 13.83 | 316.96 |
| cc_array16x16 | 2945.24 | 11.50 | 1259.58 |

The whole run's drc, lvs and pex took 8, 6 and 6 s over all 19 cells. In a configuration that
held cc_array16x16 alone, drc took 6.6 to 7.1 s, lvs 5.2 to 5.6 s and pex 5.2 to 5.7 s over three
runs. `crustcell array 64 64` took 2.44 to 3.77 s wall and 198.8 MB at peak over three runs
(`/usr/bin/time -v`) and wrote 36.9 MB of GDS. The p-strip of the cell beyond the last column is
not repeated as a dummy, since its end caps would stand 0.045 um from the n-strip dummy's
contacts, so from 0.56 um out the last column's surroundings differ from the interior's
(`miss:test:edge_context_reaches_the_next_p_strip`).

## Read column, cc_col16

`cc_col16` (`src/periph/column.rs`) holds 16 cells on one RBL, WBL and WBLB, with the arrays'
edge dummies, and under row 0 the precharge with its keeper and the sense inverter, all inside
one ptap guard ring. Row 0 is nearest the sense inverter and row 15 farthest. The periphery
stands mirrored with its pins facing the cells, the sense inverter on the left and the precharge
under RBL on the right, their n-wells abutting. RBL comes down on met2 to the precharge drain and
branches on met1 to the sense inverter's gate. DOUT runs on met1 to the keeper's gate. The cells'
VDD strap continues down on met2 to the periphery's VDD rails, and the sense inverter's VSS rail
joins the ring on met1. The constructor sizes the keeper by the keeper rule (below) for the
column's rows and refuses a column the keeper cannot hold.

| port | use |
|---|---|
| WWL{i}, RWL{i} | row i, 0 to 15 |
| WBL, WBLB | write bitlines |
| RBL | read bitline, brought out for benches |
| PRE_B | precharge, active low |
| DOUT | sense output, equal to the read cell's Q |
| VDD, VSS | supplies |

The SPICE subcircuit takes the ports in that order and instantiates `cc_bit8t` once a row, the
precharge as `cc_col16_precharge` and `cc_sense`. The column measures 9.33 by 51.165 um
(477.37 um2). In `signoff run signoff/sram8t.toml` of 2026-12-24 it is clean in drc, lvs, pex and
lef, and it passes the guard ring check (`make check-layout`).

### Periphery cells

Each periphery cell is two single-finger devices from DiffRows with their drains joined, the gate
contacts below and the straps above. Each is clean in drc, lvs, pex and lef alone in the same run.

| cell | devices (W/L in um) | area (um2) |
|---|---|---|
| cc_inv | MN 0.42/0.15, MP 0.84/0.15 | 4.95 |
| cc_sense | MN 0.42/0.15, MP 2.0/0.15 | 7.71 |
| cc_rbl_precharge | MPRE 1.0/0.15 on PRE_B, MKEEP 0.42/0.85 on DOUT, both from VDD to RBL | 6.22 |

The sense inverter's constructor refuses a pfet that does not outdrive its nfet by 1.5 times at
tt, so that its threshold stands above VDD/2 there. On the extracted column the threshold is
928.1 mV at tt, 929.5 mV at ss, 931.6 mV at ff, 1019.7 mV at fs and 836.0 mV at sf (keeper bench,
run below), so at sf it lies under VDD/2. A wider pfet does not mend that: the sense inverter
alone at sf switches at 884 mV with a 5 um pfet, the widest single finger (schematic, ngspice).

### Keeper

The keeper rule (`src/periph/keeper.rs`) takes the shortest keeper, in 50 nm steps, whose
modelled current stays 4.4 times under the read stack's at the corner where the read stack least
outdrives it, and then requires it to hold RBL at a 100 mV droop against the off current of the
other 15 cells' read stacks by 1000 times at every corner of the device table. With the committed
table the read is weakest at fs and the hold at sf, and the rule gives 0.42/0.85 um. The 4.4
stands 10 % over the keeper_read row's 4, since the extracted column loses more read current than
keeper current.

The keeper bench (`benches/keeper.sp`, `crustchar.keeper`) measures both margins on the extracted
column with the currents separated between copies of the column. The hold ratio is the keeper's
current with RBL 100 mV under VDD over the RBL leakage of the column with 15 rows storing 1, the
leakier value at every corner. The read ratio is row 15's read current over the keeper's current
with RBL at the sense threshold. From `signoff run signoff/sram8t.toml` of 2026-12-24:

| corner | keeper at 100 mV droop (uA) | leakage (pA) | keeper_hold (at least 1000) | read (uA) | keeper at the threshold (uA) | keeper_read (at least 4) |
|---|---|---|---|---|---|---|
| tt | 2.7972 | 0.794 | 3.52e6 | 91.81 | 12.67 | 7.25 |
| ss | 2.4790 | 0.035 | 7.02e7 | 71.07 | 10.85 | 6.55 |
| ff | 3.1083 | 9.518 | 3.27e5 | 112.42 | 14.35 | 7.84 |
| sf | 2.5633 | 11.796 | 2.17e5 | 107.02 | 10.98 | 9.75 |
| fs | 3.0289 | 1.800 | 1.68e6 | 76.14 | 14.19 | 5.37 |

The leakage counts everything on RBL, the RBL drain junctions included, which the rule leaves
out. A 0.50 um keeper, from the rule when it judged the read at ss alone at a margin of 4, gave
3.98 at ss and 3.29 at fs in the same bench.

### Read timing

The rbl bench (`benches/rbl.sp`, `crustchar.rbl`) writes rows 0 to 14 to 0 and row 15 to 1
through WWL, releases PRE_B and raises RWL of row 15. A second copy of the column holds RBL at
VDD for the read current, and a third drives RBL in a 200 mV triangle for its capacitance, which
counts the wire and every junction and gate on RBL. The rbl_fall row judges ss, and the project's
stretch row rbl_every_corner runs the bench at every corner. From `signoff sim
signoff/sram8t.toml rbl` on the extracted column, 2026-12-24 (the ss figures equal those of the
whole `signoff run` on main):

| corner | rbl.fall_ns (at most 3) | rbl.read_ua | rbl.dout_ns | rbl.cap_ff | rbl.estimate_ns | rbl.estimate_ratio |
|---|---|---|---|---|---|---|
| tt | 0.0474 | 104.34 | 0.2738 | 17.457 | 0.0335 | 1.415 |
| ss | 0.0597 | 81.465 | 0.3701 | 17.755 | 0.0436 | 1.370 |
| ff | 0.0386 | 129.52 | 0.2114 | 17.192 | 0.0265 | 1.455 |
| sf | 0.0390 | 123.53 | 0.2418 | 16.868 | 0.0273 | 1.428 |
| fs | 0.0585 | 86.434 | 0.3163 | 18.029 | 0.0417 | 1.403 |

The fall runs from RWL at VDD/2 to RBL 200 mV down, the DOUT delay from RWL at VDD/2 to DOUT at
VDD/2, and the estimate is C x 200 mV / I. At sf the sense threshold lies under VDD/2, yet DOUT
comes 0.24 ns after RWL, since the read current there is the second largest.

The project's row rbl_estimate holds the ratio between 0.8 and 2.4 at ss, so that a capacitance
or a current off by a factor of 2 either way fails. The ratio lies over 1 because the read current
is taken at its peak with RBL at VDD and the RWL edge adds its own time. The sizing routine
assumed 30 fF for RBL, and the extracted column carries 17.8 fF. Releasing PRE_B lifts RBL
208 mV over VDD through the precharge device's channel charge and overlap (PRE_B's wire couples
0.08 fF to RBL in the extraction). The keeper brings it back to 45 mV over VDD by the time RWL
rises 1 ns later, and the fall is measured from there (`rbl.txt` of the ss run).

### RBL margin

The RBL margin study (`char/studies/rbl_margin.py`, report `char/studies/rbl_margin.md`) runs the
rbl bench at ss on the schematic column with 30 fF on RBL in place of the wire, RD and RA
lengthened in every cell so that their W/L is divided by a factor.

| W/L divided by | fall (ns) | DOUT delay (ns) | result |
|---|---|---|---|
| 1 | 0.1033 | 0.5500 | pass |
| 2 | 0.1344 | 0.7099 | pass |
| 4 | 0.2451 | 1.3183 | pass |
| 8 | 0.4986 | 3.0359 | pass |
| 16 | | | fail, RBL settles at 1.31 V against the keeper and DOUT never rises |
| 24, 32 | | | fail, RBL settles higher and DOUT never rises |

The keeper, not the 3 ns limit, ends the read: the fall never nears 3 ns before the read stack
loses to the keeper. The read stack is at the 0.42 um minimum width, so the `halved_read_stack`
fault, which halves its width, is refused by the constructor and cannot be built. It stays open
in `signoff/pending`, and the factor 2 row stands for it.

The crossings ss_rc_high for the rbl bench and ff_rc_low for the keeper bench (`signoff sim
signoff/sram8t_crossings.toml`, 2026-12-24) gave the figures of ss and ff within 0.002 %.

## Word-line and write drivers

### Logic rows

The drivers are drawn as logic rows (`LogicRow`, `src/periph/logic.rs`), the way a standard cell
is: an n DiffRow over a ptap strap under a met1 VSS rail, a p DiffRow in the n-well under an
ntap strap and a met1 VDD rail, and vertical poly gates shared by both rows, each contacted once
in the gap between them. The frame has cc_bit8t's height and rails, read from the cell's built
layout, and the rails run to the left and right outline. So rows of drivers mirror about shared
rails as the array's rows do, and stand beside them at the row pitch of 2.65 um, VSS rail to
VDD rail. Every other shape keeps half its spacing rule inside the outline, so that copies also
abut side by side. cc_bit8t's frame leaves 1.2 um for one n finger and one p finger together, or
0.86 um where a NAND2 of two or more fingers needs two contact levels. The constructor refuses a
finger that does not fit, naming the stage, the width and the frame. A frame may be taller for a
cell that does not stand beside a row.

### Cells

| cell | ports | devices (W/L in um, one SPICE line a finger) | size (um) | area (um2) |
|---|---|---|---|---|
| cc_nand2 | A B Y VDD VSS | nfets on A (next to VSS) and B (next to Y) 0.54/0.15, pfets 0.66/0.15 | 1.51 x 3.245 | 4.90 |
| cc_wl_driver | IN WL VDD VSS | stage 1, 2 fingers of n 0.45 and p 0.75; stage 2, 9 fingers of n 0.45 and p 0.75 | 5.94 x 3.245 | 19.28 |
| cc_write_driver | WE DIN WBL WBLB VDD VSS | inverter n 0.42, p 0.78; two NAND2s of 2 fingers an input, n 0.75 and p 0.5 a finger | 3.545 x 9.325 | 33.06 |

All lengths are 0.15 um. In cc_nand2, 0.54 um of nfet and 0.66 um of pfet give the two series
nfets and one pfet about the same saturation current at tt. It is the brick for row-pitched
logic.

`cc_wl_driver` is two inverters, IN to WL_B to WL, so it does not invert. One type serves WWL and
RWL. A word line of 16 cells carries about 32 fF (16.2 fF for 8 cells, measured on the extracted
cc_array8x8). With the sf pfet's 137 uA/um, 2.2 R C stays under 0.2 ns with 6 um of pfet or more,
and the second stage's nine fingers give 6.75 um of pfet and 4.05 um of nfet. The first stage is
about a quarter of the second.

`cc_write_driver` drives WBL = NAND(WE, DIN_B) and WBLB = NAND(WE, DIN), DIN_B from an inverter
on DIN. While WE is low both write bitlines stand at VDD, driven, never floating. WE drives each
NAND2's series nfet next to the output, since it switches last. A write bitline of 16 rows carries
about 14 fF, and the two series 1.5 um nfets of a NAND2 pass about 259 uA at ss, which takes 16 fF
with the drain through 0.9 VDD in 0.10 ns. Three rows, each as wide as cc_bit8t, stack mirrored
about shared rails: the WBLB NAND2 at the bottom, the inverter, and the WBL NAND2 under a VSS rail
that an array's row 0 can share. The NAND2 rows stand in frames 3.635 um tall. WBL and WBLB leave
the top edge on met2 at the x of the cell's WBL and WBLB straps, DIN and WE enter at the bottom
edge on met2, and the driver keeps RBL's x free of met2 so that a column's RBL can pass. The
constructor reads the column pitch from cc_bit8t and refuses a driver one finger wider than it
fits (a NAND2 of 3 fingers an input is 3.23 um wide, and one of 4 is refused).

Three sample cells put copies together so that DRC sees them abut: `cc_s_wl_driver_4`, four word-line
drivers stacked as array rows (6.80 x 11.14 um, 75.75 um2), `cc_s_write_driver_2`, two write
drivers side by side at the column pitch (7.09 x 9.44 um, 66.93 um2), and `cc_s_logicrow_nand2x3`,
an inverter into a NAND2 of three fingers an input on two contact levels (4.22 x 3.245 um,
13.69 um2). No signed-off sample puts two word-line drivers side by side. Every cell and sample is
clean in drc, lvs, pex and lef in the run below.

### Timing

The wl bench (`benches/wl.sp`, `crustchar.wl`) drives WWL0 of the extracted cc_array16x16 from
the extracted cc_wl_driver, every other line held. The wdrv bench (`benches/wdrv.sp`,
`crustchar.wdrv`) drives WBL0 and WBLB0 of the same array from cc_write_driver with DIN at each
value and WE rising, and judges the truth table at settled points. Methods, time steps and the
hand estimates are in `char/README.md`. From `signoff run signoff/sram8t.toml` on main at
13e22a3, 2026-12-25, whose whole run took 466 s on 8 cores:

| corner | wl.rise_ns (at most 0.2) | wl.fall_ns | wl.delay_ns | line (fF) | wdrv.fall_ns (at most 0.3) | wdrv.ok | bitline (fF) | pull-down (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0832 | 0.0670 | 0.1146 | 32.279 | 0.1074 | 1 | 14.800 | 417.6 |
| ss | 0.0986 | 0.0803 | 0.1404 | 32.125 | 0.1284 | 1 | 15.253 | 349.7 |
| ff | 0.0723 | 0.0583 | 0.0960 | 32.500 | 0.0897 | 1 | 14.299 | 500.3 |
| sf | 0.0918 | 0.0665 | 0.1130 | 32.272 | 0.0935 | 1 | 14.004 | 467.2 |
| fs | 0.0777 | 0.0707 | 0.1194 | 32.351 | 0.1252 | 1 | 15.759 | 369.5 |

The later bitline is WBLB at every corner, by 11 to 13 ps. The project's rows wl_estimate and
wdrv_estimate hold each figure against its hand estimate at ss: the rise over 2.2 R C, R from the
device table's pfet saturation current over the second stage's 6.75 um and C the line above, is
0.745 (bounds 0.65 and 0.9), and the fall over C x 0.9 VDD / I, with the bitline and the held
pull-down current above, is 1.817 (bounds 1.3 and 2.5). The wl bench reads WWL0 at its pin on
the array extracted with capacitance alone. One run at ss on the array extracted with wire
resistance put the line's far end 0.55 ps behind the pin and left the rise unchanged within
0.1 ps (`char/README.md`).

## The 8x8 block, cc_sram8x8

`cc_sram8x8` (`src/block/sram.rs`) is the block the acceptance pattern runs on: the 64 cells of
`cc_array8x8` in the array's pitch and mirroring with its edge dummies, a `cc_wl_driver` on each
row's WWL at the left and on its RWL at the right, and a column foot under each column, all in
one ptap guard ring. The drivers mirror about shared rails as the rows do, so each stands beside
its row at the 2.65 um row pitch, and they keep nsdm.1 (0.38 um) clear of the dummies. Their
rails and outputs cross the dummy columns on met1, and the array is drawn without the met1 VSS
spines that cc_array8x8 has at its sides, which those lines would cross. The feet stand 0.38 um
under the bottom dummies, and their WBL, WBLB, RBL and VDD routes run up on met2 into the straps
of row 0. Every VSS rail joins the ring on met1 at both sides. The constructor refuses fewer than
two rows, an odd count of rows (the top row's dummies would change kind), no column, and a cell
whose width is not the feet's pitch.

### Column foot

The cc_col16 periphery stands side by side in 9.33 um and does not fit under a 3.545 um column,
so each foot (`cc_sram8x8_foot`, `src/periph/foot.rs`) stacks the same devices in the column's
width, from the top:

| part | devices (W/L in um) | drawn as |
|---|---|---|
| cc_write_driver | as in "Cells" above | three logic rows, 9.325 um tall |
| precharge and keeper | MPRE 1.0/0.15 on PRE_B, MKEEP 0.42/0.85 on DOUT, both from VDD to RBL | the pair of cc_rbl_precharge on the driver's bottom VDD rail and ntap |
| PRE_B and WE buses | | met1, 0.26 um wide, across the foot |
| sense inverter | n 0.42/0.15, p 2.0/0.15 | a logic row 4.465 um tall, turned so that its input lies under RBL |

The keeper rule gives 0.42/0.85 um for 8 rows, as for 16, since the read limit sets the length.
The sense inverter keeps cc_sense's sizes and the constructor's check that its pfet outdrives
its nfet by 1.5 times at tt. RBL comes down on met2 to the precharge drain and on to the sense
input, DOUT rises on met2 from the sense output to the keeper gate and leaves at the bottom edge
beside DIN, WE drops from the driver to its bus, and the driver's VDD strap continues down to the
sense row's VDD rail. One n-well runs from the driver down over the sense pfet. Every rail and
bus runs to the foot's outline, so that feet abut into rails and buses across the block. The
foot measures 3.545 x 16.18 um.

### Ports

| port | one per | pin |
|---|---|---|
| WSEL{i} | row | met2, left edge; write select into row i's WWL driver, active high |
| RSEL{i} | row | met2, right edge; read select into row i's RWL driver, active high |
| WE | block | met2, bottom edge; write enable of every write driver, into the B input of both its NAND2s. Its load is 24 um of nfet and 16 um of pfet gate and 34.17 fF of wire and coupling capacitance in the project's extraction (`make views` on a53fe8c) |
| DIN{j} | column | met2, bottom edge; data written into column j |
| PRE_B | block | met2, bottom edge; precharges every RBL while low |
| DOUT{j} | column | met2, bottom edge; sense output, equal to the read cell's Q |
| VDD | block | met2, top edge, on the top row's VDD straps |
| VSS | block | met2, top edge, on the top row's VSS straps, and the ring's top side on met1 |

The SPICE subcircuit takes the ports in that order. It instantiates `cc_bit8t` once a cell,
`cc_wl_driver` once a row on each side and the foot once a column, the foot holding
`cc_write_driver`, the precharge and the sense inverter, with no `m=`. Every signal pin crosses
the ring on met2, which the ring does not use, so a router reaches it from outside. OpenROAD 26Q2
reads the LEF after the kit's `sky130_fd_sc_hd__nom.tlef` without a warning and finds the macro
46.785 x 42.48 um with 36 pins.

### Area

| part | area (um2) | share |
|---|---|---|
| block, 46.785 x 42.48 um | 1987.4 | 100 % |
| cells at their pitch, 64 x 3.545 x 2.65 um | 601.2 | 30.3 % |
| word-line drivers at the row pitch, 16 x 5.94 x 2.65 um | 251.8 | 12.7 % |
| column feet, 8 x 3.545 x 16.18 um | 458.9 | 23.1 % |
| dummies, clearances, ring and the empty corners | 675.5 | 34.0 % |

That is 31.05 um2 a bit, of which the periphery (drivers and feet) takes 35.8 %. The kit's OpenRAM
macro `sky130_sram_1kbyte_1rw1r_32x256_8` is 479.78 x 397.5 um in its LEF, 23.28 um2 a bit over
8192 bits, so the 64-bit block spends a third more area a bit than a macro whose periphery is
shared by 128 times as many bits.

In `signoff run signoff/sram8t.toml` on main at f3988a9 (2026-12-25), the block is clean in drc,
lvs, pex (wire resistance extracted) and lef, and it passes the guard ring check (`make
check-layout`). That run's drc, lvs and pex took 12, 8 and 13 s over all 30 cells.

### Extraction

The block's benches run on the project's own extraction (`pex/`, README "The project's
extraction"): every signal net with its wire resistance and all capacitance, VDD and VSS one
node each. signoff's full "rc" extraction puts 21,273 of its 25,840 resistors on the supplies
and simulated the pattern about four times slower (design review P1). On 82cf9df, `make
check-extraction` finds 1160 devices, 4022 resistors and 10,455 capacitors in the project's
netlist, and every signal net's capacitance within 3e-6 of signoff's "rc" netlist of the same
layout. The supplies' resistance is left out of these benches, and its comparison
with signoff's full netlist is not built yet (`todo:bench:supply_rc`).

### Pattern test

The pattern bench (`benches/pattern.sp`, `char/README.md` "The pattern bench") writes and reads
back four patterns, checkerboard, all ones, all zeros and the diagonal, each as 8 row writes and
then 8 row reads, 256 bits. Only PWL sources on the block's inputs drive it, and each DOUT
carries 2 fF. A write cycle sets DIN with WE high and pulses one WSEL. A read cycle releases
PRE_B, pulses one RSEL, strobes every DOUT before RSEL falls and lowers PRE_B.

| event | write cycle | read cycle |
|---|---|---|
| DIN settles | 0 | |
| PRE_B rises | | 0.20 |
| WSEL or RSEL rises | 0.25 | 0.25 |
| DOUT strobed | | 0.70 |
| WSEL or RSEL falls | 0.75 | 0.75 |
| PRE_B falls | | 0.80 |

Times are fractions of the cycle, which is 2 ns at 1.8 V and 4.5 ns at 1.2 V (2 ns x (1.8 V /
VDD)^2). WE is high through the 8 write cycles of a pattern and low through its reads. From
the whole `signoff run signoff/sram8t.toml` on 82cf9df (2026-12-25, 8 cores), where each run
took 3.5 to 4.2 min:

| corner | bits at 1.8 V (at least 256) | read (ns) | margin (mV) | bits at 1.2 V (stretch, 256) | read (ns) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 256 | 0.3532 | 900.0 | 256 | 0.9095 | 600.0 |
| ss | 256 | 0.4550 | 899.6 | 256 | 1.4106 | 599.4 |
| ff | 256 | 0.2796 | 900.0 | 256 | 0.6462 | 600.0 |
| sf | 256 | 0.3251 | 900.0 | 256 | 0.7695 | 600.0 |
| fs | 256 | 0.3936 | 899.8 | 256 | 1.2957 | 599.4 |

The read is the latest DOUT rising through VDD/2 after its RSEL over the reads of a 1, and the
margin is the least distance of a strobed DOUT from VDD/2 on the written side. At ss the latest
read leaves 0.445 ns to the strobe at 1.8 V and 0.61 ns at 1.2 V. The margin sits at the rail,
since DOUT settles long before the strobe, so the read delay is the figure that shows a slow
corner. At ss and 1.8 V it stands 1.323 times over the hand figure of 0.3440 ns, the word-line
driver's delay plus C x (VDD - V_M) / I for RBL and the sense pfet's charge of DOUT
(`char/studies/read_delay.md`).

The planted fault `reversed_write_selects` wires WSEL{i} to row 7 - i in the block's netlist
and layout alike, which drc and lvs pass. The bench reads 176 bits at every corner in the
same run (the checkerboard inverted and 16 bits of the diagonal), so pattern_8x8 fails.

## Operating rules

- Supply 1.8 V, 27 C, process corners tt, ss, ff, sf and fs.
- WWL[i] and RWL[i] must never be high together for the same row i. With the keeper off, a bit
  written from 1 to 0 during its own read keeps the old value on DOUT while a bit written from 0
  to 1 shows the new one, so the word read would be neither the old nor the new word. A read of
  one row while another row is written is allowed. The bench that shows it is not built yet
  (`todo:bench:read_during_write`).
- WE must be high, with DIN settled, before a WWL rises and until it has fallen. Its driver must
  bring WE over VDD/2 before WSEL rises, at 1.2 V as at 1.8 V, against the load given in "Ports"
  of "The 8x8 block". The pattern test's results were taken with ideal sources on every input,
  each edge a 40th of the cycle long. With WE low the write drivers hold both write bitlines at
  VDD, so a raised WWL puts every cell of its row in the 6T read condition. That is a disturb with
  a small margin, not an operation. The disturb bench judges it ("Write-port disturb" below):
  222.02 mV at sf, the least corner, and 127.23 mV in the least of 40 mismatch samples at tt.
- Every column is written on every write. Each WBL/WBLB pair has its own write driver and there
  is no column select, so no cell is ever half selected.

## Sizing

The sizing routine (`src/bitcell/sizing.rs`) keeps PD and PU at the 0.42 um minimum width. It
widens PG until the modelled write trip at the worst corner reaches 1.25 times the 300 mV limit,
and the read stack until the modelled RBL fall on 30 fF at the worst corner is a tenth of 3 ns.
It reads the device table `char/device_table.toml`, written by `python3 -m
crustchar.device_table` on the kit's combined models. The write model is
V_trip = (VDD - Vt)(1 - sqrt(PR/2)), with PR the pull-up ratio
(Idsat_p W_pu) / (Idsat_n W_pg) and Vt the nfet's square-law threshold from Idsat and Idhalf.
The read model takes half of one device's Idsat for the two-high stack.

`crustcell sizing` gave, on 2026-12-24:

| figure | value |
|---|---|
| worst write corner | fs (lowest modelled trip) |
| pull-up ratio at fs | 0.6061 |
| modelled write trip at fs | 503.9 mV |
| worst read corner | ss (least nfet Idsat) |
| modelled read current at ss | 72.44 uA |
| modelled RBL fall, 30 fF, 200 mV | 0.0828 ns |

Each model was held once against ngspice on the combined models (`cargo test --release --test
write_trip_model --test read_current`, 2026-12-24):

| figure | model | ngspice | model / ngspice |
|---|---|---|---|
| write trip, schematic 6T at fs, DC sweep of WBL | 503.9 mV | 558.2 mV | 0.903 |
| read current, RD and RA in series at ss | 72.44 uA | 82.79 uA | 0.875 |

The write trip measured on the extracted cell is under "Write trip".

## Static noise margins

The benches `benches/hold.sp` and `benches/read.sp` run on the extracted cell (parasitics "rc").
Each forces Q through a source and sweeps it while QB is recorded, then forces QB and records Q.
Hold keeps WWL and RWL low. Read raises RWL with RBL at VDD. The post script `crustchar.snm`
prints the smaller lobe as `snm_mv`, and both lobes.

### Method

`crustchar.snm` draws the two sweeps in one plane, Q along x and QB along y. Curve A is QB
against a forced Q, and curve B is Q against a forced QB. The plane is rotated by 45 degrees,
u = (x - y)/sqrt(2) and v = (x + y)/sqrt(2). Along a line of constant u, the segment between
the two curves is the diagonal of an axis-parallel square of side |v_A - v_B|/sqrt(2), and for
falling transfer curves that square lies inside the lobe. The largest square of a lobe is
therefore the largest |v_A - v_B|/sqrt(2) over that lobe's range of u. Both curves are
interpolated onto one grid of u that holds every sample of either curve, so the maximum is exact
for the interpolated curves. Differences within 1 uV, ngspice's node tolerance, count as
crossings.

The middle crossing is where v_A - v_B turns from positive to negative as u rises. lobe1 (Q low,
the upper-left lobe) is the positive run just below it, and lobe0 (Q high, the lower-right lobe)
the negative run just above it. Past each stored state the sweeps run on to the rail, and a run
there, negative from the first point of u or positive to its last, is no lobe. Where the curves
cross five times the cell has a third stable state between the stored ones. lobe1 is then the
first run and lobe0 the last, since each stored state's margin is the lobe that closes on it,
and the script prints `stable_states` as 3 in place of 2. The script gives no figure, and exits
3, when the curves cross once or coincide, since the cell then has one stable state. It exits 1
on curves that cross four times or more than five, on an outer lobe that runs the wrong way, on
a lobe whose largest square sits at an end of the shared range of u (the sweeps do not close
that lobe), on a curve that folds back on the rotated axes (a transfer slope of +1 or more) and
on an unreadable file. A curve with a rising stretch of slope between 0 and +1 is taken, though
there the square is no longer sure to clear the curve.

### Results

From `signoff run signoff/sram8t.toml` (signoff 1.6c, 2026-12-24, the run named above), in mV,
against the 300 mV limit of both rows:

| corner | hold.snm_mv | read.snm_mv |
|---|---|---|
| tt | 751.70 | 751.70 |
| ss | 781.22 | 781.22 |
| ff | 716.08 | 716.08 |
| sf | 677.34 | 677.34 |
| fs | 757.25 | 757.25 |

Read SNM equals hold SNM to the printed digit. With RWL high the read stack only loads Q with
RD's gate, which a DC sweep does not see. The kit's sf section holds the fast nfet and the slow
pfet (`char/README.md`), which gives the least margin.

Mismatch (mc_read_snm, the read bench at 40 fixed-seed samples at tt, same run): least 652.36 mV
(sample 30), greatest 774.30 mV (sample 6), mean 730.8 mV, standard deviation 28.1 mV, against
the 200 mV limit.

A second method (`char/tests/test_snm_second_method.py`, pytest, 2026-12-24) puts noise sources
in series with both inverter inputs of the schematic core at tt, on the combined models, and
finds the largest by bisection. It gives 723.81 mV for each lobe where the rotated-axis method
gives 723.80 mV on the same run. The extracted cell's 751.70 mV at tt differs from the schematic
core's by 3.9%.

![Butterfly, hold, tt](butterfly_hold_tt.png)

The hold butterfly at tt on the extracted cell, drawn by `python3 -m crustchar.butterfly_plot`
from the tt run folder of a signoff run of the same views.

### Write-port disturb

The disturb bench (`benches/disturb.sp`) is the hold bench with WWL at VDD and both write
bitlines at VDD, the state of every cell of a row whose WWL rises while WE is low. Each pass gate
lifts the node that stores 0 toward VDD, 308 to 365 mV over the corners with the other node
forced to VDD. The project's rows disturb_snm (every corner) and mc_disturb_snm (40 fixed-seed
samples at tt) ask for at least 100 mV. From the run named in "Timing" above, in mV:

| corner | disturb.snm_mv | lobe0_mv | lobe1_mv | stable states |
|---|---|---|---|---|
| tt | 313.87 | 315.99 | 313.87 | 2 |
| ss | 347.43 | 349.49 | 347.43 | 2 |
| ff | 270.83 | 272.64 | 270.83 | 2 |
| sf | 222.02 | 223.10 | 222.02 | 3 |
| fs | 393.85 | 396.21 | 393.85 | 2 |

At sf the cell has a third stable state in this bias, at Q = 0.851 V and QB = 0.858 V, where each
inverter's gain under its pass gate's load is about 0.9, and the curves cross five times. The
figure there is the smaller stored state's lobe (Method, above). Its inner lobes are about 6 mV,
so noise of 222 mV moves a stored state into the middle one, and the data is lost either way.
The schematic core at sf gives 212.20 mV a stored state (ngspice, outside signoff).

Mismatch at tt (mc_disturb_snm, same run): least 127.23 mV (sample 39), greatest 333.52 mV
(sample 26), mean 270.79 mV, standard deviation 37.8 mV, every sample with two stable states.
The same seeds at the other corners, run with `signoff sim signoff/sram8t.toml disturb --corner C`
outside the sign-off, gave a least of 82.51 mV at ff and 41.12 mV at sf, both sample 39, under
the 100 mV that the row asks at tt. At sf 9 of the 40 samples have a third stable state. The
crossings ss_rc_high and ss_rc_low gave the ss figures to every digit, and ff_rc_high and
ff_rc_low the ff figures, samples included.

## Write trip

The write bench `benches/write.sp` runs on the extracted cell with WWL and WBLB at VDD and RWL
low. A nodeset holds Q at VDD and QB at 0 while the first point of a DC sweep is solved, then
releases them, and WBL is swept from VDD to 0 in 360 steps (5 mV at 1.8 V). The post script
`crustchar.write_trip` takes the trip where Q - QB changes sign, interpolated between the point
where the cell still holds and the first where it has flipped, so each trip is known to one step.
It prints no figure unless Q - QB is above VDD/2 at the first point, stays above VDD/4 before the
crossing, changes sign once on neither the first nor the last step, and stays under -VDD/2 from
the crossing to the last point (`char/README.md`).

From `signoff run signoff/sram8t.toml` (signoff 1.6c, 2026-12-24), against the 300 mV limit:

| corner | write.trip_mv | first Q - QB (mV) |
|---|---|---|
| tt | 713.2 | 1462.8 |
| ss | 658.1 | 1485.8 |
| ff | 758.3 | 1434.5 |
| sf | 873.0 | 1436.6 |
| fs | 563.3 | 1490.3 |

fs, with the fast pfet pull-up and the slow nfet pass gate, is the hardest corner to write. The
same bench on the schematic cell at fs gives 558.2 mV, and a slow transient write (WBL ramped
from VDD to 0 in 1.8 us from a state set with `.ic`) gives 554.0 mV
(`char/tests/test_write_trip_second_method.py`, pytest, 2026-12-24).

### Write margin against the pull-down

The write-margin study (`char/studies/write_margin.md`, written by `python3 -m
studies.write_margin` in `char/`) widens PD1 and PD2 alone on the schematic cell at fs. The trip
falls from 558.2 mV at 0.42 um to 303.4 mV at 12 um and first fails the limit at 13 um
(298.4 mV). The extracted cell trips higher once the pull-down is wide: with 16 um it held at
313.4 mV in a signoff fault run. The widened_pulldown fault therefore takes 28 um, and the run
above measures the faulted cell at

| corner | write.trip_mv, PD1 and PD2 at 28 um |
|---|---|
| tt | 413.6 |
| ss | 393.5 |
| ff | 413.6 |
| sf | 513.6 |
| fs | 288.5 |

so spec:write_trip fails at fs and the fault is caught. The designed cell's pull-down is 31 times
narrower than the first failing width of the study.

## Write and read

The write-read bench `benches/rw.sp` runs a transient on the extracted cell. Q is forced to VDD
and QB to 0 through the operating point with `.ic` and released at t = 0. The cell is then
written 0, read, written 1 and read, and its state is checked before and after each write and
after the last read. RBL carries 30 fF, the column load of the sizing routine. One extracted
cell's RBL draws 0.83 fF, so 16 cells make 13.3 fF of it. A bench switch precharges RBL to VDD
and is released before each read. The timing and the checks are in `char/README.md`. The post
script `crustchar.rw` prints `rw.ok`, 1 when every check passes, with the analog figures beside
it.

mc_write_read runs the bench at 40 fixed-seed mismatch samples at tt. From the run named above:

| figure | least | mean | greatest |
|---|---|---|---|
| rw.ok | 1 | 1 | 1 |
| Q after write 0 (mV) | 0.000 | 0.001 | 0.004 |
| Q after write 1 (mV) | 1800.000 | 1800.000 | 1800.000 |
| RBL at the read of the 0 (mV) | 1792.5 | 1793.7 | 1794.9 |
| RBL at the read of the 1 (mV) | 0.018 | 0.096 | 0.224 |
| read current (uA) | 88.09 | 101.09 | 123.28 |

The project's own row write_read runs the same bench without mismatch at every corner, and each
corner writes and reads both values back (same run):

| corner | read current (uA) | RBL at the read of the 1 (mV) |
|---|---|---|
| tt | 100.14 | 0.089 |
| ss | 77.96 | 0.786 |
| ff | 124.24 | 0.012 |
| sf | 118.70 | 0.022 |
| fs | 82.70 | 0.397 |

Over the 40 mismatch samples the read current's standard deviation is 6.68 uA. The Q figures sit at the rails
and do not show the mismatch. The RBL figures and the read current do, and they let signoff judge
the row. RBL is strobed about 2 ns into the read, so this row checks the read's value and
rbl_fall its speed. On the schematic cell at tt the bench's read current is 108.00 uA, against 108.44 uA
through RD and RA in series at a DC operating point (`char/tests/test_rw.py`, pytest,
2026-12-24).

## Hold leakage

The leak bench `benches/leak.sp` holds one extracted cell at Q = 1 and another at Q = 0 by
nodesets through one DC operating point, in hold bias (WWL and RWL at 0, WBL, WBLB and RBL at
VDD). It runs with gmin = 1e-15, abstol = 1e-17 and reltol = 1e-6, since at the default gmin of
1e-12 about 40 % of the figure is the simulator's own conductance. A state's leakage is the current
its VDD and bitline sources deliver. The post script `crustchar.leak` prints both states, the
worse, the gap and the solver's resolution, and `python3 -m crustchar.leakage` writes the report
`doc/leakage.md`.

From `signoff run signoff/sram8t.toml` with the KLU solver (signoff 1.6c, 2026-12-24), at tt:

| figure | value |
|---|---|
| leak.q0_pa | 14.602690 |
| leak.q1_pa | 14.633618 |
| leak.worst_pa (Q = 1) | 14.633618 |
| leak.gap_pa | 0.030928 |
| leak.resolution_pa | 0.003676 |

hold_leak (stretch, at most 200 pA) is met. Q = 1 is the worse state by a gap 8.4 times the
resolution. With ngspice's default Sparse solver the same bench gave 14.603557 and 14.633050 pA,
a gap of 0.029493 pA against a resolution of 0.004442 pA, so the solver moves each state by
under 1 fA, inside the resolution. PU1 or PU2 carries 14.525 pA of either state. Summing each
off device solved alone on the schematic cell at tt agrees with the bench within 0.01 % per state
(`char/tests/test_leak_second_method.py`, pytest, 2026-12-24).

## Data retention

The drv bench `benches/drv.sp` starts one extracted cell at Q = 1 and another at Q = 0 with
`.ic`, word lines at 0 and bitlines at the cell's supply. Each step lowers the supply from VDD in
10 mV steps (at most 179, down to 20 mV), holds it, and returns to VDD. Each phase lasts 100 ms,
more than ten times the slowest decay measured near the collapse (about 8 ms at sf, 60 mV). A
state counts as lost when it comes back wrong, undecided, or within 10 mV of the other state at
the end of the hold. The post script `crustchar.drv` prints the lowest supply at which both came
back as `drv_mv` and the first failing supply as `lost_mv`.

From `signoff run signoff/sram8t.toml` (signoff 1.6c, 2026-12-24), drv (stretch, at most 500 mV):

| corner | drv.drv_mv | drv.lost_mv |
|---|---|---|
| tt | 230 | 220 |
| ss | 250 | 240 |
| ff | 230 | 220 |
| sf | 70 | 60 |
| fs | 460 | 450 |

Both states are lost at the same step at every corner, since the core is symmetric in DC. fs,
with the fast pfet and the slow nfet, needs the highest supply. On the schematic cell at tt the
bench gives 230 mV, and the hold butterfly (`benches/hold.sp` with `crustchar.snm`) keeps two
lobes down to 230 mV (4.28 mV) and has one stable state at 210 mV
(`char/tests/test_drv_second_method.py`, pytest, 2026-12-24). At 220 mV the curves cross five
times within the sweep's interpolation error, and `crustchar.snm` gives 0.75 mV with a third
stable state that the sweep does not resolve.

## Crossings

The specification fixes 27 C and 1.8 V, so its ranges leave process against passives.
`signoff/sram8t_crossings.toml` adds ss and ff, each with res and cap both high and both low, to
the five corners, and runs the leak bench at every corner. It is run by hand, never by CI, with
`signoff run signoff/sram8t_crossings.toml --only spec`. Its verdict in the run of 2026-12-24,
before the column was built, was FAIL, since rbl_fall and pattern_8x8 had no bench and the open
list names them for sram8t only. The column's benches at the crossings are in "Read column"
above.

In the run of 2026-12-24 every figure at a crossing equals the figure at its process corner to
the last printed digit: hold and read SNM, write trip, drv, the write-read run (written, read
back, the same read current) and the leakage. The res and cap keys select the kit's resistor and
capacitor parameters, which no device of the cell uses. The extracted wire resistance and
capacitance are one netlist for every corner.

The same run gives the hold leakage at every corner, in pA:

| corner | Q = 0 | Q = 1 | gap | resolution |
|---|---|---|---|---|
| tt | 14.603557 | 14.633050 | 0.029493 | 0.004442 |
| ss | 3.141226 | 3.141322 | 0.000097 | 0.003643 |
| ff | 172.982393 | 173.364101 | 0.381708 | 0.002525 |
| sf | 2.948507 | 3.628965 | 0.680458 | 0.003494 |
| fs | 376.355330 | 376.357699 | 0.002369 | 0.003791 |

At ss and fs the gap lies inside the resolution, so no state is the worse there. At fs the cell
leaks 376 pA, above the 200 pA that hold_leak allows at tt, the one corner that row names.

The wl and wdrv benches ran at the four crossings with `signoff sim signoff/sram8t_crossings.toml
wl` and `... wdrv` (`--corner ss_rc_high,ss_rc_low,ff_rc_high,ff_rc_low`, main at 13e22a3,
2026-12-25). Each figure equals its process corner's in "Timing" above to the last printed digit:
the rise 0.0986 ns and the fall 0.1284 ns at both ss crossings, 0.0723 ns and 0.0897 ns at both
ff crossings, and wdrv.ok 1 at all four. Both benches read the array extracted with capacitance
alone, one netlist for every corner, and no device of the drivers uses the res or cap
parameters. The disturb bench's crossings are in "Write-port disturb".

## Primitive sample cells

Each primitive is signed off through sample cells that hold the smallest device it serves. All
are clean in DRC and LVS in the run named above, which gives their areas as the bounding box of
every drawn layer (`CELL.area_um2`).

| cell | what it holds | area (um2) |
|---|---|---|
| cc_s_diffrow_nmin | DiffRow: one nfet 0.42/0.15, ptap strap | 1.6005 |
| cc_s_diffrow_pmin | DiffRow: one pfet 0.42/0.15 in its n-well, ntap strap | 1.9656 |
| cc_s_diffrow_n4 | DiffRow: 4 nfets 0.42/0.15, all 5 junctions contacted | 4.5313 |
| cc_s_diffrow_nstack2 | DiffRow: 2 nfets in series, middle junction uncontacted | 3.2119 |
| cc_s_diffrow_njog | DiffRow: nfets 0.84/0.15 and 0.42/0.15, diffusion jogged between | 3.5041 |
| cc_s_diffrow_n3w2 | DiffRow: 3 nfets 2/0.15 | 6.5606 |
| cc_s_diffrow_p3w2 | DiffRow: 3 pfets 2/0.15 in their n-well | 7.3235 |
| cc_s_tapstrap_pmin | TapStrap: ptap 0.41 um long under an nfet | 1.6005 |
| cc_s_tapstrap_p5 | TapStrap: ptap 5 um long under an nfet | 8.6625 |
| cc_s_tapstrap_nmin | TapStrap: ntap 0.41 um long under a pfet | 1.9656 |
| cc_s_tapstrap_n5 | TapStrap: ntap 5 um long under a pfet | 9.7552 |
| cc_s_dummyedge_n2 | DummyEdge: 2 nfet dummies 0.42/0.15 on VSS beside an nfet 0.42/0.15, ptap strap | 4.7919 |
| cc_s_dummyedge_p4w1 | DummyEdge: 4 pfet dummies 1/0.15 on VDD beside a pfet 0.42/0.15 in their n-well, ntap strap | 9.324 |
| cc_s_guardring_pmin | GuardRing: ptap ring 0.41 um wide round one nfet 0.42/0.15 | 9.5008 |
| cc_s_guardring_pn | GuardRing: ptap ring, and an ntap ring in its n-well outside it, 0.6 um wide, round 3 nfets 1/0.15 | 40.445 |

Signoff's LVS drops shorted dummies, so in the DummyEdge samples it judges only the transistor
beside them. Magic's extracted netlist of the run holds every dummy with all four terminals on
the rail, which was read off once and is not checked by any test.

The guard ring keeps 0.505 um (nsdm.1 + nsd.5a) between its ptap and the box it guards, and its
n-well keeps nwell.2a (1.27 um) from that box, which sets most of the area of `cc_s_guardring_pn`.
Each ring is contacted along every side at the 0.36 um contact pitch with a licon in each corner.
