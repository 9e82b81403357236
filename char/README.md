# char: ngspice characterisation for crustcell

`crustchar` runs ngspice benches on the SKY130 kit's models and writes the figures that the
cell's sizing routine reads. Python 3.11 or later (tomllib), numpy, spicelib; ngspice on PATH;
the kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`).

    python3 -m venv /tmp/char_venv && /tmp/char_venv/bin/pip install -r char/requirements.txt
    cd char && /tmp/char_venv/bin/python -m crustchar.device_table --out /tmp/char_runs
    cd char && /tmp/char_venv/bin/python -m pytest

## device_table.toml

Idsat and Ioff per um of drawn width of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`
at W = 0.42 um, L = 0.15 um, 27 C, VDD = 1.8 V, for the kit's sections tt, ss, ff, sf, fs.
One operating point a corner and device (deck `crustchar/device_op.cir`), each in its own run
folder `OUT/<corner>_<device>_01v8/` with its deck, `.spiceinit` (ngbehavior=hsa, one thread),
log and ascii raw file, which spicelib reads.

- Idsat: drain current at |Vgs| = |Vds| = 1.8 V, source and body at the rail.
- Idhalf: drain current at |Vgs| = 0.9 V, |Vds| = 1.8 V. With Idsat it gives the square-law
  threshold (sqrt(Id) against Vgs, extrapolated to zero) of the sizing routine's write model.
- Ioff: at Vgs = 0, |Vds| = 1.8 V, the source terminal's current (the channel) plus the model's
  GIDL. The drain terminal's current is left out of the table: it adds the drain junction, which
  at the kit's default ad = pd = 0 is the model's fixed 1e-14 A plus gmin times 1.8 V (about
  12 fA a device, most of the nfet's drain current at ss and fs). Each raw file keeps the drain
  figure (`ioff_drain_a`) beside the table's parts.
- Mismatch off: every deck sets `.param mc_mm_switch=0` after the `.lib` line (the kit's corner
  sections set it to 0 too; the deck's line is the one in force).
- `.option gmin=1e-15 abstol=1e-15 itl1=200`; ngspice's own iteration count is the limit, and a
  run still going after 900 s is stopped and fails.

Any ngspice error or unknown warning, a missing or unparsed figure, or a non-finite or
non-positive current fails the run: the script exits 1 and writes no table (the table is written
under a temporary name and renamed). Note the kit's corner names: in its `sf` section the nfet is
the fast one (Idsat above tt) and the pfet the slow one, and `fs` the other way round.
