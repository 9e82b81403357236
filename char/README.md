# char: ngspice characterisation for crustcell

`crustchar` runs ngspice on the SKY130 kit's models and writes the figures that the cell's sizing
routine reads. It also holds the post scripts of the hold, read, write, rbl, wl and wdrv benches
and the datasheet's butterfly plot, and `studies/` holds the write-margin and RBL margin
studies. It needs Python 3.11 or later (tomllib), numpy, spicelib and matplotlib (for the plot),
ngspice on PATH and the kit under `$PDK_ROOT`. Every simulation here uses the kit's combined library,
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, which is also the one signoff simulates
with.

    python3 -m venv /tmp/char_venv && /tmp/char_venv/bin/pip install -r char/requirements.txt
    cd char && /tmp/char_venv/bin/python -m crustchar.device_table --out /tmp/char_runs
    cd char && /tmp/char_venv/bin/python -m pytest

## device_table.toml

The table gives three currents per um of drawn width for `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` at W = 0.42 um, L = 0.15 um, 27 C and VDD = 1.8 V, in the kit's
sections tt, ss, ff, sf and fs. Source and body sit at the rail.

| Figure | Bias | Read at |
|---|---|---|
| Idsat (uA/um) | \|Vgs\| = \|Vds\| = 1.8 V | drain |
| Idhalf (uA/um) | \|Vgs\| = 0.9 V, \|Vds\| = 1.8 V | drain |
| Ioff (pA/um) | Vgs = 0, \|Vds\| = 1.8 V | source, plus the model's GIDL |

Idsat and Idhalf together give the square-law threshold of the sizing routine's write model
(sqrt(Id) against Vgs, extrapolated to zero). Ioff leaves out the drain terminal's current,
which adds the drain junction. At the kit's default ad = pd = 0 that junction is the model's
fixed 1e-14 A plus gmin times 1.8 V, about 12 fA a device and most of the nfet's drain current
at ss and fs. Each raw file keeps the drain figure (`ioff_drain_a`) beside the table's parts.

