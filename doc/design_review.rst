Design review
=============

The findings of the architecture's design review (R1 to R10), of the second look at the plan
(S1, S2), of the measurements of what landed (M1 to M6), of the third review, of the block
and the next release (B1 to B4), and of the fourth, of the acceptance pattern's budget and the
macro's timing (P1 to P9). Each row gives the case that fails
without the fix, its severity, the fix, and the test or run that covers it now. A part that is
not built yet is named by its row in ``signoff/pending``.

Severity is *high* where a figure or check could pass that should fail, *medium* where a part
could not be built, judged or run inside the budget, and *low* for an estimate or a plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - A lone tap strap or guard ring sample: signoff's analog LVS says "the schematic holds no
       device", so the primitive is never judged.
     - medium
     - Each primitive is signed off through sample cells that hold the smallest device it
       serves: ``cc_s_tapstrap_pmin`` and ``cc_s_tapstrap_p5`` (a ptap under a 0.42/0.15 nfet),
       ``cc_s_tapstrap_nmin`` and ``cc_s_tapstrap_n5`` (an ntap under a pfet in its n-well),
       ``cc_s_guardring_pmin`` (a ptap ring round a 0.42/0.15 nfet), ``cc_s_guardring_pn`` (a
       ptap ring and an ntap ring round three 1/0.15 nfets), and every ``cc_s_diffrow_*`` with
       its body strap.
     - The TapStrap, DummyEdge and GuardRing samples pass drc, lvs, pex and lef in ``signoff
       run signoff/sram8t.toml``.
   * - R2
     - The write-trip bench loses its state and passes: a sweep that starts in the other state
       printed 1800 mV at sf, and one that collapsed to Q = QB = 0.66 V printed 1797 mV.
     - high
     - The write bench holds Q = 1 by a nodeset while the sweep's first point is solved, then
       releases it. Its post script prints no figure unless Q - QB exceeds VDD/2 at the first
       point, stays above VDD/4 before the crossing, changes sign once on neither the first nor
       the last step, and holds QB - Q above VDD/2 from there to the end (datasheet, "Write
       trip").
     - ``char/tests/test_write_trip.py`` refuses a sweep that starts in the other state, one
       that collapses, one that never crosses and one that crosses on the first or the last
       step. ``char/tests/test_write_trip_second_method.py`` holds the trip against a slow
       transient write.
   * - R3
     - PD and PG drawn in one diffusion of one width: a wider pull-down widens the pass gate too
       and raises the trip (969 mV at fs). A read stack halved from 0.42 um is 0.21 um, under
       difftap.2, so the halved_read_stack fault cannot be built.
     - medium
     - ``DiffRow`` takes a width and length per gate and jogs the diffusion between neighbours
       of different width (``cc_s_diffrow_njog``: 0.84 um beside 0.42 um). The cell's n-strip
       gives PD and PG their own widths. The read stack is at the 0.42 um minimum, so its
       halving stays listed as unbuildable and the RBL margin study measures the margin.
     - ``cc_s_diffrow_njog`` clean in drc and lvs in ``signoff run signoff/sram8t.toml``. The
       ``widened_pulldown`` fault (PD1 and PD2 at 28 um) fails spec:write_trip in the same run,
       past the 13 um at which the write-margin study (``char/studies/write_margin.md``) first
       fails. ``halved_read_stack`` (RD and RA at half the sized width) is in the configuration,
       its build is refused under difftap.2 and signoff counts it as no catch; it stays open as
       ``sram8t:faults:halved_read_stack`` with the study's figure.
   * - R4
     - The write-read transient passes without a real 0-to-1 write: with no initial state the
       operating point sat at Q = QB = 0.83 V and settled to 1 before the first write.
     - high
     - The rw bench starts from a forced, checked state and checks the state before each write,
       so that each write is a real flip.
     - ``char/tests/test_rw.py``: a first write that does not flip, and a state never set
       (Q = QB = 0.83 V), each print ``ok = 0``.
   * - R5
     - The mismatch write-read row prints only ``rw.ok = 1`` for all 40 samples, and signoff
       refuses such a row as showing no mismatch.
     - medium
     - The rw bench prints analog figures beside ``rw.ok``: Q after each write, RBL at each read
       strobe and the read current.
     - mc_write_read is judged and met over 40 samples in ``signoff run signoff/sram8t.toml``
       (datasheet, "Write and read").
   * - R6
     - Hold leakage is about 40% simulator conductance (25.48 pA at gmin 1e-12, 14.69 pA at
       1e-15), and the two data states differ by 0.01 pA under a 1 pA abstol, so the worse
       state is noise.
     - medium
     - The leak bench sets gmin to 1e-15 and a small abstol. The report names the worse state
       with the gap and says when the gap is inside the solver's resolution.
     - ``char/tests/test_leakage.py`` names the worse state in both orders and leaves equal
       figures undecided. ``char/tests/test_leak_second_method.py`` holds each state within 1 %
       and the gap within 5 % of the off devices solved apart. ``doc/leakage.md`` gives the gap
       against the resolution from the signoff run.
   * - R7
     - ``rebuilt`` cannot fail in CI if ``make views`` refreshes views/: a width change committed
       without its views passes.
     - high
     - ``make views`` writes build/ only. ``make update-views`` copies into views/ and CI never
       calls it.
     - The ``stale_views`` fault (one width in ``src/cells.rs`` changed, views untouched) is
       caught by rebuilt in ``signoff run signoff/sram8t.toml``.
   * - R8
     - The CI budget counts 6 pattern runs where 10 are needed (5 corners at 1.8 V and at 1.2 V),
       and a schematic 8x8 probe took 55 s for 16 cycles at a 100 ps step.
     - medium
     - 10 pattern runs are budgeted. The period and step are fixed from a timed extracted run on
       two cores, and a whole signoff run is timed on two cores before the pattern step lands.
     - Not built yet (``todo:bench:pattern``).
   * - R9
     - The build steps were far over one issue each.
     - low
     - Thirteen steps, each with one bounded flow run.
     - The issues follow that order.
   * - R10
     - The area estimate of 7 to 8 um2 was optimistic: staggered poly contacts and a bounding
       box over every layer give about 10 um2.
     - low
     - ``DiffRow`` staggers the poly contacts of neighbouring gates and refuses a same-side pair
       (poly.2). The cell places its own poly contacts one by one (``src/bitcell/bit8t.rs``).
     - cell_area met at 11.504 um2 against 12 um2 (``signoff run signoff/sram8t.toml``,
       2026-12-24). It is 4% under the limit and stays the tightest binding row.
   * - S1
     - No CI step runs the guard ring check on the layouts that ship: a ring cut to let rows out
       passes drc, lvs and every row.
     - high
     - ``.ci/run`` and ``make`` run the guard ring check after ``make views`` on every array and
       block. A missing layout or an open ring fails.
     - ``make check-layout`` passes on ``cc_s_guardring_pmin`` and ``cc_s_guardring_pn`` in
       ``.ci/run``, and ``checks/tests/test_guard_ring.py`` fails a ring with a 5 nm gap, a
       diffusion outside, a side bare past 0.77 um, another label or a broken contact chain.  It also
       passes on ``cc_array8x8``, ``cc_array16x16``, ``cc_col16`` and the block ``cc_sram8x8``
       (main at f3988a9, 2026-12-25), and the ``removed_tap_ring`` fault (the 8x8 without its
       ring) is caught in ``signoff run signoff/sram8t.toml``.
   * - S2
     - Reading and writing the same row in one cycle returns the old or the new value bit by bit.
     - high
     - Operating rule: WWL[i] and RWL[i] never overlap for the same row, while different rows may
       (``doc/datasheet.md``, "Operating rules"). A bench reads one row while another is
       written.
     - The rule is stated. The bench is not built yet (``todo:bench:read_during_write``).
   * - M1
     - The device table, the sizing routine's model tests and the SNM second method simulated
       with the kit's ngspice library while signoff uses the combined models. On the minimum 6T
       core at fs the write trip is 436 mV with the former and 554 mV with the latter, and at sf
       the hold SNM is 620 mV against 651 mV.
     - high
     - Every own simulation uses ``libs.tech/combined/sky130.lib.spice``. The device table was
       written again from it and names it in its header.
     - ``cargo test --release --test write_trip_model`` at fs against the combined models, and
       ``char/tests/test_snm_second_method.py``. Figures in ``doc/datasheet.md``.
   * - M2
     - The cell ran the pass gates' WWL poly up from the top of the widest gate in the n-strip.
       With a pull-down wider than the pass gate, PG1 and PG2 were left on floating nets in the
       extracted cell, which never flipped, so the widened_pulldown fault gave no figure.
     - high
     - Each pass gate's line starts at its own top (``src/bitcell/bit8t.rs``). The designed
       cell's views and GDS did not change.
     - ``tests/bitcell.rs`` checks that every gate's poly reaches a contact at the designed width
       and with a 16 um pull-down. The widened_pulldown fault is caught in ``signoff run
       signoff/sram8t.toml``.
   * - M3
     - The write bench's rule "Q - QB never under VDD/2 before the crossing" refuses a sound
       sweep: the extracted cell at fs holds Q - QB = 0.80 V at its last point before the flip.
     - medium
     - The floor before the crossing is VDD/4. A collapse stays refused, since it leaves Q - QB
       near zero and QB - Q must then exceed VDD/2 from the crossing to the end.
     - ``char/tests/test_write_trip.py`` takes the floor just past in both directions and
       refuses a collapse.
   * - M4
     - The keeper rule judged the read at ss alone and gave a 0.50 um keeper at a modelled
       read margin of 4.04. On the extracted column the keeper bench measured 3.98 at ss and
       3.29 at fs, where the read stack is slow and the keeper fast.
     - high
     - The rule judges the read at the corner where the read stack least outdrives the keeper
       (fs in the committed table) and asks 4.4, 10 % over the keeper_read row's 4. It gives a
       0.85 um keeper. The keeper_read row holds at every corner.
     - ``tests/periph.rs`` finds the weakest read corner in either order. ``signoff run
       signoff/sram8t.toml`` on main: read ratio 5.37 at fs, the least, and hold ratio 2.17e5
       at sf, the least.
   * - M5
     - A WWL raised while WE is low puts its row in the 6T read condition, since the idle write
       drivers hold both write bitlines at VDD. The disturb SNM of the extracted cell in that
       state was 222 mV at sf and 394 mV at fs without mismatch, and no bench judged it.
     - medium
     - Operating rule: WE is high with DIN settled before a WWL rises and until it falls
       (``doc/datasheet.md``, "Operating rules"). A disturb bench at every corner and over 40
       samples, with a project row of at least 100 mV.
     - The rule is stated. ``benches/disturb.sp`` with ``crustchar.snm disturb``, judged by the
       project's rows disturb_snm and mc_disturb_snm in ``signoff/sram8t.toml``. ``signoff sim
       signoff/sram8t.toml disturb --corner C`` meets disturb_snm at every corner, least
       222.02 mV at sf, and ``--corner tt`` meets mc_disturb_snm, least 127.23 mV. The four
       crossings give the figures of ss and ff (``char/README.md``, "The disturb bench"). At sf
       the extracted cell has a third stable state between the stored ones and its curves cross
       five times. ``crustchar.snm`` then takes the outer lobes, which close on the stored
       states, and prints ``stable_states = 3``. The whole ``signoff run`` on main at 13e22a3
       (2026-12-25) met both rows with the same figures.
   * - M6
     - The tests failed on Python 3.13, which the README admits. ``char/tests/test_leak.py``
       compared a summed leakage with ``==`` and got 2.9999999999999993e-11 against 3e-11, since
       Python 3.12 sums floats with compensation.
     - medium
     - Every computed float in ``char/tests`` and ``checks/tests`` is compared with a stated
       tolerance. Where a test reads back a literal it wrote, the comparison stays exact and a
       comment says so.
     - ``make test`` on a clean clone of main, each in a fresh ``build/venv``: with Python 3.13.5
       (``PYTHON3=python3.13``) and with 3.11.7, 594 passed and 2 strict xfails in ``char`` and
       27 passed in ``checks`` on both.
   * - B1
     - The pattern bench on the "rc" block does not fit CI. 64 extracted cells on four rc columns
       with their periphery, 16 cycles at ss, 9083 equations: 315 s with ngspice's default Sparse
       solver, so 64 cycles would take about 21 min at 1.8 V and 48 min at 1.2 V, 345
       core-minutes for the 10 runs.
     - medium
     - Every signoff simulation runs with KLU (``[spice] options`` in ``signoff/sram8t.toml``).
       The same probe took 42 s with KLU, its strobed outputs equal to 7 digits. The 8x8 block
       keeps "rc", and the pattern bench is timed at ss and at 1.2 V on two cores before it
       lands.
     - ``signoff run signoff/sram8t.toml`` before and after KLU, 2026-12-24: 536 of the 541
       printed figures are equal in every digit. The five that differ are the leak bench's, by
       under 1 fA against a resolution of 3.7 fA, and the worse state stays Q = 1. The rbl runs
       took 1356 core-seconds with Sparse and 180 with KLU. The keeper deck already selected
       KLU itself and still sets the spec stage's time, 546 s before and 475 s after, with other
       jobs sharing the cores in both runs. The pattern bench on the "rc" block stayed too slow
       even with KLU, which P1 takes up.
   * - B2
     - The next release's budget was a guess. Without KLU the cost of a timepoint grows as the
       circuit's size to the power 1.55, so the macro's pattern bench would take hours a corner
       with "rc".
     - low
     - Each next-release bench is sized from a timed probe before its issue fixes it. The
       macro's function benches use "c" with the reason written, and its timing paths (replica
       column, one data column) keep "rc".
     - Not built yet. Each ``todo:next:*`` row of ``signoff/pending`` names the probe.
   * - B3
     - Input latches that open while CLK is low race the word line at the falling edge. New DIN
       reaches write drivers that are still enabled, and a new address reaches a decoder that is
       still enabled, so the old row is written with new data and the new row is glitched.
     - high
     - Edge-triggered input registers. The word-line enable is CLK delayed past the registers'
       clock-to-output time and the decoder's address path.
     - Not built yet (``todo:next:decoder_3to8``, ``todo:next:macro_16x16``). The macro's bench
       changes WADDR and DIN at each CLK edge with zero hold.
   * - B4
     - RDONE undoes its own read. Once the precharge lifts the replica RBL, RDONE falls, the DOUT
       latches reopen onto a precharged bitline and a second read starts while CLK is still
       high.
     - high
     - RDONE sets a read-done latch that the low phase of CLK resets. The latch closes DOUT,
       lowers the RWL and restarts the precharge.
     - Not built yet (``todo:next:replica_bitline``, ``todo:next:macro_16x16``). The macro's
       bench holds CLK high for ten read times, DOUT must stay and the RWL rise once.
   * - P1
     - The pattern's budget was about five times too small. signoff's "rc" netlist of
       cc_sram8x8 holds 25,840 resistors, 21,273 of them on VSS and VDD, and 64 cycles at ss took
       about 15 min a run (76 ms a Newton iteration), so 10 runs do not fit CI on 2 cores.
     - medium
     - The block's benches run on the project's own Magic extraction (``pex/``, ``make
       views``), set as the block's ``extracted``. Every signal net keeps its resistor network
       and VDD and VSS are one node each with their capacitance. Magic's resistance pass counts
       coupling twice on some nets and drops it on others, so the netlist takes every capacitor
       from the capacitance pass. ``make check-extraction`` holds it against the schematic and
       against signoff's "rc" netlist of the same block, and the planted fault
       ``resistance_pass_capacitors`` shows the check failing when the resistance pass's
       capacitors are used.
     - The netlist holds 4,022 resistors, none on VDD or VSS, and 10,455 capacitors, and every
       signal net's capacitance lies within 3e-6 of signoff's. Each pattern run took 3.5 to 4.2
       min in ``signoff run`` on main (2026-12-25, 8 cores, 10 runs at once), against 3.2 min
       alone. The comparison with signoff's full netlist in CI is not built yet
       (``todo:bench:supply_rc``).
   * - P2
     - A deck without a maximum step runs at its print step. At a 10 ps step 19 ns of the block
       cost 524 s, about 2.5 hours a corner for the pattern.
     - medium
     - ``benches/pattern.sp`` caps the step at a 40th of its cycle, 50 ps at 1.8 V, and is held
       once at a 160th.
     - Probes at ss on the project's netlist: ``read_ns`` moved from 0.4550 to 0.4552 ns at 1.8 V
       and from 1.4106 to 1.4171 ns at 1.2 V, and ``margin_mv`` by under 0.2 mV, at the finer
       step (``char/README.md``, "The pattern bench").
   * - P3
     - The pattern's margin cannot show a corner or a slow column. At 1.8 V the least distance of
       a strobed DOUT from VDD/2 is 849 to 900 mV at every corner, since DOUT sits at the rail
       long before the strobe.
     - low
     - The post script also prints ``read_ns``, the latest DOUT after RSEL over the reads of 1,
       and the read delay is held against a hand figure.
     - ``char/tests/test_pattern.py`` and ``char/studies/read_delay.md``: at ss the measured
       0.4550 ns over a hand figure of 0.3440 ns is 1.323, inside the bounds 0.8 to 2.4 that a
       factor of 2 in the measured delay leaves.
   * - P4
     - The before-stop hook flagged every listed miss: nine lines naming strict xfails that
       stand for listed misses were pointed at.
     - low
     - The hook points only at an xfail mark without ``strict=True``.
     - The hook is not the project's. Every listed miss in ``char/tests`` is a strict xfail.
   * - P5
     - The read-done latch was reset by CLK while the word lines follow EN. CLK falls, the latch
       clears, EN is still high for up to the decoder's delay, and the RWL rises again while the
       DOUT latches reopen onto a precharged bitline.
     - high
     - The latch is reset while EN is low. The DOUT latches open only while EN and REN are high
       and the latch is clear.
     - Not built yet (``todo:next:replica_bitline``, ``todo:next:macro_16x16``).
   * - P6
     - The write decoder was enabled on every cycle. A read-only cycle raises WWL[WADDR] with WE
       low, and with RADDR equal to the last WADDR one row sees WWL and RWL together.
     - high
     - Write decoders are enabled by EN and WEN, read decoders by EN, REN and the clear
       read-done latch.
     - Not built yet (``todo:next:decoder_3to8``, ``todo:next:macro_16x16``). The clocking bench
       runs a read-only cycle with RADDR equal to WADDR and allows no WWL over VDD/4.
   * - P7
     - The replica skipped the stages that set the margin. Its RWL was driven from one edge with
       k gates of load while the data RWL comes through the decoder (up to 0.5 ns at ss) into a
       16-cell row, and the margin of 0.1 to 0.2 ns is smaller than what the replica skips.
     - high
     - The replica path copies the decoder's output gate and a data row's RWL load. Its bench
       starts both paths at the read enable and measures to the DOUT latch closing less its
       setup.
     - Not built yet (``todo:next:replica_bitline``).
   * - P8
     - The pattern issue held three flow runs and a comparison with no place in CI, and a
       netlist named as ``extracted`` cannot be taken out by an including configuration.
     - medium
     - Two issues. The pattern on the project's extraction landed first. The comparison follows
       as a ``command`` bench on the netlist that a small configuration without ``extracted``
       gives. That configuration, ``signoff/sram8t_rc.toml``, already serves ``make
       check-extraction``.
     - ``signoff run signoff/sram8t.toml`` on main (2026-12-25) meets pattern_8x8 at every
       corner on the project's netlist. The comparison is ``todo:bench:supply_rc``.
   * - P9
     - Two planted faults and one row could not be judged. A replica with k doubled is refused
       by its own constructor, a sound flip-flop's hold is negative, which fails a lone max, a
       swapped slave clock removes clock-to-Q's crossing, and one fault cannot name two rows.
     - medium
     - The replica's constructor refuses only what cannot be drawn and a test holds the ratio.
       ``dff.hold_ns`` goes in ``as_printed`` and clock-to-Q in ``may_fail``, the dff bench
       toggles D away from the edges, and the fault names dff_logic alone.
     - Not built yet (``todo:next:replica_bitline``, ``todo:next:macro_16x16``).
