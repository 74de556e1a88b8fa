Design review
=============

The plan in kindred-cells architecture was reviewed in one round before
design work began. Three reviewers who had no part in the plan each looked
for one kind of failure across all of it (ordinary operation, limits and
mode changes, budgets) and reported failing cases. Each finding was checked,
by a schematic run where one could settle it, and the plan was fixed. No
requirement was eased. Findings R13 to R18 cover the primitive
characterisation rows, which were added after the first round and read
against the rest of the plan by one reviewer. A second review, Cases from a
second review of the plan, found six more cases by reading the plan, and
nothing was simulated for it. After the first primitives landed, one
reviewer read the block plan and reported findings B1 to B7, and a review
of the changes made after that reported C1 to C6, and a review of the lean
cross-quad and its wiring fit reported C7 to C15. These findings are given
in full in Design review of the architecture, and this document tracks
what the project does about each one. A size sweep of the primitives found
four more cases, P1 to P4, which are given here.

In this release the project holds the ``kindred`` package (parameter
validation, rule table, row drawer, stacked rows, rows on shared gates,
guard rings, pairs in one or two rows, simple and cascoded mirrors, the
cross-quad and resistor arrays), eleven cells for which ``signoff run
signoff/primitives.toml`` ends with ``SIGNOFF PASS``, the ``pair``,
``mirror``, ``quad`` and ``resistor`` benches with their method tests, the
input-capacitance method (printed by the ``quad`` bench and by the
row-less ``pair_cin`` bench), the gate delay method (printed by the
``quad`` bench), the cross-quad wiring fit of ``make devices``, the
validator and build tests, eleven cross-quad variants through DRC, LVS and
the layout check, and the matched-group layout check (``make
check-layout``) with its cases, and the Gilbert-cell phase detector on its
schematic: the device table, the sizing script, the ``phase`` and ``cin``
benches with their method tests, and ``signoff run
signoff/gilbert_pd.toml``, which ends with ``SIGNOFF OPEN`` until the
block is drawn. The
cells are ``guard_ring_ptap``, ``guard_ring_ntap``,
``diff_pair_interdigitated``, ``diff_pair_single_finger``,
``diff_pair_centroid``, ``diff_pair_minimum``, ``diff_pair_long``,
``mirror_simple``, ``mirror_cascode``,
``cross_quad`` and ``resistor_array``, all described in the library guide.
Every cell but the ring cells is extracted with ``parasitics = "rc"``.
Where a run is named below as commit ``8d3c833`` or ``2388f42``, it is
``.ci/run`` on a clean clone of that commit. A case marked "not covered
yet" names the test or row that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - The fitted line into a plain 129 Ohm resistor reflects 15 %, which
       moves the 90 degree point from near 491 MHz to 554.3 MHz. One lossy
       line across the pair also left the far-end common mode undefined.
     - Serious
     - The 509 ps is read as the phase delay at 500 MHz. The study reports
       the lock frequency for the matched load, for the plain resistor and
       for 1/(4 tau) beside the paper's 500 MHz. The line is two
       single-ended halves with the termination split to ``vcm_in``. The
       stretch row on lock frequency is dropped.
     - Not covered yet. The line-fit test (closed form against ngspice AC,
       both terminations) and the ``line`` bench will cover it.
   * - R2
     - At a 1.15 V common mode the tail node sits at 0.18 to 0.26 V, below
       the tail mirror's saturation voltage at tt, ss cold and ff hot, so
       the tail current follows the input common mode instead of ``ibias``.
     - Serious
     - The sizing script sets ``vcm_in`` (1.3 V in the trial). It budgets
       with gate-source voltages at the real source-bulk voltages, subtracts
       the input-1 peak and keeps 50 mV on the tail mirror at ss, -10 C and
       1.62 V.
     - ``sizing-headroom-tail`` and ``sizing-headroom-pair`` in
       ``tests/sizing.test`` hold the sizing script's tail-mirror and
       lower-pair margins against an operating-point run of the schematic
       at ss, -10 C and 1.62 V within 20 mV, and ``sizing-headroom-met``
       checks both above their floors there. The ``gain`` row is met on the
       schematic at every corner. The script chose a 1.24 V common mode.
   * - R3
     - The bench methods needed 325 to 560 transients, about 27 to 47
       minutes of benches on 2 cores, and CI would have passed 60 minutes
       before the faults ran.
     - Serious
     - One zero search of 3 to 5 transients, a ``mismatch`` bench that
       finds only the zero, the supply shift at tt only and the drift at one
       corner per process. That gives 225 to 305 transients, about 45
       minutes of CI on 2 cores.
     - Not covered yet. The first extracted run of the block is timed, and
       its logged durations are checked against 60 minutes on 2 cores.
   * - R4
     - A search bracket of 85 to 95 degrees misses the
       ``halved_quad_device`` zero at 99.2 degrees, the uncompensated zeros
       and about 1.5 % of mismatch samples. The fault would end as a bench
       error, and one stray sample would void the mismatch row.
     - Serious
     - Three points at 60, 90 and 120 degrees, a sinusoid fit and two secant
       steps, with a failure outside 30 to 150 degrees. The ``phase`` bench
       then errors out and the ``mismatch`` bench prints ``in_window = 0``
       for that sample.
     - In part. ``tests/phase_bench.test`` reads 99 degrees from a
       multiplier stand-in whose input 2 lags 9 degrees, fails one with no
       crossing and one with its outputs swapped, and holds the bracket's
       and the secant window's edges. The ``halved_quad_device`` fault is
       not planted yet (``kindred:fault:halved_quad_device``).
   * - R5
     - At the planning point (mean 91.9, sigma 1.42 degrees) 7 % of samples
       fall outside 86 to 94 degrees, so a 40-sample run holds 38 inside
       only about half the time.
     - Serious
     - Size for \|mean - 90\| + 2.1 sigma of at most 4 degrees after
       extraction, aiming at a mean within 0.5 degree and a sigma of at most
       1.2 degrees. The gate resistor is tuned at 1.62 V as well as 1.8 V.
     - In part. The sizing script sizes for the figure and predicts a
       sigma of 0.93 degree at 1.62 V. A 40-sample run of the ``phase``
       bench on the schematic gave a mean of 89.29 and a sigma of 1.06
       degrees (the block's guide names the run). The ``mc_yield`` row
       waits for the ``mismatch`` bench, and ``make mc500`` is not written
       yet.
   * - R6
     - Halving a quad device through its sizes unbalances the group, so the
       validator or the layout check stops it before ``spec:zero_phase`` is
       judged.
     - Serious
     - The fault patches the drawing code and the schematic line, not the
       sizes. The layout check stays out of the build target.
     - Not covered yet. The ``halved_quad_device`` fault in
       ``signoff/gilbert_pd.toml``.
   * - R7
     - With groups defined by device letters only, ``ABBA`` with one end
       dummy removed still mirrors every A and B shape, so only the dummy
       count fails and not the symmetry line.
     - Serious
     - Symmetry covers every shape inside the group's ring, dummies
       included.
     - The ``dropped_dummy`` fault in ``signoff/primitives.toml``, whose
       patch leaves out the first end dummy of every transistor row and
       which counts as caught only when ``make check-layout`` prints
       ``diff_pair_interdigitated pair Symmetry FAIL``. In
       ``tests/layout_check.test`` the case ``layout-dropped-dummy`` erases
       the left dummy of ``diff_pair_interdigitated`` and fails the
       symmetry line as well as the dummy count, while its centroid line
       passes. The block-level fault is not planted yet
       (``kindred:fault:block_dropped_dummy``).
   * - R8
     - A block ring or a neighbouring group's ring stops the flood fill, so
       a pair whose own ring is removed still passes.
     - Moderate
     - Only the group's own ring counts, within 2 um of its outermost dummy.
     - ``layout-foreign-ring`` in ``tests/layout_check.test`` erases the
       ring of ``diff_pair_interdigitated`` inside a ptap ring 3 um further
       out and fails the ring line. ``layout-both-rings`` keeps both and
       passes, and the made-up layouts of ``layout-ring-own-first``,
       ``layout-ring-own-last`` and ``layout-ring-open-foreign`` pick the
       own ring whichever is listed first. The ``removed_ring`` fault in
       ``signoff/primitives.toml`` leaves out the ring of
       ``diff_pair_interdigitated`` and is caught by the ring line. The
       block-level fault is not planted yet
       (``kindred:fault:block_removed_ring``).
   * - R9
     - With one-finger units ``ABBA`` ends in A's drain, so a dummy tied to
       the source becomes an extra device for LVS. In ``ABCD DCBA`` a pair-a
       unit beside a pair-b unit shorts ``ns_a`` to ``ns_b``.
     - Moderate
     - Dummies are tied to the net of the region they share. The validator
       refuses neighbours that share no net. The cross-quad keeps one pair a
       row.
     - ``tests/validator.test`` holds the forbidden neighbours: A and B
       with separate sources in one row, and for the cross-quad ``ACCA``
       and ``DBBD`` rows, which only the one-pair-a-row rule refuses
       (``tests/build.test`` refuses the first in Magic as well). The
       dummies now sit on the rail (finding S1 below), so they are listed
       in the schematic. LVS of ``diff_pair_interdigitated`` (dummies from
       ``tail`` to ``vss``), of ``diff_pair_single_finger`` (one-finger
       units, dummies from ``outp`` to ``vss``) and of ``cross_quad``
       (dummies from ``sa`` and ``sb`` to ``vss``) covers them, matched on
       commit ``2388f42``.
   * - R10
     - The quad's gm and the gate resistor fall with temperature at
       different rates, so an estimate without simulation put the two delays
       1.9 to 2.4 degrees apart over -10 to 85 C. The planning schematic gave at most 0.37 degree per
       process.
     - Moderate, not reproduced
     - The sizing script estimates both temperature terms, and the ``drift``
       bench on the extracted netlist decides.
     - In part. The sizing script integrates the common-source nodes at
       -10, 27 and 85 C and predicts 0.41 degree on the schematic at tt,
       against 0.30 degree from the ``phase`` bench at tt_cold, tt and
       tt_hot (``sizing-drift-tt``). The ``zero_phase_drift`` row waits for
       the ``drift`` bench.
   * - R11
     - Every corner sits at 1.8 V, which suggested that the mismatch row ran
       there. The row's ``at`` sets ``vdd = 1.62``, and a trial showed that
       ``signoff`` runs the samples at that supply.
     - No fault
     - The plan states the supply of the row.
     - Nothing to test. The ``mc_yield`` row carries ``vdd = 1.62``.
   * - R12
     - The locked pending list seemed to allow only new ``tool:`` rows. It
       holds ``kindred:miss:*``, which may be narrowed, and a trial showed
       that ``signoff lock`` accepts ``kindred:miss:NAME``.
     - No fault
     - The plan states how the row is narrowed.
     - Nothing to test. ``signoff/pending`` holds ``kindred:miss:*``.
   * - R13
     - In ``ABBA`` with two-finger units each end source region feeds one A
       finger through the same 185 Ohm contacts as an inner one. That gives
       about 94 uV of offset (250 uV with the strap fed from one end)
       against the 50 uV limit. A 1:2 two-finger mirror misses by about
       0.2 % the same way, and the mirror check passes both.
     - Serious
     - Contact cuts in a region are proportional to the fingers it feeds.
       The limit stays.
     - The ``pair_offset`` row on ``diff_pair_interdigitated`` (7.9 uV on
       commit ``ca9236b`` and on ``8d3c833``), and the ``mirror_error`` row
       on ``mirror_simple``, a 1:2 mirror of two-finger units (0.015 to
       0.019 % on commit ``8d3c833``).
   * - R14
     - The cascode stage's output and reference devices have different
       source and drain nets, so any centroid pattern puts two nets on one
       shared region and the validator refuses the cell.
     - Serious
     - Units whose facing regions carry different nets go on separate
       diffusion islands, mirrored about the axis.
     - The row planner breaks a row into mirrored islands where a primitive
       allows it, and ``tests/plan.test`` holds the cases. The cascode row of
       ``mirror_cascode`` stands on three islands, and its LVS matched 7
       devices and 7 ports on commit ``8d3c833``.
   * - R15
     - With capacitance-only extraction the resistor row reads 0.000 %
       whatever the straps are, even with a 900 Ohm local-interconnect strap
       on one resistor only.
     - Serious
     - The resistor test cell is extracted with wire resistance, with one
       transistor added if Magic's resistance extraction fails without one.
     - ``resistor_array`` is extracted with wire resistance, which Magic
       did without an added transistor (119 wire resistors). Its
       ``resistor_error`` row reads 0.0014 to 0.0019 % on commit
       ``2388f42``, which the difference of its extracted wiring
       accounts for. ``tests/resistor_bench.test`` plants a 10 Ohm strap on
       either resistor and gets the hand value back.
   * - R16
     - With 10 Ohm in one source and the body on ``vss``, the true offset is
       21 to 25 % above current times resistance, so a correct bench fails a
       10 % window.
     - Moderate
     - The hand value takes (1 + gmb/gm) from the operating point.
     - ``tests/pair_bench.test``, with 10 Ohm in A's source and in B's
       source of the nfet and of the pfet pair, and
       ``tests/mirror_bench.test``, with 10 Ohm under R and under O of both
       mirrors, and ``tests/quad_bench.test``, with 10 Ohm under each of
       the quad's four devices. The resistor test has no body effect to
       include.
   * - R17
     - ``signoff`` flags a figure far below a lone maximum as a possible
       missing unit prefix, and an exactly symmetric cell can print a solver
       residue in that band.
     - Moderate
     - ``as_printed = ["offset_uv"]`` on the pair and quad benches.
     - The ``as_printed`` entries of the ``pair`` and ``quad`` benches,
       and the ``pair_offset`` and ``quad_offset`` rows.
   * - R18
     - With the drains joined and the gates crossed as in the block, the
       quad's differential drain current does not depend on the input, so
       the search finds no zero.
     - Moderate
     - The quad test cell brings out one drain pin per device and one
       source pin per pair.
     - ``cross_quad`` has the ports da db dc dd inp inn sa sb, and the
       ``quad_offset`` row reads 4.76 to 4.83 uV for its two pairs on
       commit ``2388f42``. The primitive still accepts the Gilbert wiring
       (``tests/validator.test``, case ``gilbert``).

Second review
-------------

All six cases hold for the plan. Two of them were already answered in part.
The resistor cell is extracted with ``"rc"`` under kindred-cells
architecture, section Primitive characterisation, and the issue that builds
the ``pair`` bench asks for the offset magnitude. Where the part is not
built yet, its rule is written into the part's row on ``signoff/pending``,
which stays until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 1
     - The benches could drive input 1 at full swing, though the line
       delivers it 4.38 dB lower.
     - In the ``phase``, ``mismatch``, ``drift`` and ``supply`` benches
       input 2 has 0.3 V differential amplitude and input 1 has 0.181 V.
     - Not built yet (``kindred:block:gilbert_pd``).
   * - 2
     - A negative offset or ratio error of any size passes a row that sets
       only a maximum.
     - All four matching figures are magnitudes, the largest where a cell
       has several, and every bench method is tested with the imbalance on
       either side.
     - Fixed for all four benches, which print the magnitude and whose
       method tests put the imbalance on either side.
   * - 3
     - Nothing runs the layout check on the real layouts, so only the
       planted faults would ever exercise it.
     - ``make test`` runs the layout check after the build on every built
       cell that declares ``groups`` and fails on any failed or missing
       line. The check stays out of the build target.
     - ``make test`` runs ``make check-layout`` after the sign-off. Magic
       exits non-zero on a failed line or a cell it cannot check, and make
       also fails unless the report's last line is ``layout check: PASS``.
       Every cell with groups passes all four lines.
   * - 4
     - The sign-off rule that keeps cells without transistors at
       capacitance only would also catch the resistor cell.
     - Every resistor cell is extracted with ``"rc"``, with one transistor
       added if Magic's resistance extraction fails.
     - Fixed. ``resistor_array`` is listed with ``"rc"`` and extracts 119
       wire resistors without a transistor.
   * - 5
     - If the ``cin`` bench drives one input alone, the quad's source node
       follows it by about half, so only about half of Cgs is counted.
     - ``cin`` drives both inputs of a port in antiphase with the other port
       AC-grounded, and divides each input's current by that input's own
       voltage.
     - Not built yet (``kindred:block:gilbert_pd``).
   * - 6
     - In a two-row ``AB BA`` pair the A and B diagonals are wired across
       the group's centre. The mirror maps the A wire onto the B wire, so
       one layer shorts the nets and two layers fail the symmetry check.
     - For patterns whose mirror swaps devices, wiring is checked by a 180
       degree rotation about the group's centre with every net landing on
       itself. The mirror check stays for the device shapes.
     - In part. ``diff_pair_centroid`` (``AB BA``) is drawn with its lower
       row as the upper row turned by 180 degrees about the cell's centre,
       so that every net lands on itself under the rotation. The layout
       check judges it under the rotation, device shapes included, and it
       passes. ``layout-wrong-net-rotation`` in
       ``tests/layout_check.test`` fails a copy whose drain nets are
       swapped in the lower row.

Review of the block plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Finding
     - Failing case
     - Fix in the plan
     - State
   * - B1
     - Each input-2 pin drives two quad gates, and with antiphase drive the
       common-source node stays still, so the full gate-source capacitance
       counts. The trial measured 52.3 fF at a 16/0.25 quad.
     - The sizing script budgets each input at ff, which caps the quad
       area.
     - ``tests/gilbert_cin.test`` reads 20 fF to ground and 10 fF across
       the port as 40 fF at ``in2_p``. ``sizing-cin-tt`` holds the sizing
       script's prediction against the ``cin`` bench, and the
       ``input_capacitance`` row is met on the schematic at every corner
       (39.8 fF at worst). The row after extraction waits for the layout.
   * - B2
     - The patched copy without the lower pair's ring passes DRC, LVS and
       every bench, and only ``make check-layout`` catches it.
     - The two layout-check faults run ``make check-layout`` through
       ``[[fault]] command``.
     - In part. The primitive faults ``dropped_dummy`` and
       ``removed_ring`` are ``[[fault]]`` entries with
       ``command = "make check-layout"``, and ``signoff`` reports both as
       caught. Without its ring the primitive test cell fails DRC (LU.2)
       and LVS (the ring carries the ``vss`` port), so at primitive level
       the layout check is not the only catch. The block faults are not
       planted yet (``kindred:fault:block_removed_ring`` and
       ``kindred:fault:block_dropped_dummy``).
   * - B3
     - A 180 degree rotation maps A onto B in ``ABBA DCCD CDDC BAAB`` and
       fails every correct cross-quad.
     - The symmetry is chosen from the pattern.
     - The layout check takes the symmetry from the pattern as the
       validator does. ``layout-good-rules`` in
       ``tests/layout_check.test`` shows the mirror picked for
       ``diff_pair_interdigitated`` and ``cross_quad`` and the rotation for
       ``diff_pair_centroid``, each passing. ``layout-quad-rotated`` checks
       ``cross_quad`` under the rotation and fails it. The wrong-net cases
       are ``layout-wrong-net-mirror`` (drain buses cut on the axis and the
       right halves labelled with the other drain) and
       ``layout-wrong-net-rotation`` (the columns of ``diff_pair_centroid``
       cut half way up and the lower halves of ``outp`` and ``outn``
       labelled with each other's name). Both keep every shape symmetric
       and fail the symmetry line on another net's shape.
   * - B4
     - Units of one resistor in series put its free ends on mirror-image
       terminals, so no wiring can pass the per-net mirror rule.
     - The units of one resistor are in parallel.
     - ``kindred::resistor_array`` joins every unit of a letter in
       parallel and has no series form, and ``resistor_array`` passes all
       four lines of ``make check-layout``. A resistor body is compared by
       shape only, and its device is told by the nets of its heads.
   * - B5
     - A signed capacitance or drift of the wrong sign passes a one-sided
       row.
     - The capacitance is taken from the current into the port, drift and
       supply shift are spans, and each method is tested in both orders.
     - In part. The ``cin`` bench stops on a capacitance that is not
       positive (an inductive and an open input in
       ``tests/gilbert_cin.test``) and is read with 30 and 70 fF in both
       orders. The drift and supply-shift spans come with their benches
       (``kindred:block:gilbert_pd``).
   * - B6
     - The ``phase`` bench runs 7 transients, not 5, and the extracted
       block carries every finger.
     - The counts are corrected and one extracted transient is timed first.
     - In part. The ``phase`` bench runs seven transients (checked in
       ``tests/phase_bench.test``), and its step and period counts were set
       by a run at twice each. No extracted transient exists yet
       (``kindred:block:gilbert_pd``).
   * - B7
     - A group outline of an odd width has its centre on a half step, so
       straps between groups cannot mirror about both centres.
     - The drawer pads every ring to an even width.
     - Not built yet. The block layout comes with ``kindred:block:gilbert_pd``.
   * - R10, reproduced
     - At the real input levels the planning trial found the compensated
       zero drifting 0.66, 1.27 and 1.76 degrees for 8/0.25, 16/0.25 and
       24/0.25 quads, so the drift row binds the quad size with the input
       capacitance.
     - The sizing script estimates both temperature terms, and the
       ``drift`` row decides.
     - In part. The script's drift comes from the common-source nodes
       integrated at each temperature and the gate resistor at its
       temperature, 0.41 degree on the schematic at tt against 0.30 from
       the ``phase`` bench (``sizing-drift-tt``). A plain C/gm estimate
       gave three times the schematic's temperature coefficient, which is
       why the script integrates. ngspice keeps the res_xhigh_po body
       flat over temperature, so in simulation only the resistor's ends
       drift. The ``zero_phase_drift`` row waits for the ``drift`` bench.
   * - R10, conditions
     - With the model card's body coefficient acting and a constant
       reference, the schematic fails the drift row at ss.
     - The detector's guide names a PTAT reference and gives both
       conditions with each drift figure.
     - ``zero_phase_drift`` stays pending.

Review of the third-round changes
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Finding
     - Failing case
     - Fix in the plan
     - State
   * - C1
     - The extracted ``cross_quad`` carries 22.15 fF of wiring on its two
       source nets together, which the drift budget left out.
     - The sizing adds the quad's source-net wiring to the common-source
       node, and the common-source nodes leave the pairwise matched-net
       comparison.
     - Partly covered. The lean cross-quad carries 17.31 fF on ``sa`` and
       ``sb`` together (library guide, Cross-quad), and ``make devices``
       fits the source-net wiring by length, finger width and fingers for
       the sizing (``blocks/gilbert_pd/quad_wiring.tcl``, held against six
       unfitted quads in ``tests/quad_fit.test``). The sizing script adds half
       the fitted source wiring to each common-source node in its extracted
       estimate, which moves the zero by -1.9 degrees at the chosen 12/0.25
       quad and is cancelled by the gate resistor. Not covered yet: the
       sizing's predicted drift against the ``drift`` bench, and the
       ``zero_phase_drift`` row after extraction (pending row
       ``gilbert_pd:spec:zero_phase_drift``).
   * - C2
     - A wiring ratio taken from one finger geometry does not carry to
       another.
     - The sizing fits the quad's wiring to a term a finger and a term a
       row from quads drawn at three or more finger widths.
     - Partly covered. ``make devices`` fits a term a finger and a fixed
       part, each with a width and a contact term, for each length and
       finger parity of four-row quads, and ``tests/quad_fit.test`` holds
       six quads that the fit did not use within 10 % (at most 1.4 % on
       either net; library guide, Wiring fit). The sizing script budgets
       input 2 with the fitted gate wiring and 3 fF of straps (48.7 fF at
       worst for the chosen quad), and its schematic prediction is held
       against the ``cin`` bench (``sizing-cin-tt``). Not covered yet: the
       prediction against the ``cin`` bench on the extracted block (pending
       row ``gilbert_pd:spec:input_capacitance``).
   * - C3
     - The block's quad and the primitive test cell would both be written
       to ``build/mag/cross_quad.mag``.
     - The block's subcells are named after the block, and the build
       refuses a clashing generated name.
     - Not covered yet. A build test with a clashing name, with the block
       layout (pending row ``kindred:block:gilbert_pd``).
   * - C4
     - A datasheet staleness test could not both run and fail.
     - Datasheets go to ``build/datasheets/`` and are compared after both
       sign-offs.
     - Not covered yet. A stale committed datasheet in a test case, with
       the views of the primitive cells (pending row
       ``kindred:view:datasheet``).
   * - C5
     - The sign-off's value table holds no cell's own figure and no
       mismatch sample.
     - Every bench prints the cell's name beside its figures, and the
       datasheet reads the run logs.
     - Not covered yet. The primitive benches do not print the cell's name
       yet. A datasheet test with two cells of one primitive whose figures
       differ comes with the datasheets (pending row
       ``kindred:view:datasheet``).
   * - C6
     - The net columns stand outside the ring, and the symmetry line saw
       only the ring's hole. A one-sided metal1 stub of 0.26 um by 0.57 um
       on a net column of ``cross_quad`` passed all four lines.
     - The symmetry line also covers every shape of the group's own nets
       outside the ring, up to the cell's edge.
     - ``layout-column-stub`` in ``tests/layout_check.test``: the stub
       (``tests/cases/layout_column_stub.tcl``) fails the symmetry line
       with 0.1482 um2 off, outside the ring, and the same stub on both
       outermost columns (``layout_column_stubs_both.tcl``) passes.

Review of the fourth-round changes
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Finding
     - Failing case
     - Fix in the plan
     - State
   * - C7
     - The extracted ``cross_quad`` test cell's gates lag their port by
       8.5 ps on average at 500 MHz, 2.2 to 12.6 ps across one device's
       fingers, and nothing predicts it.
     - The wiring fit gives the gate-net delay, the sizing subtracts it,
       the drift bench adds the wiring's temperature term with its sign,
       and the drawer feeds the gate bars nearer their middle.
     - Partly covered. The ``quad`` bench prints ``gate_delay_ps`` for
       each input, from ``benches/lib/gate_delay.tcl``, whose method is
       tested against atan(w R C) / w in ``tests/gate_delay.test``. The
       test cell reads 6.82 to 7.03 ps over the corners (library guide,
       Gate delay). The wiring fit gives the delay, averaged over both
       inputs, and ``quad_fit-bench-delay`` in ``tests/quad_fit.test``
       holds the fit's AC run within 1 % of the ``quad`` bench and its
       post on the same extracted quad. The sizing script subtracts the
       fitted delay (9.81 ps for the chosen quad) from what the gate
       resistor supplies, and its schematic zero is held against the
       ``phase`` bench (``sizing-zero-tt``). Not covered yet: the zero on
       the extracted block (pending row ``gilbert_pd:spec:zero_phase``).
   * - C8
     - The wiring fit has no length and misses at odd finger counts.
     - The fit spans the device table's lengths, odd and even fingers and
       widths to the largest device, or refuses.
     - ``tests/quad_fit.test``: the fit spans 0.15 to 0.25 um, odd and
       even fingers, finger widths of 0.63 to 6 um and devices of 8 to
       24 um, and refuses a geometry past each bound (``quad_fit-at-
       refused-*``). Six held-out quads, chosen before the fit and differing
       in length (three at 0.2 um), finger parity and contacts a region
       (10 and 12, which no fitted quad has), are judged against 10 % on
       each figure (``quad_fit-holdout-*``; all within 1.4 % on the
       capacitances and 4.0 % on the delay on the committed fit).
   * - C9
     - The layout check fails every floating shape, a mirrored pair of
       floating squares included.
     - A floating shape must land on a floating shape.
     - ``tests/layout_check.test``: two floating 0.3 um metal1 squares,
       mirror images inside the ring of ``diff_pair_interdigitated``, pass
       (``layout-floating-pair``); one of them alone fails as a floating
       metal1 that lands on no metal1 (``layout-floating-one``); and the
       pair with one square tied to the ring's net fails
       (``layout-floating-tied``).
   * - C10
     - An unsigned hand term for the wiring's temperature coefficient can
       take any size without a test failing.
     - The drift bench computes the term from delays it measures, with one
       stated coefficient.
     - Not covered yet; it belongs to the ``drift`` bench (pending row
       ``gilbert_pd:spec:zero_phase_drift``). The gate delay method that
       the bench will use is in place.
   * - C11
     - The quad's term was added as a magnitude although its sign is
       known.
     - The quad's path narrows the span and is taken at zero unless a
       corner's zero rises with temperature; the lower pair's path is
       added.
     - Not covered yet; it belongs to the ``drift`` bench (pending row
       ``gilbert_pd:spec:zero_phase_drift``).
   * - C12
     - A delay target and the 1.3 capacitance ratio cannot both hold on
       the test cell.
     - No delay target. The drawer feeds each gate bar nearer its middle
       where the rows allow, and the ratio governs.
     - The gap net is fed on metal1 onto its bars' contacts and the middle
       net's metal1 stops one space short of the first strip. The mean
       delay fell from 8.47 to 6.93 ps at tt and the ratio went from
       1.286 and 1.293 to 1.288 and 1.296 at the ff corners (library
       guide, Cross-quad). A feed across the whole gap reached 3.7 ps at
       1.310 and 1.318 and is drawn only where the net needs the join.
   * - C13
     - A quad with its drains joined as in the Gilbert cell is drawn in
       plain rows, not lean.
     - The block's quad keeps one drain pin a device, and the block joins
       A with C and B with D outside the quad's ring.
     - The lean-block cases in ``tests/plan.test`` hold the block's sizes
       (L 0.15 and 0.25 um, four rows) to shared gates, shared middle
       tracks and crossed gate nets, and the same dict with joined drains
       to plain rows. Not covered yet: the block's ``cin`` bench and the
       ratio of the block's own quad (the block's layout).
   * - C14
     - Without dummies, or with one gate net in both gaps, a lean quad
       leaves a net open, DRC clean.
     - Join what the drawing relies on, or refuse the dict.
     - Both are drawn joined, and a third arrangement found by a size
       sweep (an eight-row quad whose second and third rows belong to
       different pairs lost its top row's buses) as well. Eleven quad
       variants, nfet and pfet, four and eight rows, go through DRC, LVS
       and the layout check in ``tests/quad_variants.test``, and the
       layout check's dummy line now fails a row cut off from its nets
       (``layout_cut_row``).
   * - C15
     - One extracted zero search would take 193 s, and the plan's benches
       about 85 minutes on 2 cores.
     - The benches are written for the measured cost, with step and
       period counts from a doubling run.
     - Not covered yet (the block's benches).

Review of the primitives
------------------------

A random size sweep of every primitive and the layout check run on edited
layouts found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P1
     - A ring whose sides touch only at one corner point passed the ring
       line, although Magic does not connect tap rectangles at a corner.
     - The fill steps diagonally as well as straight.
     - ``layout-fill-corner`` and ``layout-ring-corner`` (an erased corner
       square), each with a control that overlaps the corner and passes.
   * - P2
     - A cascoded mirror of one-finger units (nfet_01v8 0.42 um by
       0.15 um, ``CKKKKC OROORO``) has a cascode row narrower than its
       mirror row. The ring followed the wider row and stood too far from
       the cascode dummies, so the cell failed its own ring line.
     - The ring steps in beside every row narrower than its neighbour.
       The library guide (section Guard rings) gives the numbers.
     - ``layout-cascode-narrow`` on ``tests/cases/mirror_cascode_narrow.tcl``,
       and the ring-band cases in ``tests/plan.test``.
   * - P3
     - A ``resistor_array`` with ``guard none`` and a group was drawn and
       then failed the layout check with ``no tap diffusion in the
       layout``.
     - The validator refuses groups where ``guard`` is ``none``.
     - ``validator-no-ring-groups`` and ``validator-resistors-no-ring-group``.
   * - P4
     - A quad dict with a fifth letter was refused with ``pins: no net for
       E.d`` instead of the quad's own message.
     - The primitive's letter check runs before the pins are looked up.
     - ``validator-quad-fifth-letter`` and
       ``validator-mirror-third-letter``.

Found in sign-off
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - With every terminal of an end dummy on the net of the region it
       shares (the plan's fix for R9), the wire-resistance extraction of
       ``diff_pair_interdigitated`` joined drain and source of one dummy into
       a single node, which tied one A end source region to the outer
       region's contacts. The dummy is off, so that path does not exist in
       silicon. The ``pair`` bench read 58.7 uV against the 50 uV limit.
     - The dummy gate and the outer region sit on the rail, and the
       schematic lists the dummy. The bench reads 7.9 uV. The library guide
       (section End dummies) gives the numbers.
     - The ``pair_offset`` row and LVS of ``diff_pair_interdigitated``.
   * - S2
     - Where the row's end region is itself on the rail (a mirror whose
       sources sit on ``vss``), both regions of an end dummy carry one net,
       and the extraction ties them. The end finger then reaches the rail
       through the outer region's contacts as well, a path that does not
       exist in silicon. In a trial before commit ``964ab54`` the ``mirror``
       bench read 0.035 to 0.043 % for ``mirror_simple`` and 0.070 to
       0.083 % for ``mirror_cascode``, against the 0.1 % limit.
     - The mirror cells bring their sources out on a port of their own,
       ``src``, so that each end dummy runs from ``src`` to the rail. The
       bench read 0.015 to 0.019 % and 0.003 %, and 0.013 to 0.016 % and
       0.0034 to 0.0035 % since S5. The library guide (section
       End dummies) gives the numbers.
     - The ``mirror_error`` row and LVS of both mirror cells.
   * - S3
     - ``signoff`` writes a row's condition (``tail_ua = 40.0``) as a
       ``.param`` ahead of the deck, and the decks gave the same name a
       default further down. ngspice keeps the last definition, so a row
       whose ``at`` differed from the deck's default would have run at the
       default without a warning. The rows and the defaults agreed, so no
       figure was wrong.
     - The decks give no default for a condition that a row sets, and a
       deck run without it stops on an undefined parameter. The method
       tests pass the row's value from the locked limits file.
     - ``tests/bench_params.test``, for all four benches.
   * - S4
     - At W under 0.63 um a diffusion region holds one licon cut, so an
       end region that feeds one finger cannot get half of an inner
       region's cuts. ``diff_pair_minimum`` (nfet_01v8_lvt, 0.42 um by
       0.15 um, two-finger units) read 549.9 to 570.4 uV against the 50 uV
       limit, and 545 uV follows from the contact resistances.
     - A region that feeds two such fingers gets two contact columns, each
       with its own licon, mcon and via1. The cell reads 6.8 to 7.1 uV.
       The library guide (section Contacts) gives the numbers.
     - The ``pair_offset`` row on ``diff_pair_minimum``, and the column
       cases in ``tests/plan.test`` at W = 0.625 um and 0.63 um.
   * - S5
     - A source bus fed at the axis puts the outer units of a long row on
       a higher source voltage than the inner ones, 0.125 R I between A
       and B in ``ABBA``. ``diff_pair_long`` (nfet_01v8, 10 um by 4 um,
       four-finger units) has a 69 um ``tail`` bus, 13.47 Ohm at the
       landing's width, and read 76.1 to 76.2 uV against the 50 uV limit.
     - Every source-side bus is widened until it has at most 2 Ohm from
       the axis to its end. The cell reads 6.9 uV, and the bench's change
       per Ohm (6.04 uV) agrees with the hand value (6.02 uV). The library
       guide (section Routing and ports) gives the numbers.
     - The ``pair_offset`` row on ``diff_pair_long``, and the bus cases in
       ``tests/plan.test`` on either side of 2 Ohm.