Each corner and device is one operating point (deck `crustchar/device_op.cir`) in its own run
folder `OUT/<corner>_<device>_01v8/`, with its deck, `.spiceinit` (ngbehavior=hsa, one thread),
log and ascii raw file, which spicelib reads. Every deck sets `.param mc_mm_switch=0` after the
`.lib` line, so mismatch is off (the kit's corner sections set it to 0 as well). The options are
`gmin=1e-15 abstol=1e-15 itl1=200`. ngspice's iteration count is the limit, and a run still
going after 900 s is stopped and fails.

Any ngspice error or warning, a missing or unparsed figure, or a current that is not finite
and positive fails the run. The script then exits 1 and writes no table, since the table is
written under a temporary name and renamed.

The kit's library header calls sf "Slow N/Fast P" and fs "Fast N/Slow P", but for these two
devices its sections behave the other way round. In the table's sf section the nfet's Idsat,
Idhalf and Ioff all lie above tt and the pfet's all lie below tt, so sf has the fast nfet and
the slow pfet. In fs the nfet's three figures lie below tt and the pfet's above. The table
keeps the kit's section names.

## The disturb bench

`benches/disturb.sp` is the hold bench with WWL at VDD. Both write bitlines and RBL sit at VDD and
RWL at 0, the state of a row whose WWL rises while WE is low, since the idle write drivers hold
both write bitlines at VDD. The datasheet's operating rules forbid that state, so its figure is a
margin, not an operation. The deck forces Q and then QB as the hold bench does and writes
`disturb_a.txt` and `disturb_b.txt`. `python3 -m crustchar.snm disturb` prints `snm_mv`,
`lobe0_mv`, `lobe1_mv` and `stable_states`. The rows disturb_snm (every corner) and
mc_disturb_snm (40 fixed-seed samples at tt) judge `snm_mv`, each at least 100 mV.

What differs from hold is the low node. Each pass gate pulls its node toward VDD, so with the
other node forced to VDD the low node stands at 308 to 365 mV on the extracted cell over the five
corners, and each lobe is cut by that floor.

At tt, ss, ff and fs, and in all 40 samples at tt, the curves cross three times, at the two
stored states and at the metastable point between them (datasheet, "Static noise margins"). At
sf they cross five times, since between Q = 0.72 V and 1.02 V they run within 10 mV of each
other at slopes near -1. The cell has a third stable state at Q = 0.851 V, QB = 0.858 V, where
each inverter's gain under its pass gate's load is 0.90 to 0.91. Transients of 20 ns that
started 60 mV either side of it, Q up and QB down or the reverse, came back to it, where at tt a
start 10 mV either side went to a rail. The stored states are the other two.

A stored state's noise margin is the largest square in the lobe that closes on that state.
Noise smaller than that cannot move the cell out of the state, and larger noise moves it to the
third state, where the data is lost as surely as on a flip. So for curves that cross five times
`crustchar.snm` takes lobe1 from the first lobe (Q low) and lobe0 from the last (Q high), and
prints `stable_states = 3` where it prints 2 for three crossings. The two inner lobes, around
the third state, are not printed. `crustchar.butterfly_plot` marks the third state. At sf the
stored states' lobes are 222.02 mV (Q low) and 223.10 mV (Q high) and the inner lobes 5.69 and
6.41 mV. The schematic cell at sf (the deck under an sf header, ngspice-45, the script on its
sweeps) gives 212.20 mV for each stored state and 5.81 mV for each inner lobe.

The sweeps run on past each stored state to the rail, and there the curves part again without
closing a lobe, by up to 11.66 mV in the 40 samples at sf (sample 39). Those runs, below zero
from the first point of u or above zero to its last, are not lobes. Between the stored states
the script takes three crossings or five, with the first lobe above zero and the last below.
Curves that cross four times or more than five, or whose outer lobe runs the wrong way, exit 1
with no figure.

`signoff sim signoff/sram8t.toml disturb --corner C -j 2` on branch disturb (2026-12-24,
signoff 1.6c, ngspice-45) gave these figures on the extracted cell, in 20 to 22 s a corner for
the nominal run and 40 samples on two cores.

| Corner | `snm_mv` | `lobe0_mv` | `lobe1_mv` | `stable_states` | least of 40 samples |
|---|---|---|---|---|---|
| tt | 313.87 | 315.99 | 313.87 | 2 | 127.23 (sample 39) |
| ss | 347.43 | 349.49 | 347.43 | 2 | 165.46 (sample 39) |
| ff | 270.83 | 272.64 | 270.83 | 2 | 82.51 (sample 39) |
| sf | 222.02 | 223.10 | 222.02 | 3 | 41.12 (sample 39) |
| fs | 393.85 | 396.21 | 393.85 | 2 | 206.85 (sample 39) |

`--corner` runs the mismatch row at that corner too, though mc_disturb_snm judges tt alone. At ff
sample 39 lies under the row's 100 mV, and at sf the same sample gives 41.12 mV with three
crossings. At sf 9 of the 40 samples (4, 6, 9, 10, 13, 18, 33, 37 and 38) cross five times, with
`snm_mv` from 181.16 mV (sample 4) to 206.45 mV (sample 38). Every sample at the other corners
crosses three times. At tt the greatest sample is 333.52 mV (sample 26), the mean 270.79 mV and
the standard deviation 37.8 mV. The crossings (`signoff sim signoff/sram8t_crossings.toml
disturb --corner X -j 2`, run before the script took five crossings) gave the figures of their
process corner to every digit, ss_rc_high and ss_rc_low those of ss and ff_rc_high and ff_rc_low
those of ff, samples included. Read again by the changed script, the run folders of the
crossings, of the disturb runs at every corner from before the change, and of `signoff sim
signoff/sram8t.toml hold read --corner tt,ss,ff,sf,fs -j 2` (40 read samples a corner) give the
same figures to every digit, with `stable_states = 2` wherever the curves cross three times.

`tests/test_snm.py` feeds the script disturb curves whose low outputs stand on floors, with lobes
of 550 mV, 500 and 600 mV in both orders, 99 and 101 mV in both orders, and a floor past the step
that leaves one stable state. Curves that cross five times give their outer lobes, 600 mV each
around a sloped middle, 200 and 500 mV in both orders and 99 and 101 mV in both orders around a
flat one, each with `stable_states = 3`. Curves that cross seven times, and four times with the
unstable corner at either end, are refused, and curves that run on past each stored state by
27 mV give their lobes as if they did not. It also runs the deck on the schematic cell at tt.
There the low node must lie within 30 % of the square-law estimate from the device table, the
pass gate in saturation against the pull-down in its linear region,
V = (VDD - Vt)(1 - 1/sqrt(2)) = 385.9 mV, and was 315.2 mV.

Two strict xfails hold what the script cannot yet tell apart.
`test_a_lost_q_high_state_beside_a_middle_state_is_refused`: a last run above zero to the end of
u is taken for the curves running on past the Q-high state, whatever its size, so a butterfly
whose Q-high state is lost and whose last crossing is a middle state with Q = QB is printed with
that lobe as lobe0. `test_a_third_state_under_the_sweep_resolution_is_not_reported`: every inner
lobe over 1 uV counts, so the hold sweeps of the schematic cell at tt and 220 mV
(`tests/cases/hold_tt_220mv/`, written by `benches/hold.sp` under the header that
`tests/test_drv_second_method.py` writes), whose curves lie within the 5 mV sweep's
interpolation error of each other, give `stable_states = 3` from inner lobes of 34 uV, one
point each.

## The write post script

`crustchar.write_trip` is the post script of the write bench, `benches/write.sp`. The bench holds
Q = 1 while the first point of a dc sweep is solved, then sweeps WBL from VDD to 0 with WWL and
WBLB at VDD and writes `write.txt` with wrdata (WBL, Q, WBL, QB on each line). The script reads
that file from FOLDER, else from `$SIGNOFF_DIR`, with the supply from `--vdd`, else
`$SIGNOFF_VDD`, else 1.8 V. Numbers are matched before they are converted, so `nan`, `inf` and
`1_8` are refused in the file and in the supply.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.write_trip [FOLDER] [--vdd V]

| Figure | Meaning |
|---|---|
| `trip_mv` | WBL where Q - QB crosses zero, interpolated between the two points either side |
| `first_dv_mv` | Q - QB at the first point |

Both are printed in mV with one decimal, and only for a sweep that shows one clean write. Q - QB
must be above VDD/2 at the first point and above VDD/4 at every point before the crossing. It
must change sign once, on neither the first nor the last step, and QB - Q must stay above VDD/2
from the crossing to the last point. The floor before the crossing is VDD/4 because a sound
cell's last point before the flip holds only 0.8 to 1 V at 1.8 V. A trip under the write_trip
row's limit is printed as measured, and signoff judges it. The cell flips between two sweep
points, so the trip is known to one step of the sweep, VDD/360.

| Exit status | Meaning |
|---|---|
| 0 | figures printed |
| 1 | no folder or supply, a missing or unreadable file, a value past the rails, or WBL not starting at VDD or not falling strictly |
| 2 | bad arguments |
| 3 | the sweep shows no clean write: the wrong state at the first point, a collapse before the crossing, no crossing, a crossing on the first or last step, a second crossing, or a weak written state |

The reader of wrdata files, `crustchar/wrdata.py`, is shared with `crustchar.snm`.

## Write-margin study

`studies/write_margin.py` measures the write trip of the schematic cc_bit8t at fs against the
width of PD1 and PD2 alone, every other device as in `views/spice/cc_bit8t.spice`. Each width
runs `benches/write.sp` under a header of its own (the combined library's fs section, mismatch
off, 27 C, 1.8 V) and is judged by `crustchar.write_trip`. Widths step up from 0.42 um in 1 um
steps and stop three widths past the first trip under 300 mV.

    cd char && ../build/venv/bin/python -m studies.write_margin --out /tmp/write_margin_runs

It writes `studies/write_margin.md`, a table of width, trip, the WBL points either side of the
flip, the first Q - QB and pass or fail against 300 mV, and names the first failing width. A run
that ngspice or the post script refuses is a row with its reason. The study exits 1 when no
width fails, or when a refused run lies below the first failing width, since a narrower width
may then fail.

signoff judges the write_trip row on the extracted cell, which trips higher than the schematic
once the pull-down is wide, so the widened_pulldown fault (`tests/faults/widened_pulldown.patch`)
takes a wider pull-down than the study's first failing width and says why.

## The rw post script

`python3 -m crustchar.rw [FOLDER] [--vdd V]` is the post script of the write-read bench
`benches/rw.sp`. The bench forces Q to VDD and QB to 0 through the operating point, then writes 0,
reads, writes 1 and reads, with RBL on 30 fF and precharged to VDD between reads. It writes
`rw_strobes.txt` in the run folder, one `name value` a line in volts, amperes and seconds. FOLDER
defaults to `$SIGNOFF_DIR` and the supply to `$SIGNOFF_VDD`, else 1.8 V.

Edges take 50 ps, short against every width. WWL stays high 1 ns, more than ten times the cell's
flip time at tt (under 70 ps on the extracted cell). RWL stays high 2 ns, while the read stack
takes RBL's load to VDD/2 in about 0.3 ns at tt, so the strobes judge the stored value and the
rbl_fall row of the rbl bench judges the read's speed.

| Edge | Write 0 and read (ns) | Write 1 and read (ns) |
|---|---|---|
| write bitline falls, WBL for the 0 and WBLB for the 1 | 1.0 | 6.0 |
| WWL rises | 1.1 | 6.1 |
| WWL falls | 2.1 | 7.1 |
| write bitline rises | 2.2 | 7.2 |
| precharge released | 3.0 | 8.0 |
| RWL rises | 3.1 | 8.1 |
| RWL falls | 5.1 | 10.1 |
| precharge restored | 5.3 | 10.3 |

A state is strobed 0.1 ns before a write bitline moves and 0.8 ns after WWL or RWL falls, and RBL
50 ps before RWL falls.

| Strobe | Time (ns) | Check |
|---|---|---|
| Q and QB before write 0 | 0.9 | Q - QB > VDD/2 |
| Q and QB after write 0 | 2.9 | Q - QB < -VDD/2 |
| RBL at the read of the 0 | 5.05 | RBL > VDD/2 |
| Q and QB before write 1 | 5.9 | Q - QB < -VDD/2 |
| Q and QB after write 1 | 7.9 | Q - QB > VDD/2 |
| RBL before read 1 | 8.09 | RBL > VDD/2 |
| RBL at the read of the 1 | 10.05 | RBL < VDD/2 |
| Q and QB after read 1 | 10.9 | Q - QB > VDD/2 |
| largest current into the cell's RBL pin | 8.1 to 10.1 | none |
| last time point of the transient | | at least 10.9 ns |

The check before read 1 makes sure that a low RBL at its strobe was pulled down by the cell, and
the check after read 1 catches a read that upsets the cell.

| Figure | Meaning |
|---|---|
| `ok` | 1 where every check passes, else 0 |
| `q_after_write0_mv`, `q_after_write1_mv` | Q after each write |
| `rbl_read0_mv`, `rbl_read1_mv` | RBL at each read strobe |
| `read_ua` | the largest current into the RBL pin during the read of the 1 |

The script exits 0 when it prints the figures, and names any failed check on stderr. It exits 1
and prints no figure on a missing file, a missing, repeated or unknown name, a line that is not
`name value`, a value that is not a finite number (`nan`, `inf` and `1_8` are refused), a voltage
more than 0.1 V outside the rails, a current outside -1 uA to 1 mA, or a transient that ended
before the last strobe. It exits 2 on bad arguments.

The 30 fF is the column load of the sizing routine. One extracted cell's RBL draws 0.83 fF (the
charge its RBL pin takes on a ramp from VDD to 0 in 10 ns with RWL low, tt, either stored value),
0.51 fF of it in the extracted wire capacitors and the rest in RA's drain, so 16 cells make
13.3 fF of the 30 fF.

## The leak post script and the leakage report

`benches/leak.sp` holds two cells under hold bias, WWL and RWL at 0 and WBL, WBLB and RBL at VDD,
each with seven sources of its own (VDD, VSS, WWL, RWL, WBL, WBLB, RBL). A nodeset holds `xq1`
at Q = 1 and `xq0` at Q = 0 while the operating point is solved and then releases them, so one
operating point gives both data states. A second operating point at ten times gmin gives gmin's
own current. The deck prints `leak.txt` into the run folder, one `name = value` a line to 15
digits, since `echo` rounds to six: the options that ngspice used, then for each state and point
Q, QB and the current that each source delivers.

| Option | Value | Reason |
|---|---|---|
| gmin | 1e-15 S | at ngspice's default of 1e-12, about 40 % of the leakage is gmin's own current |
| abstol | 1e-17 A | far under the 2 fA that the least source carries (WBL at Q = 1, extracted) |
| reltol | 1e-6 | the default of 1e-3 allows 0.015 pA a state, about the gap between the states |

The deck sets these with `option` in its control section. That runs after signoff's header is read,
so it overrides any `.options` there, `[spice] options` included. The file records the values as
ngspice holds them, and the post script works from those.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.leak [FOLDER] [--vdd V]

FOLDER defaults to `$SIGNOFF_DIR` and the supply to `$SIGNOFF_VDD`, else 1.8 V. A state's leakage
is the current delivered by its VDD, WBL, WBLB and RBL sources, summed.

