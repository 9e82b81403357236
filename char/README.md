# char: ngspice characterisation for crustcell

`crustchar` runs ngspice on the SKY130 kit's models and writes the figures that the cell's sizing
routine reads. It also holds the post script of the hold and read benches and the datasheet's
butterfly plot. It needs Python 3.11 or later (tomllib), numpy, spicelib and matplotlib (for the
plot), ngspice on PATH and the kit under `$PDK_ROOT`. Every simulation here uses the kit's
combined library, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, which is also the one
signoff simulates with.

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

## Other commands

| Command | Use |
|---|---|
| `python3 -m crustchar.snm BENCH [FOLDER]` | post script of the hold and read benches, prints `snm_mv`, `lobe0_mv` and `lobe1_mv` |
| `python3 -m crustchar.butterfly_plot FOLDER BENCH OUT.png` | the butterfly of a run with each lobe's largest square, for the datasheet |

`--help` gives each command's files, figures and exit statuses.

## Tests

`pytest` runs the tests under `tests/`. Two of them run ngspice on the combined library. The
tt nfet's Idsat is held against a hand calculation from the model card within 20 %. The hold SNM
of the schematic core at tt is found by a second method (noise sources in series with the
inverter inputs, found by bisection) and must agree with `crustchar.snm` within 10 %. A third
runs ngspice on a made-up library without the device and expects its error to fail the bench.

## The rw post script

`python3 -m crustchar.rw [FOLDER] [--vdd V]` is the post script of the write-read bench
`benches/rw.sp`. The bench forces Q to VDD and QB to 0 through the operating point, then writes 0,
reads, writes 1 and reads, with RBL on 30 fF and precharged to VDD between reads. It writes
`rw_strobes.txt` in the run folder, one `name value` a line in volts, amperes and seconds. FOLDER
defaults to `$SIGNOFF_DIR` and the supply to `$SIGNOFF_VDD`, else 1.8 V.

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

`tests/test_rw.py` runs the bench on the schematic cell at tt and holds its read current within 5 %
of the current of RD and RA at a DC operating point with RWL, Q and RBL at VDD.