| Figure | Meaning |
|---|---|
| `q0_pa`, `q1_pa` | each state's leakage at gmin |
| `worst_pa` | the greater of the two, the hold_leak row's figure |
| `worse_state` | the state with the greater leakage, 0 on equal figures |
| `gap_pa` | the greater minus the lesser |
| `resolution_pa` | how far the solver can move the gap |

Currents are printed in pA to six decimals. Where the gap does not exceed the resolution, the worse
state is not decided, and the script says so on stderr beside its figures.

The resolution is a sum of three parts. For each point, U adds over both states the convergence
test on each summed source, reltol x \|I\| + abstol, which is the test ngspice applies to branch
currents between its last two Newton iterations (`src/maths/ni/niconv.c`). U also adds the amount
by which each instance's seven sources miss zero. That is rounding, which the convergence test does
not see. On the extracted cell a 0.28 ohm piece of the VDD rail leaves the VDD current about 3 fA
off. In a probe run with that piece raised to 277 ohm the imbalance fell under 0.05 fA, and the
return through VSS moved by less than 0.001 fA. Last, ngspice puts gmin across every junction of a
BSIM4 device, so each state carries gmin times its junction voltages. That current is linear in
gmin, so each state's share is G = (I at gmin2 - I at gmin) x gmin / (gmin2 - gmin). It sits in
both states and moves the gap by G1 - G0.

    resolution = U(gmin) + |G1 - G0| + (U(gmin) + U(gmin2)) x gmin / (gmin2 - gmin)

The convergence test bounds the last Newton step rather than the error left after it, which near a
solution is smaller still.

The script checks, at both points, that Q - QB lies beyond VDD/2 in each state's sense, and that no
node lies more than 0.1 V outside the rails. Every node lies between the rails, so a source at VDD
only gives current and a source at 0 only takes it, and a source that does otherwise by more than
its convergence tolerance has the wrong sign. Each instance's sources must add up to zero within
1 % of its leakage, against 0.02 % of rounding on the extracted cell.

| Exit status | Meaning |
|---|---|
| 0 | figures printed |
| 1 | no figure: no folder or supply, a missing file, a missing, repeated or unknown name, a line that is not `name = value`, a value that is not a finite number (`nan`, `inf` and `1_8` are refused), a node past the rails, an option out of range, a source with the wrong sign, a leakage not above zero, or an instance whose sources miss zero by more than 1 % |
| 2 | bad arguments |
| 3 | no figure: a state that did not hold through an operating point |

`crustchar.leakage` writes the leakage report from signoff's output folder, by default
`build/signoff/sram8t`. The per-state figures come from the run folders' post logs,
`spec/leak/*/post.log`, since `report.json` keeps only the row's figure, `spec.hold_leak`. From
`report.json` it takes the row's status and limit, and the hashes of `benches/leak.sp` and the
cell's GDS, which name the run. It names the worse state only where the printed gap exceeds the
printed resolution, and otherwise says that the worse state is not decided. A missing or unread
file, a missing, repeated or garbled figure, figures that disagree with each other, or a row figure
that is not the run folders' worst fail it with nothing written. `doc/leakage.md` is its output
after `signoff run signoff/sram8t.toml --only spec`.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.leakage --out doc/leakage.md

A second method, `tests/test_leak_second_method.py`, solves every device of the schematic cell
apart at tt with the bench's options, each in a circuit of its own with its nets held at the
state's voltages, and the read stack RD and RA as one pair. In a state, the devices that leak are
listed below. Those not listed carry less than 0.0001 pA, since both their ends sit on one rail.
The pass gate with VDD on both ends leaks through its junctions alone. The figures are from one run
of that test, ngspice-45.

| Q = 1 | Vds | pA | Q = 0 | Vds | pA |
|---|---|---|---|---|---|
| PU2 | VDD | 14.5253 | PU1 | VDD | 14.5252 |
| PD1 | VDD | 0.0470 | PD2 | VDD | 0.0470 |
| PG2 | VDD | 0.0470 | PG1 | VDD | 0.0470 |
| RA over RD on | VDD | 0.0470 | RA over RD, both off | VDD across the pair | 0.0248 |
| PG1 | 0, both ends at VDD | 0.0236 | PG2 | 0, both ends at VDD | 0.0236 |

The sums must agree with the bench on the schematic cell within 1 % for each state and within 5 %
for the gap. In that run they agreed to 0.01 % and 0.6 %. The gap is RA's full off current against
the stacked pair, so Q = 1 leaks more.

`tests/test_leak.py` holds the post script's tests and runs the bench on the schematic cell at tt,
and `tests/test_leakage.py` holds the report's.

## The keeper bench and its post script

`benches/keeper.sp` measures the two margins of the keeper rule (`src/periph/keeper.rs`) on
cc_col16: the keeper's current with RBL 100 mV under VDD against the column's RBL leakage, and row
15's read current against the keeper's current with RBL at the sense threshold. Both currents flow
inside the column, so the deck holds eight copies of it, each with RBL on a source of its own, and
takes each current as the difference between the RBL currents of two copies that differ in one
thing. PRE_B stays at VDD throughout.

| Column | RBL | Rows 0 to 14 | Row 15 | DOUT |
|---|---|---|---|---|
| leak1 | VDD | store 1 | reads a 0 | from the sense |
| leak0 | VDD | store 0 | reads a 0 | from the sense |
| keep_on | VDD - 100 mV | store 1 | reads a 0 | held at 0 |
| keep_off | VDD - 100 mV | store 1 | reads a 0 | held at VDD |
| read1 | sense threshold | store 0 | reads a 1 | held at 0 |
| read0 | sense threshold | store 0 | reads a 0 | held at 0 |
| read_off | sense threshold | store 0 | reads a 0 | held at VDD |
| sense | swept before the transient | | | from the sense |

The leak columns hold RBL at VDD. There the keeper and the precharge device have no drain voltage
and carry no channel current, so the RBL source delivers the cells' leakage alone, at the full
drain voltage that the rule takes. With RBL 100 mV lower, the precharge device's own off current
(the device table gives the pfet 410 pA/um at ff and 896 pA/um at fs) would hold RBL up and hide
the cells. The figure counts everything on RBL: the 15 rows, row 15's off RD and every junction,
so it lies above the rule's 15 cells.

The sense inverter inside the column cannot be driven alone, so its threshold is read at the sense
column's DOUT port. Three dc sweeps of that column's RBL, in steps of 100 mV, 10 mV and 1 mV,
each across the crossing found by the one before, give the point where DOUT equals RBL,
interpolated within the last step. Each point solves all eight columns, which is why the steps are
coarse first. `alter` then sets the read columns' RBL to it before the transient.

The transient writes every state through WWL, WBL and WBLB, then holds RWL of row 15 high through
the settle, whose length the deck sets in `.param settle`. Edges take 50 ps.

| Time | Step |
|---|---|
| 1 to 3 ns | every row written to 1, so that each later 0 is a real flip |
| 4 to 6 ns | rows 0 to 14 written |
| 7 to 9 ns | row 15 written |
| 10 ns | RWL of row 15 rises |
| 0.5 s | RBL currents sampled for the settling check |
| 1 s | RBL currents sampled, the end of the settle |
| 1 s + 1 ns | RWL of row 15 falls |
| 1 s + 2 ns + i ns | RWL of row i high for 0.5 ns, current read 0.45 ns after it rises |

The node between RD and RA of a row storing 0 charges through leakage alone, over milliseconds at
ss, which is why the settle lasts 1 s. A row read back after the samples shows the state
that the samples saw, since a read with RBL held disturbs no cell.

| Option | Value | Reason |
|---|---|---|
| gmin | 1e-17 S | at 1e-15 gmin's own current is about 0.03 pA of a column's leakage at ss (schematic column: 0.2202 pA at 1e-15, 0.5045 pA at 1e-14, 0.1890 pA at 1e-17, 0.1886 pA at 1e-18) |
| abstol | 1e-15 A | at 1e-17 the first steps stall, since rounding in the capacitors' companion currents at femtosecond steps exceeds it |
| reltol | 1e-5 | |
| method | gear | the settle takes steps far longer than the cells' time constants, where the trapezoidal rule rings |
| largest step | 5 ms | ngspice's least step is 1e-11 of the largest, and at 50 ms the extracted column stopped at 9.55 ns with "timestep too small" |

The stop time sits in a `.tran` line, since `$&` in the control section keeps six digits and
rounds the 18 ns past the settle away. The deck writes `keeper.txt` in the run folder, one
`name = value` a line to 15 digits.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.keeper [FOLDER] [--vdd V]

FOLDER defaults to `$SIGNOFF_DIR` and the supply to `$SIGNOFF_VDD`, else 1.8 V. Each current below
is the one that a column's RBL source delivers at 1 s.

| Figure | Meaning |
|---|---|
| `hold_ratio` | `keeper_ua` over `leak_pa`, the keeper_hold row's figure |
| `read_ratio` | `read_ua` over `read_keeper_ua`, the keeper_read row's figure |
| `keeper_ua` | keep_off minus keep_on |
| `leak_q1_pa`, `leak_q0_pa` | leak1 and leak0 |
| `leak_pa` | the greater of the two |
| `leak_value` | the value stored in rows 0 to 14 of the greater, 0 on equal figures |
| `read_ua` | read1 minus read0 |
| `read_keeper_ua` | read_off minus read0 |
| `threshold_mv` | the sense threshold |

Where the two leakages differ by no more than their solver tolerances, the leaking value is not
decided and the script says so on stderr beside its figures. The solver tolerance of a current
is reltol x \|I\| + abstol, and of a difference the sum over its two terms.

The script prints no figure and exits 3 when DOUT is not above VDD/2 with RBL at 0 or not under it
with RBL at VDD, a leak column's DOUT is not under VDD/2, or the threshold lies outside the
supply. It does the same when a row read back draws between 1 and 10 uA above the baseline or
reads a value other than the one written, when a column's current moves more than 1 % plus its
tolerance between 0.5 s and 1 s, and when a leakage or a difference is not above 10 times its
solver tolerance, a negative one included. It exits 1 on a missing file, a missing, repeated or
unknown name, a line that is not `name = value`, a value that is not a finite number (`nan`, `inf`
and `1_8` are refused), a voltage more than 0.1 V outside the rails, an option out of range, an
RBL more than 1 mV off its level, or samples out of order or past the end of the transient, and 2
on bad arguments.

The file holds no point of the threshold sweeps, so the script takes the threshold on trust. A
sense curve that crossed DOUT = RBL more than once would leave the deck's count of points past the
crossing pointing at none of them; `test_a_threshold_off_the_sense_crossing_is_refused` holds that
case as a strict xfail.

`tests/test_keeper.py` holds the script's tests. One more runs the bench on the schematic
cc_col16 (`views/spice/cc_col16.spice`) at sf and at ss, and beside it a deck of the rule's pieces
apart: the cell's RD and RA as bare devices with RBL at their own sources, cc_rbl_precharge with
DOUT at 0 and at VDD, and cc_sense swept alone for its threshold. The threshold must agree within
1 mV, each current within 1 %, the leakage at sf within 1 %, the hold ratio at sf and the read
ratio at ss within 2 %. In its run with the 0.50 um keeper of that time (56 s, both corners at
once) the pieces apart agreed with the bench within 0.02 %.

`signoff run signoff/sram8t.toml` on main (2026-12-24, the 0.85 um keeper) gave these figures on
the extracted column. A run takes 217 to 408 s on one thread, hence `minutes = 10` on the bench.

| Corner | `keeper_ua` | `leak_pa` | `leak_q0_pa` | `hold_ratio` | `read_ua` | `read_keeper_ua` | `read_ratio` | `threshold_mv` |
|---|---|---|---|---|---|---|---|---|
| tt | 2.7972 | 0.794143 | 0.309974 | 3522286.4 | 91.8141 | 12.6713 | 7.2458 | 928.1 |
| ss | 2.4790 | 0.035305 | 0.030087 | 70215635.6 | 71.0710 | 10.8501 | 6.5503 | 929.5 |
| ff | 3.1083 | 9.517942 | 3.809175 | 326575.3 | 112.4235 | 14.3485 | 7.8352 | 931.6 |
| sf | 2.5633 | 11.795676 | 1.556311 | 217304.8 | 107.0224 | 10.9771 | 9.7496 | 836.0 |
| fs | 3.0289 | 1.800338 | 1.780798 | 1682416.3 | 76.1376 | 14.1915 | 5.3650 | 1019.7 |

Rows storing 1 leak more at every corner (`leak_value` 1), decided at each. The keeper_hold row
holds everywhere, least at sf, and the keeper_read row everywhere, least at fs. With the 0.50 um
keeper the same bench gave a read ratio of 3.9848 at ss and 3.2933 at fs, which is why the rule
now takes a 10 % margin over the row and judges the read at its weakest corner.

The four crossings (ss and ff, res and cap both high or both low) gave the figures of their
process corner to every digit in `signoff sim` runs with the 0.50 um keeper. The extracted
netlist that signoff wrote was the same file at ss and at ss_rc_high, so the crossings change
only the kit's res and cap parameter files in the header. Of their parameters looked up in the
kit's fet models (tol_nfom, tol_poly, rdn, rm1, sw_fox_cap, sw_li_cap), only rdn appears there,
in high-voltage fets that the column does not hold. With the 0.85 um keeper, `signoff sim
signoff/sram8t_crossings.toml keeper --corner ff_rc_low` gave a hold ratio of 326571.5 and a
leakage of 9.5181 pA against 326575.3 and 9.517942 pA at ff in the run on main, and the read
ratio 7.8352 of ff.

## Other commands

| Command | Use |
|---|---|
| `python3 -m crustchar.snm BENCH [FOLDER]` | post script of the hold, read and disturb benches, prints `snm_mv`, `lobe0_mv`, `lobe1_mv` and `stable_states` |
| `python3 -m crustchar.write_trip [FOLDER]` | post script of the write bench, prints `trip_mv` and `first_dv_mv` |
| `python3 -m crustchar.rw [FOLDER]` | post script of the write-read bench, prints `ok` and its analog figures |
| `python3 -m crustchar.leak [FOLDER]` | post script of the leak bench, prints both states, the worse, the gap and the resolution |
| `python3 -m crustchar.keeper [FOLDER]` | post script of the keeper bench, prints both ratios and the currents beside them |
| `python3 -m crustchar.wl [FOLDER] --process P` | post script of the wl bench, prints the word line's rise, fall and delay and the rise's estimate |
| `python3 -m crustchar.wdrv [FOLDER]` | post script of the wdrv bench, prints the later bitline fall, `ok` for the truth table and the fall's estimate |
| `python3 -m crustchar.pattern [FOLDER]` | post script of the pattern bench, prints `bits_ok`, `bits_checked`, `read_ns` and `margin_mv` |
| `python3 -m crustchar.pattern_deck [--out FILE]` | writes `benches/pattern.sp`; `--max-steps-per-cycle N` gives the finer deck that holds its step |
| `python3 -m crustchar.leakage [RUN] [--out FILE]` | the leakage report from a signoff run, `doc/leakage.md` |
| `python3 -m crustchar.butterfly_plot FOLDER BENCH OUT.png` | the butterfly of a run with each lobe's largest square, for the datasheet |

`--help` gives each command's files, figures and exit statuses.

## Tests

`pytest` runs the tests under `tests/`. Those named here run ngspice on the combined library.

- The tt nfet's Idsat is held against a hand calculation from the model card within 20 %.
- The hold SNM of the schematic core at tt is found by a second method (noise sources in series
  with the inverter inputs, found by bisection) and must agree with `crustchar.snm` within 10 %.
- The disturb bench runs on the schematic cell at tt, and its low node must lie within 30 % of
  the square-law estimate.
- The write trip of the schematic cell at fs from the write bench and `crustchar.write_trip` must
  agree within 10 % with a slow transient write, WBL ramped from VDD to 0 in 1.8 us from a state
  set with `.ic`, and the same write with a 3.6 us ramp must agree with it within 1 %.
- The write-read bench runs on the schematic cell at tt, and its read current must lie within
  5 % of RD and RA in series at a DC operating point.
- The study's tests run one width through the write bench.
- The rbl bench runs on the schematic column at ss with 30 fF added on RBL. The capacitance it
  measures must lie between 30 and 40 fF and `estimate_ratio` between 0.8 and 2.4. The RBL
  margin study's tests run factor 2 through it.
- The leak bench runs on the schematic cell at tt, and its two states must agree within 1 % with
  the off devices solved apart, the gap within 5 %.
- The keeper bench runs on the schematic column at sf and ss, and its currents must agree within
  1 % and its ratios within 2 % with the read stack, the precharge cell and the sense inverter
  solved apart.
- The wl bench runs at ss on the schematic cc_array16x16 and cc_wl_driver with 20 fF added on
  WWL0, and the wdrv bench on the schematic array and cc_write_driver with 15 fF added on WBL0
  and on WBLB0. Each capacitance must lie over the added one by less than the gates or drains
  on the line, and each estimate must equal the hand formula from the printed figures. The wl
  ratio must lie between 0.55 and 0.85 and the wdrv ratio within its row's bounds (the wl and
  wdrv sections give the reasons).

One more runs ngspice on a made-up library without the device and expects its error to fail the
bench.

`tests/test_post.py` holds the tests of what the post scripts share in `crustchar.post`: each
script's command line with no folder, a missing file and bad arguments, and the reader of
`name = value` files with a garbled, repeated, unknown or missing name and a voltage past the
rails.

## The drv post script

`crustchar.drv` is the post script of the data-retention bench, `benches/drv.sp`. The bench holds
two cells, one storing 1 and one storing 0, each set with `.ic` through the operating point and
fed from its own supply. Both supplies follow the same waveform, the word lines stay at 0 and the
bitlines sit at the cell's supply. The hold supply steps down from the nominal supply by 10 mV,
at most 179 steps (1.8 V down to 20 mV), and the search stops at the first step that loses a
state. Each step is one transient.

| Phase | Time (ms) |
|---|---|
| ramp from the nominal supply to the step's supply | 0 to 100 |
| hold, state read at the end | 100 to 200 |
| ramp back to the nominal supply | 200 to 300 |
| settle, state read at the end | 300 to 310 |

The ramps couple under 20 fA into a node of 1 fF, so the cell follows them as a string of dc
states. The deck sets gmin and abstol to 1e-15, since near the collapse the currents that decide
the state are far under the default 1 pA. The script reads `drv_steps.txt` from FOLDER, else from
`$SIGNOFF_DIR`, with the supply from `--vdd`, else `$SIGNOFF_VDD`, else 1.8 V.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.drv [FOLDER] [--vdd V]

| Line | Content |
|---|---|
| `nominal_v`, `step_v`, `count`, `floor_v` | the search's supply, step, count and hold floor, one a line in this order |
| `step INDEX SUPPLY ...` | one a step: Q and QB of the 1 at the end of the hold and after the return, then the same for the 0 (V) |
| `done STEPS` | last, the number of steps run |

A state is kept at a step when its margin toward the stored value (Q - QB for the 1, QB - Q for
the 0) is above 10 mV at the end of the hold and above VDD/2 after the return. ngspice has no
noise, so a state that decays in the hold keeps a residual of microvolts, and the return then
settles it by the cell's small asymmetries or leaves it at the metastable point. On the extracted
cell at tt both states ended the 220 mV hold under 3 uV, and both came back as Q = 1. Judged after
the return alone, the 1 would count as kept there. kT/C noise on 1 fF is 2 mV rms at 27 C, so
the 10 mV floor counts such a state as lost.

| Figure | Meaning |
|---|---|
| `drv_mv` | the lowest supply at which both states were kept |
| `drv_bound` | 1 where no state was lost within the steps, so that `drv_mv` is the lowest supply tried and an upper bound, else 0 |
| `lost_mv` | the supply of the first loss |
| `lost_q1`, `lost_q0` | 1 for each state lost at `lost_mv` |

The lost figures are left out when `drv_bound` is 1. stderr names the state lost first, with
both margins of each lost state, or says that `drv_mv` is a bound.

| Exit status | Meaning |
|---|---|
| 0 | figures printed |
| 1 | no folder or supply, a missing file, a line out of place, a value that is not a finite number or lies more than 0.1 V outside the rails, steps out of order or off the grid, a nominal supply or floor that differs from the script's, a search that stopped early without a loss or went on after one |
| 2 | bad arguments |
| 3 | a state was lost at the first step, no figure |

The cell is symmetric in dc, so its two states decay together and both are lost at the same
step. Which one the return brings back is decided by the solver, which is why the floor and not
the return names the loss.

The hold length was measured in separate ngspice runs on the extracted netlists that `signoff run --only spec`
writes, and is not part of a test. With 0.1 ms steps the slowest decay at the step under the
collapse was at sf, 60 mV, with a time constant of about 8 ms, so the 100 ms hold lasts more than
ten of them. The search run again with every phase ten times longer, and again with 0.1 ms steps
in place of 1 ms, lost its first state at the same step at every corner.

`signoff run signoff/sram8t.toml --only spec` on branch wt-drv at commit f17c54c gave these
figures on the extracted cell, in 9 to 11 s a corner for this bench.

| Corner | `drv_mv` | `lost_mv` |
|---|---|---|
| tt | 230 | 220 |
| ss | 250 | 240 |
| ff | 230 | 220 |
| sf | 70 | 60 |
| fs | 460 | 450 |

Both states were lost together at every corner. fs has the highest figure, 40 mV under the
500 mV limit of the stretch row.

The tests in `tests/test_drv.py` feed the script searches whose figure lands 20 and 10 mV past the
500 mV limit, on it and 10 mV inside it, that lose each state first and both at once, keep both
down to the last step (a bound) or lose one at the first step, and cross each threshold by 1 mV
either way. Garbled lines, `nan`, `inf` and `1_7`, steps out of order, skipped or off the grid, a
missing or wrong closing line, a wrong header, floor or nominal supply, values past the rails,
steps after the loss and a search stopped early must all fail with no figure. Two more run ngspice
on the schematic cell at tt under a header the test writes.

- `benches/drv.sp` itself: the figure must lie between 50 mV and the nominal supply with the
  first loss one step under it. Neither state may lose more than 10 mV of the rails at the first step, and at
  the last kept step each must hold more than a quarter of its supply.
- The second method, `tests/test_drv_second_method.py`, runs `benches/hold.sp` with
  `crustchar.snm` from 500 mV down in the same 10 mV steps until the smaller lobe is gone. The
  lowest supply with two lobes must lie within one step of `drv_mv`, and the collapse within one
  step of `lost_mv`. The smaller lobe was 4.28 mV at 230 mV. At 220 mV the two curves lay within
  2.5 mV of each other, and `crustchar.snm` found them crossing five times and gave 0.75 mV with
  `stable_states = 3`, a third state that the sweep does not resolve (a strict xfail, under "The
  disturb bench"). At 210 mV they crossed once. The bench gave 230 mV, lost at 220 mV.

## The rbl post script

`python3 -m crustchar.rbl [FOLDER] [--vdd V]` is the post script of the read-bitline bench
`benches/rbl.sp`, which drives three copies of `cc_col16` at once. All three take the same writes,
rows 0 to 14 together to Q = 0 and row 15, the farthest from the sense inverter, to Q = 1, through
WWL, WBL and WBLB while PRE_B is low and holds RBL precharged. The states are written rather than
set with `.ic`, since the extracted column is flat and its inner nets carry other names. PRE_B is
then released, and RWL of row 15 rises 1 ns later.

| Instance | RBL | Use |
|---|---|---|
| `xfall` | free | the fall of RBL and the rise of DOUT |
| `xread` | held at VDD by a source | the read current, row 15's read stack plus the other rows' leakage |
| `xcap` | a triangle from VDD 200 mV down and back, 1 ns each way, every RWL low | the capacitance on RBL |

With the RBL of `xread` at VDD, its keeper and precharge device have no drain voltage and carry no
current, so its source delivers the rows' currents alone. The capacitance that `xcap` gives is the
whole load on RBL: the extracted wire with every junction and gate on it, the precharge device, the
keeper and the sense inverter's input among them. On the triangle,
C = (I_up - I_down) / (dV/dt up + |dV/dt| down), so that the keeper's and the rows' currents,
which depend on the voltage alone, cancel. Currents and slopes are taken over the middle half of
each side.

The writes and the read follow this timing, and edges take 50 ps.

| Time (ns) | Step |
|---|---|
| 0.5 | WWL of rows 0 to 14 rises, with WBL low and WBLB high |
| 3.5 | WWL of rows 0 to 14 falls |
| 4 | WBL rises and WBLB falls |
| 4.5 | WWL of row 15 rises |
| 7.5 | WWL of row 15 falls |
| 8 | WBLB rises, leaving both write bitlines high, and PRE_B rises, releasing the precharge |
| 9 | RWL of row 15 rises in `xfall` and `xread`, and the triangle of `xcap` starts down |
| 10 | the triangle turns |
| 11 | the triangle is back at VDD |
| 16 | end, long enough for a fall of about twice the 3 ns limit |

The bench writes `rbl.txt` with `wrdata` under `set wr_vecnames` and `set wr_singlescale`, a
first line of vector names over one time column. The script refuses a file whose names are not
`time rwl_v rbl_v dout_v read_a cap_v cap_a` in that order, so a deck that writes DOUT where the
current belongs fails. A name says what the deck wrote, not what the vector holds: a DOUT curve
written under the name `read_a` reads as a read current of a few uA, and
`test_dout_under_the_read_current_name_is_refused` holds that case as a strict xfail. FOLDER
defaults to `$SIGNOFF_DIR` and the supply to `$SIGNOFF_VDD`, else 1.8 V.

| Figure | Meaning |
|---|---|
| `fall_ns` | RWL rising through VDD/2 to RBL 200 mV under its precharged level |
| `read_ua` | the largest current of `xread` from that crossing to the fall |
| `dout_ns` | RWL rising through VDD/2 to DOUT rising through VDD/2 |
| `cap_ff` | the capacitance on RBL from the triangle |
| `estimate_ns` | `cap_ff` x 200 mV / `read_ua` |
| `estimate_ratio` | `fall_ns` / `estimate_ns` |

The precharged level is the RBL sample just before RWL passes a tenth of the supply. The script
prints the fall as measured, on either side of the 3 ns limit, and leaves the verdict to
signoff. It exits 3 with no figure when RBL is not above VDD/2 as RWL rises or is more than
20 mV under VDD by then (a fall that starts before the read, as from a swapped edge), never falls
200 mV, or is 200 mV down before RWL crosses VDD/2, and when DOUT is not low before the read or
never rises. RBL over VDD is no sag: releasing PRE_B lifts it through the precharge device and
the wiring, and RWL turning RA on lifts it again, so RBL may rise up to 0.4 V over VDD, under the
drain junction's forward bias. The script exits 1 on a missing file, other column names, a line
that is not seven finite numbers, RBL past that bound or another voltage more than 0.1 V outside
the rails, a time that does not rise, an RWL that does not start low or never crosses VDD/2, a
read current outside 0 to 1 mA, or a triangle less than 100 mV deep, without both sides or giving
a capacitance that is not positive, and 2 on bad arguments.

`signoff run signoff/sram8t.toml` on main (2026-12-24, ngspice-45, the 0.85 um keeper) printed
`fall_ns` 0.0597, `read_ua` 81.465, `dout_ns` 0.3701, `cap_ff` 17.755, `estimate_ns` 0.0436 and
`estimate_ratio` 1.370 on the extracted column at ss. In that run RBL rose 208 mV over VDD as
PRE_B was released and was back to 45 mV over VDD when RWL rose. In a `signoff sim` run with the
earlier 0.50 um keeper it had come back to 21 mV over VDD. A run took about 200 s with ngspice's
default Sparse solver and takes 34 to 39 s a corner with KLU (`.ci/run` on a clean clone of
6b2f991).

`tests/test_rbl.py` runs the bench at ss on the schematic `views/spice/cc_col16.spice`, which has
no wire and whose devices carry no junction area, with 30 fF added on the RBL of `xfall` and
`xcap`. The capacitance must lie between 30 and 40 fF and `estimate_ratio` between 0.8 and 2.4,
the rbl_estimate row's bounds, about the measured ratios so that a capacitance or current off by
a factor of 2 either way falls outside. The ratio lies over 1 because the read current is the peak, at the full RBL voltage, while the
keeper takes part of it as RBL falls and the RWL edge adds its own time.

## RBL margin study

`studies/rbl_margin.py` runs the rbl bench on the schematic `views/spice/cc_col16.spice` at ss
against the read stack's strength. RD and RA stay at 0.42 um, the kit's minimum width, so their
W/L is divided by lengthening both in every cell by a factor: 1, 2, 4, 8, 16, then 24 to 64 in
steps of 8, then 96 and 128, the bound (19.2 um). The schematic has no wire and its devices carry
no junction area, so each run adds 30 fF on RBL in their place, on `xfall` and `xcap`. The study
stops two factors past the first that fails.

    cd char && ../build/venv/bin/python -m studies.rbl_margin --out /tmp/rbl_margin_runs

It writes `studies/rbl_margin.md`, a table of factor, length, the post script's figures, the
highest RBL over VDD once RWL rises, and pass or fail against 3 ns. A run fails when its fall is
over 3 ns, and also when the column does not read (RBL never 200 mV down in the run, or DOUT
never rising), since the post script then prints no figure and signoff counts the row as missed.
A run that ngspice or the post script refuses for another reason is a row with its reason. The
study exits 1 when no factor fails or a refused run lies below the first failing factor.
`studies/stepping.py` holds the stepping and the choice of the first failing row, shared with
the write-margin study.

A read stack halved in width would be 0.21 um, which the cell's constructor refuses and which
has no model bin, so the halved_read_stack fault cannot be built. The study's row at factor 2
(length doubled) stands for it.

The study's run on this machine with the 0.85 um keeper (ngspice-45, `studies/rbl_margin.md`)
gave a fall of 0.1033 ns at factor 1, 0.1344 ns at factor 2 and 0.4986 ns at factor 8, the last
to pass, with DOUT rising 3.04 ns after RWL. The first failing factor is 16 (2.4 um): RBL falls
past 200 mV but settles at 1.31 V against the keeper, above the sense threshold, so DOUT never
rises. At factors 24 and 32 RBL settles higher still. The fall itself never came near 3 ns,
since the keeper stops the read first. RBL still rises over the supply as RWL rises, by 11 mV at
factor 1 and 78 mV at factor 32, under the post script's 0.4 V bound for RBL. The earlier bench,
with an ideal switch and no keeper, refused every run from factor 40 on for more than 0.1 V over
the supply; the likely difference is the keeper, whose gate DOUT holds low, returning RBL towards
VDD.

## The wl bench and its post script

`benches/wl.sp` drives WWL0 of the extracted `cc_array16x16` from `cc_wl_driver` through a 0 V
source, whose current is the line's. Every other word line and every RWL sits at 0, and every
bitline and RBL at VDD, each from a source. IN rises at 0.2 ns and falls at 1.4 ns, each edge in
50 ps, and the run ends at 2.4 ns. At ss WWL0 came within 1 mV of VDD 0.38 ns after IN started
to rise and within 1 mV of 0 0.34 ns after IN started to fall. ngspice's initial transient
solution in the run log of the ss run below puts every cell of the array at Q low.

The bench writes `wl.txt` with `wrdata` under `set wr_vecnames` and `set wr_singlescale`, the
columns `time in_v wl_v wl_a` (IN, WWL0 at the array's pin, the current into it). The script
refuses a file whose names differ.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.wl [FOLDER] [--vdd V] [--process P] [--driver FILE]

FOLDER defaults to `$SIGNOFF_DIR`, the supply to `$SIGNOFF_VDD`, else 1.8 V, the process to
`$SIGNOFF_PROCESS` and the driver's netlist to `views/spice/cc_wl_driver.spice`.

| Figure | Meaning |
|---|---|
| `rise_ns` | WWL0 from 10 % to 90 % of VDD after IN rises, the wl_rise row's figure |
| `fall_ns` | WWL0 from 90 % to 10 % of VDD after IN falls |
| `delay_ns` | IN rising through VDD/2 to WWL0 rising through VDD/2 |
| `cap_ff` | the line's charge over its swing, from WWL0 settled low to WWL0 settled high |
| `pull_up_um` | the total width of the pfets whose drain or source is the driver's WL |
| `pull_up_ohm` | R = VDD / (Idsat x `pull_up_um`), Idsat the device table's pfet figure at the process |
| `estimate_ns` | 2.2 R C, C being `cap_ff` |
| `estimate_ratio` | `rise_ns` / `estimate_ns`, the wl_estimate row's figure |

The script reads the pull-up from the driver's SPICE view, through every level of its
hierarchy. A device with a parameter other than w and l (an m or nf that would change the
width), a pull-up with two lengths or a length other than the table's, and a driver without a
pfet on WL print no figure. At a supply other than the table's 1.8 V, the last three figures are
left out and stderr says so.

| Exit status | Meaning |
|---|---|
| 0 | figures printed |
| 1 | no figure: no folder, supply or process, a missing file, other column names, a line that is not four finite numbers, a voltage more than 0.1 V past the rails, a time that does not rise, IN not one pulse from 0 to VDD and back, a line charge that is not positive, or a driver file without a clear pull-up |
| 2 | bad arguments |
| 3 | no figure: WWL0 not under 10 % as IN rises or over 90 % as IN falls, not reaching 90 % before IN falls or 10 % after it, or crossing VDD/2 on the rise or 90 % on the fall before IN crosses VDD/2 |

An inverting driver leaves WWL0 high as IN rises and exits 3, so no swapped edge reads as a
rise.

### The rise against 2.2 R C

A pull-up that kept its saturation current up to 90 % would take C x 0.8 VDD / Idsat = 0.8 RC
from 10 % to 90 %, a ratio of 0.36 against 2.2 RC. Its current falls as the pfet leaves
saturation near the top, the second stage's gate is driven by the first stage's own edge, and
the driver's drain junctions, which the 0 V source leaves out of C, take charge as well, so the
ratio lies above 0.36. The errors the wl_estimate row must catch move it this far from a run's
ratio r: a capacitance or current off by a factor of 2, to r/2 or 2r; the fall measured as the
rise, to r times the fall over the rise; R taken from the pull-down in place of the pull-up, to
r times the ratio of their saturation currents.

At ss the extracted cc_wl_driver (nine 0.75 um pfets and nine 0.45 um nfets in its second
stage) gave r = 0.745, with a fall of 0.81 times the rise. A fall read as the rise gives 0.607.
The pull-down's 4.05 um carries 1397 uA at ss against the pull-up's 960 uA, so R from the
pull-down gives 1.085. A factor of 2 gives 0.37 or 1.49. The row's bounds, 0.65 and 0.9, lie
near the geometric middle between the run and the nearest of these on each side.

The test runs the schematic driver, whose devices carry no junctions, and gave r = 0.663 with a
fall of 0.79 times the rise. By the same reasoning (0.524 for the fall, 0.965 for R from the
pull-down) it holds the ratio between 0.55 and 0.85.

The ratio moves with the corner as the balance of n and p moves, from 0.665 at sf to 0.928 at
fs, so the row names ss alone, the corner of the slowest rise.

### Figures, time step and run time

`signoff sim signoff/sram8t.toml wl --corner C` on this branch after merging main at 23acae2
(the extracted cc_wl_driver into the extracted array) gave these figures, in 29 to 34 s a corner
with two runs at a time on the machine.

| Corner | `rise_ns` | `fall_ns` | `delay_ns` | `cap_ff` | `estimate_ns` | `estimate_ratio` |
|---|---|---|---|---|---|---|
| tt | 0.0832 | 0.0670 | 0.1146 | 32.279 | 0.1044 | 0.797 |
| ss | 0.0986 | 0.0803 | 0.1404 | 32.125 | 0.1324 | 0.745 |
| ff | 0.0723 | 0.0583 | 0.0960 | 32.500 | 0.0826 | 0.875 |
| sf | 0.0918 | 0.0665 | 0.1130 | 32.272 | 0.1382 | 0.665 |
| fs | 0.0777 | 0.0707 | 0.1194 | 32.351 | 0.0838 | 0.928 |

The solver takes steps of at most 5 ps and the curves are read out every 1 ps. The ss run's deck
rerun with steps four times finer (1.25 ps, read every 0.25 ps) gave a rise of 0.0985 ns, a fall
of 0.0800 ns, a delay of 0.1404 ns, C = 32.124 fF and a ratio of 0.744, within 0.4 % of the
figures above, in 67 s. Steps of 10 ps had moved the fall by 1.4 % against 2.5 ps in the
provisional runs below. Of a corner's time, about 5 s go to reading the models and 12 s to the
operating point of the array.

Before the cell was on main, the bench ran on provisional schematic drivers of its planned sizes
(first stage 1 um of nfet and 1.5 um of pfet, second stage seven 0.5 um nfets and eight 0.75 um
pfets), which gave a ratio of 0.617 at ss.

### The far end of the line

The array's word line is met1, about 28 ohm from the pin to its last piece, with poly branches of
300 to 620 ohm to the gates. One run outside CI at ss used the array extracted with
`parasitics = "rc"` (a copy of the configuration in the run folder) and the extracted
cc_wl_driver of the ss run above, and probed the pin, the line's last met1 piece
(`WWL0__label362xn29` in that netlist) and the farthest gate branch (`WWL0__label362xt3`). The
last piece crossed VDD/2 0.55 ps after the pin on the rise and 0.54 ps on the fall, the farthest
gate 0.68 and 0.65 ps. From 10 % to 90 % the pin rose in 99.24 ps, the last piece in 99.28 ps and
the farthest gate in 99.30 ps. The post script gave a rise of 0.0992 ns and a ratio of 0.751
for that run, against 0.0986 ns and 0.745 on the "c" array. The run took 1150 s. The bench
therefore keeps the "c" array and reads the line at its pin.

## The wdrv bench and its post script

`benches/wdrv.sp` drives WBL0 and WBLB0 of the extracted `cc_array16x16` from
`cc_write_driver`, each through a 0 V source whose current is the bitline's. Every word line
sits at 0 and every other bitline and RBL at VDD. A second driver, `xhold`, takes the same WE and
DIN with both its bitlines held at VDD by sources, whose currents are its NAND2 pull-downs' at
the full bitline voltage. Edges take 50 ps.

| Time (ns) | Step |
|---|---|
| 0.2 | DIN rises, WE low |
| 0.4 | WE rises with DIN high, WBLB falls |
| 1.2 | WE falls, WBLB returns to VDD |
| 2.0 | DIN falls, WE low |
| 2.2 | WE rises with DIN low, WBL falls |
| 3.0 | WE falls, WBL returns to VDD |
| 3.8 | end |

The bench writes `wdrv.txt` with `wrdata` in the same way, the columns `time we_v din_v wbl_v
wblb_v wbl_a wblb_a hold_wbl_a hold_wblb_a`.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.wdrv [FOLDER] [--vdd V]

A settled point is the last sample before WE or DIN leaves its rail by 0.1 % of the supply. At
each, WBL and WBLB must read the truth table, high over 90 % of VDD and low under 10 %.

| WE | DIN | WBL | WBLB |
|---|---|---|---|
| 0 | 0 or 1 | VDD | VDD |
| 1 | 0 | 0 | VDD |
| 1 | 1 | VDD | 0 |

| Figure | Meaning |
|---|---|
| `fall_ns` | the later of the two below, the wdrv_fall row's figure |
| `fall_wbl_ns` | WE rising through VDD/2 with DIN low to WBL falling through 10 % of VDD |
| `fall_wblb_ns` | the same with DIN high, for WBLB |
| `ok` | 1 where every settled point keeps the truth table, else 0 with the points on stderr; the wdrv_logic row's figure |
| `cap_ff` | the later side's charge over its swing, between the settled points either side of its fall |
| `pull_down_ua` | `xhold`'s current on that side at the settled point with WE high |
| `estimate_ns` | `cap_ff` x 0.9 VDD / `pull_down_ua` |
| `estimate_ratio` | `fall_ns` / `estimate_ns`, the wdrv_estimate row's figure |

| Exit status | Meaning |
|---|---|
| 0 | figures printed |
| 1 | no figure: no folder or supply, a missing file, other column names, a line that is not nine finite numbers, a voltage more than 0.1 V past the rails, a time that does not rise, a WE/DIN combination with no settled point, WE not rising once with DIN settled at each value, a bitline charge that is not positive, or a held current outside 0 to 10 mA |
| 2 | bad arguments |
| 3 | no figure: the falling bitline not high before WE rises, not down to 10 % while WE is high, or down before WE crosses VDD/2 |

The truth table is judged at the settled points alone. A bitline that should stay at VDD and
dips between them reads as kept, and `test_a_dip_on_the_high_side_between_settled_points_is_refused`
holds that case as a strict xfail.

### The fall against C x 0.9 VDD / I

A stack that kept its current I down to 10 % would fall in C x 0.9 VDD / I, a ratio of 1. The
stack leaves saturation as the bitline passes its Vdsat and its current falls with it, the time
from WE at VDD/2 to the stack's full turn-on adds, and the NAND2's own drain junctions, outside
C, take charge as well, so the ratio lies over 1. A capacitance or current off by a factor of 2
moves a run's ratio r to r/2 or 2r. A fall read at 90 % in place of 10 % gives well under 1.

At ss the extracted cc_write_driver (each NAND2 two parallel stacks of 0.75 um nfets, WE's next
to the output, and 0.5 um pfets) gave r = 1.817 on WBLB, with C = 15.25 fF and I = 349.7 uA. A
factor of 2 gives 0.91 or 3.63. The test runs the schematic driver, whose devices carry no
junctions, with 15 fF added, and gave 1.543 (0.77 or 3.09 for a factor of 2). The row and the
test share the bounds 1.3 and 2.5, which keep both runs inside and every factor of 2 outside.

Before the cell was on main, the bench ran on a provisional schematic driver of the planned
sizes (series nfets of 1.5 um, parallel pfets of 1 um, the DIN inverter 0.5 and 0.75 um), which
gave 1.598 at ss.

### Figures, time step and run time

`signoff sim signoff/sram8t.toml wdrv --corner C` on this branch after merging main at 051ac16
(the extracted cc_write_driver into the extracted array) gave these figures, in 40 to 43 s a
corner with two runs at a time on the machine. Every corner kept the truth table.

| Corner | `fall_ns` | `fall_wbl_ns` | `fall_wblb_ns` | `ok` | `cap_ff` | `pull_down_ua` | `estimate_ratio` |
|---|---|---|---|---|---|---|---|
| tt | 0.1074 | 0.0962 | 0.1074 | 1 | 14.800 | 417.60 | 1.871 |
| ss | 0.1284 | 0.1153 | 0.1284 | 1 | 15.253 | 349.70 | 1.817 |
| ff | 0.0897 | 0.0800 | 0.0897 | 1 | 14.299 | 500.33 | 1.937 |
| sf | 0.0935 | 0.0834 | 0.0935 | 1 | 14.004 | 467.23 | 1.926 |
| fs | 0.1252 | 0.1113 | 0.1252 | 1 | 15.759 | 369.45 | 1.812 |

The steps are those of the wl bench. The ss run's deck rerun with steps four times finer gave
a fall of 0.1284 ns (WBL 0.1152 ns), C = 15.251 fF, I = 349.721 uA and a ratio of 1.817, within
0.1 % of the figures above, in 104 s.

## The pattern bench

`benches/pattern.sp` is the acceptance test of `cc_sram8x8`, run by signoff on the block's own
extraction (`build/pex/cc_sram8x8.spice`, set as the block's `extracted`). It drives the block
with PWL sources on its inputs alone, so every word-line driver, write driver, precharge, keeper
and sense inverter in the test is the block's own, and it forces no cell state. Four patterns
run in turn (checkerboard, ones, zeros and diagonal), each as 8 row writes and then 8 row reads
of rows 0 to 7, 64 cycles and 256 bits. The checkerboard stores 1 where row plus column is even,
and the diagonal stores 1 where the row equals the column. Each DOUT carries 2 fF, the input of
a minimum inverter.

`crustchar/pattern_deck.py` writes the deck from the same table of patterns that the post script
checks against, and `tests/test_pattern_deck.py` holds the committed deck equal to its output.

    cd char && python3 -m crustchar.pattern_deck

Events start at the given fraction of the cycle, and every edge takes 0.025 of a cycle.

| Event | Start (cycle) |
|---|---|
| DIN takes the row's word (write) | 0 |
| PRE_B rises, releasing the precharge (read) | 0.2 |
| the row's WSEL or RSEL rises | 0.25 |
| `strobe` rises (read) | 0.7 |
| WSEL or RSEL falls | 0.75 |
| PRE_B falls, precharging RBL and taking DOUT low (read) | 0.8 |

WE rises with the first write cycle of a pattern and falls as its first read cycle starts, so it
is high before every WWL of the write phase rises and until the last has fallen. No row sees its
WWL and RWL together.

The cycle is 2 ns x (1.8 V / VDD)^2, 2 ns at 1.8 V and 4.5 ns at 1.2 V. At ss, the slowest
corner, the latest DOUT comes 0.4550 ns after RSEL at 1.8 V, 0.445 ns before the strobe, and
1.4106 ns after it at 1.2 V, 0.61 ns before the strobe. The read delay grows 3.1 times from
1.8 V to 1.2 V and the cycle 2.25 times, so the strobe's slack falls from half the time between
RSEL and the strobe to 30 % of it. These figures come from the whole `signoff run` on 82cf9df,
and the datasheet gives every corner's.

The solver's step is capped at a 40th of the cycle, 50 ps at 1.8 V, and the curves are written
every 200th. Held once at a 160th (`--max-steps-per-cycle 160`) at ss, `read_ns` moved from
0.4550 to 0.4552 ns at 1.8 V and from 1.4106 to 1.4171 ns at 1.2 V, `margin_mv` by under
0.2 mV, and `bits_ok` stayed 256. A cap of a 10th of the cycle gave 0.4656 ns at 1.8 V, 2.3 %
late, for about the same run time, since the edges set the step more often than the cap does.
A run at ss took 3.2 min alone at either supply on one core (ngspice-45, KLU), and 3.5 to
4.2 min in `signoff run`, ten at once on 8 cores; the bench's `minutes` is 12. The finer step
took 8 min.

## The pattern post script

`python3 -m crustchar.pattern [FOLDER] [--vdd V]` is the post script of the pattern bench.
The source `strobe` drives nothing and only marks the strobe instant. The deck writes
`pattern.txt` with `wrdata` under `set wr_vecnames` and `set wr_singlescale`, the columns
`time v(strobe) v(rsel0) .. v(rsel7) v(dout0) .. v(dout7)`. FOLDER defaults to `$SIGNOFF_DIR`
and the supply to `$SIGNOFF_VDD`, else 1.8 V.

    env PYTHONPATH=char build/venv/bin/python -m crustchar.pattern [FOLDER] [--vdd V]

Each rise of `v(strobe)` through VDD/2 is a strobe. Strobe k, counted from 0, reads row k mod 8
of the pattern k div 8, and the RSEL of that row must be the only one above VDD/2 at it. At each
strobe the script reads the eight DOUTs, interpolated between samples, against the bit that
`pattern_deck.bit` gives. A bit is right when DOUT lies on the written side of VDD/2 and was
below VDD/2 as the read's RSEL rose through VDD/2. A DOUT left high by the read before was not
precharged, and the second condition keeps it from passing for a 1.

| Figure | Meaning |
|---|---|
| `bits_ok` | the bits read right, the figure of the rows pattern_8x8 and array_1v2 |
| `bits_checked` | the bits strobed |
| `read_ns` | the longest, over the right reads of 1, of the read's RSEL rising through VDD/2 to DOUT's first rise through VDD/2 after it |
| `margin_mv` | the least distance of a strobed DOUT from VDD/2 on the written side, negative for a wrong bit |

A wrong bit is no error. It lowers `bits_ok`, and the script names it on stderr beside the
figures. The margin is taken over every strobed bit, so a DOUT that was not precharged and reads
1 at the strobe where 1 was written counts as wrong but adds a positive margin. Since any count
of strobes but 32 is refused, `bits_checked` is 256 whenever figures are printed.

| Exit status | Meaning |
|---|---|
| 0 | figures printed |
| 1 | no figure: no folder or supply, a missing file, other column names, a line that is not eighteen finite numbers (`nan`, `inf` and `1_8` are refused), a voltage more than 0.1 V past the rails, a time that does not rise, other than 32 strobes, or a strobe at which its own RSEL is not the only one high |
| 2 | bad arguments |
| 3 | no figure: no read of 1 is right, so `read_ns` is undefined |

A block that reads no 1 right therefore prints no `bits_ok`, and signoff sees a failed run where
it would otherwise see a low count.

`tests/test_pattern.py` holds `pattern_deck.bit` against the checkerboard and the diagonal
written out by hand, and feeds the script synthetic curves: a clean run, one flipped bit in each
pattern, a strobe missing and one extra, garbled lines, a DOUT 1 mV either side of VDD/2 for a 1
and for a 0, unequal read times and margins in both orders, a DOUT left high from the read
before, and the wrong RSEL, two RSELs or none high at a strobe.

## Read delay against a hand figure

`studies/read_delay.py` holds the pattern bench's `read_ns` at ss and 1.8 V against a figure
worked by hand: the word-line driver's delay, the time the read stack takes to bring RBL from VDD
to the sense threshold V_M, and the time the sense pfet takes to bring DOUT to VDD/2.

    read_hand = t_driver + t_rbl + t_sense
    t_rbl = C_rbl (VDD - V_M) / I_read
    t_sense = C_dout (VDD/2) / (I_p x 2.0 um)

The script reads the block's extracted netlist, `build/pex/cc_sram8x8.spice` from `make views`.
The RBL of column j is the gate net of the sense inverter whose devices have a diffusion on
DOUTj, and a net's wire capacitance is the sum of its capacitors to other nets. C_rbl adds the
devices on RBL, taken from the 16-row column as its `rbl.cap_ff` less its wire, and C_dout adds
the deck's 2 fF and the keeper's gate, with the oxide of the kit's pfet_01v8 cards. t_driver,
V_M and I_read are the datasheet's figures at ss and I_p comes from `device_table.toml`. The
figure is taken for the column where it is largest.

    cd char && ../build/venv/bin/python -m studies.read_delay --measured-ns NS --run "RUN"

It writes `studies/read_delay.md` with each input and its source, every column's terms, the
ratio read_ns / read_hand, and that ratio with each term or the measured delay off by a factor of
2. `--run` names the run that measured `read_ns`, and the report keeps the command.

| Exit status | Meaning |
|---|---|
| 0 | the ratio lies from 0.8 to 2.4, the bounds of the rbl_estimate row |
| 1 | no report: the netlist is missing, a DOUT has no sense inverter, or an input is not a positive number |
| 2 | bad arguments |
| 3 | the ratio lies outside the bounds; the report is written |

The pattern bench at ss in the whole `signoff run` on 82cf9df measured 0.4550 ns, against a hand
figure of 0.3440 ns for column 0, a ratio of 1.323. The ratio sits over 1 for the reason it
does in the rbl_estimate row: the read current is the stack's peak, with RBL at VDD, and the edges
add time of their own. The bounds catch the measured delay off by a factor of 2, but not one
term alone, since none is more than about half the sum. C_rbl doubled, for one, gives 0.866.

`tests/test_read_delay.py` works the terms by hand for round inputs and for the project's own,
finds RBL through the sense inverter's gate with DOUT on either diffusion, picks the worst column
from unequal columns in both orders, puts the measured figure just either side of each bound,
and refuses a missing netlist, a DOUT without its sense inverter and inputs that are not positive.
Its netlists are written by hand.
