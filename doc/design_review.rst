Design review
=============

The architecture was read before any design work by readers who had no part in it and were given
only the requirements, the architecture, the reference papers, the sign-off manual and the kits.
Each finding is a failing case worked through the architecture. The table keeps each case, its severity, the fix now in the
design, and the test or run that covers it. A part that is not built yet names its row in
``signoff/pending`` instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - sky130 ebufn_1 driving five 250 um met1 segments at η = 1. Opposite switching took 21.7 ns at
       zero offset and 25.0 ns at the peak of the offset curve, against 16.7 ns with the coupling
       grounded at twice its value, which is what OpenSTA times at factor 2. The falling aggressors
       end before the slow rising victim, so the effective factor is about 2.85, and a 10% gate of
       factor 2 against the real sweep fails on a perfect Liberty.
     - high
     - The timed-path gate compares OpenSTA with a transistor-level run of exactly the circuit it
       times (coupling grounded once for quiet, twice for opposite switching). The held neighbours and
       the offset sweep form the correlation study, which is reported with its effective factor.
     - ``swbus/playback.py`` grounds every coupling capacitor of a timed run at the run's factor;
       the paths bench and its spec rows, and the fault ``miller_factor_one``, which must fail the
       opposite row of the sample driver's case at N = 4; the study compares OpenSTA at factor 2
       with the real bus, neighbours switching at every offset, in ``reports/study.md``
   * - DR-2
     - The same case loads ebufn_1 with 0.65 pF quiet and 1.08 pF at factor 2, beyond the kit's
       78 fF axis, and gives the receiver a 13.5 ns input slew on a 1.5 ns axis. OpenSTA extrapolates
       silently. Extrapolating inv_1 alone was 0.65 ns wrong, 7.7% of the path.
     - high
     - Segment length per case keeps the quiet far-end slew within ``default_max_transition``. Load
       and slew axes reach 1.2 times the largest case load at factor 2 and the largest case slew,
       ``max_capacitance`` and ``max_transition`` sit at the axis ends, and the paths bench fails on
       any lookup outside a table.
     - ``swbus characterise --refine`` sizes the driver load axes and the receiver slew axis from
       the bus cases at factor 4 (DR-19); ``swbus sta`` fails a stage outside its table's axes and
       a case whose quiet receiver input slew passes ``default_max_transition``;
       ``tests/test_bus.py`` (a load just past and just inside an axis end)
   * - DR-3
     - A path deck at a 1 ps step took 44 s (sky130) and 93 s (sg13g2), and the first architecture ran the path
       study two to three times in CI, 150 to 180 minutes on 2 cores against a 60-minute limit.
     - high
     - The largest step is a fiftieth of the wire-stage delay, checked once at half the step.
       Playback runs once in CI, cached by the hash of its deck, and the paths bench runs OpenSTA only.
       CI uses 9 offsets and ``make`` 41.
     - ``tests/test_playback.py`` (the sky130 ebufn_1 case at N = 3 at half the step, both edges,
       within 0.5%)
   * - DR-4
     - The Liberty writer wrote into the committed ``lib/``, so the rebuilt check compared each file
       with itself, and a failed run left the old file in place to be signed off as fresh.
     - high
     - Every stage writes under ``build/``, ``make lib`` copies into ``lib/``, the rebuilt check reads
       ``build/lib``, and ``swbus characterise`` removes a cell's old record first and exits non-zero
       when a record is not written.
     - ``tests/test_characterise.py`` (failed measure, ngspice error exit); ``[[rebuilt]]`` in both
       sign-off configurations
   * - DR-5
     - ebufn_1 misses after 16 points and is left out. Its bus cases no longer link in OpenSTA, and
       the swap fault has no arc to swap. The fault's record exists in CI only if its cell is sampled.
     - medium
     - Bus cases are built only from cells in the written library, and a case left out is named with
       its cell's miss. ebufn_1 and sg13g2_ebufn_2 are in ``ci_sample``.
     - ``ci_sample`` in ``kits/``; ``swbus bus`` names a left-out case with its cell's rows of
       ``signoff/pending``; ``tests/test_bus.py`` (a library without the latch, and one without the
       receiver, leave every case of the kit out by name)
   * - DR-6
     - With the offset set at the latch clocks, the aggressors reach the bus up to 0.75 ns (ebufn_8)
       or 5.9 ns (ebufn_1) before the victim at zero offset. The noise limit of 0.05 of the swing moves
       a single-pole crossing by about 14% of the delay. The quiet delay was 9.07 ns with neighbours
       held high and 9.65 ns held low, so no single reference or driver resistance fits both sides.
     - medium
     - The offset is measured at the driver inputs, the window is centred on the quiet skew, and a
       maximum at a window end fails the case. The noise limit becomes a delay band through the quiet
       slope at 50%. The driver resistance is fitted for each edge, and each side has its own quiet
       reference. A threshold that never settles is undecided.
     - ``swbus/study.py`` measures the offset at the driver inputs, centres the window on the
       quiet runs' Q-delay skew and holds each side's quiet reference from neighbours held at 0 and
       at 1; ``tests/test_study.py`` (the offset's sign on waveforms, a maximum at either window
       end fails); ``swbus/model.py`` fits the driver of each edge to its quiet run, takes the
       aggressors' edge for the noise and each side's held reference for the thresholds, and
       ``tests/test_model.py`` checks these on a case with unequal edges in both orders
   * - DR-7
     - The kits' three-state load index includes the Z pin capacitance (ebufn_1 starts at 2.7599 fF,
       0.5 fF plus 2.26 fF), while the sign-off places the index value as the deck capacitor and
       OpenSTA adds the Z capacitance again. The shift alone gives 7.5% median against the kit on the
       four sky130 three-state cells.
     - medium
     - The index is the deck capacitor, as the sign-off simulates it. The kit median is measured on
       both kits, and the path report will state each driver's doubled share.
     - the sign-off's reference check on both kits (figures in ``reports/characterisation.md``); the
       Z share of every driver stage in ``reports/paths.md``
   * - DR-8
     - A three-state cell starts at 210 transients on 7 by 7 axes and reaches 560 to 700 after one
       midpoint pass, 8,000 to 10,000 for the library, and 3,906 a cell at the 16-point limit.
     - medium
     - Axes per arc and edge, at most 16 points an axis and 2,000 transients a cell (20 and 3,000
       for a cell whose axis a bus case carries past the kit's end, which the receivers need).
       Budgets restated from the measured counts.
     - the transients and CPU time of each table in ``grids/``; ``tests/test_grid.py``
   * - DR-9
     - With a clock on the GATE port and no output delay, ``report_checks`` finds no path, and an
       ideal clock is timed at zero slew (GATE to Q 0.28 ns against 0.37 ns at a 0.3 ns transition).
     - low
     - ``set_output_delay`` on each receiver port and ``set_clock_transition`` equal to the playback
       ramp.
     - ``swbus/bus.py`` writes both into each case's ``path.sdc``; every case of ``reports/paths.md``
       reports a path with the latch's GATE to Q at the 100 ps clock transition

Second review
-------------

These cases were found by reading the architecture and the requirements. Each was checked with the
shortest simulation that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-10
     - A timed path played back for one victim edge leaves the other edge ungated. A falling path 20%
       off ships while the rising row passes, and if OpenSTA reports the slower edge the row compares
       two different edges. The crosstalk model also lacks a quiet run of the aggressors' own edge.
     - high
     - Both victim edges are played back for every quiet and timed run. OpenSTA's rising and falling
       endpoint paths are reported separately, like is compared with like, and the worse error is held
       to 10%.
     - the paths bench compares like edge with like edge and holds the worse to its spec row;
       ``tests/test_playback.py`` (the worse edge in either order, an edge missing from either side)
   * - DR-11
     - CI plays back only the sample driver, so a 15% path error of ebufn_8 or any einv cell fails
       nothing and the cell is committed.
     - high
     - One quiet and one factor-2 timed case for every written driver in the CI playback and the spec
       rows.
     - ``swbus playback --ci`` and the spec rows of both configurations; the two sg13g2 x8 drivers
       that miss are left out of the library by name (``path_misses`` in the kit description)
   * - DR-12
     - A late aggressor can pull the victim back below 50%. In a lumped linear bus at η = 1 with equal
       drivers (``tests/cases/review/late_aggressor.sp``), the victim alone crosses 50% at 1.68 τ.
       With both aggressors falling at that moment it dips to 36% and crosses for good at 4.60 τ, so
       the first crossing reports the quiet delay as the delay under crosstalk.
     - high
     - Path delay is measured to the last crossing of the receiver output in its final direction,
       after the aggressors have settled, the model uses the same definition, and every run with more
       than one crossing is flagged.
     - ``tests/test_review.py`` runs the case; ``decks/path.sp`` measures to the last crossing and
       ``tests/test_playback.py`` checks it on waveforms written there (one crossing, a dip and a
       second crossing, none)
   * - DR-13
     - Refinement that checks cell centres fits the grid at the points where the sign-off tests
       between grid points. A 7 ps slew-axis error and an opposite 6 ps load-axis error cancel at the
       centre, and a 7% error at a grid load and a mid-interval slew stays hidden.
     - medium
     - Refinement never simulates a cell centre. It always checks the edge midpoints of both axes and
       an inner point a third of the way into each cell, so the sign-off's between points are unseen
       by the search.
     - ``swbus/grid.py``; ``tests/test_grid.py`` (no validation point at a cell centre, axis choice in
       both orders)
   * - DR-14
     - Latch setup and hold tables are written, but no check holds them to a bound, and the architecture gives
       no failure criterion for a setup or hold measurement, so an optimistic constraint ships.
     - medium
     - A setup time is the smallest data-to-gate separation at which Q still takes the new data
       with its delay within 10% of the settled one, a hold time the smallest at which Q keeps its
       value within 10% of its rail, and a pulse width the shortest gate pulse that stores D. A
       constraints bench reruns off-grid points of the latch against the transistor netlist, held
       to the arc bound.
     - ``doc/method.rst`` (latch constraints); the ``constraints`` bench and its spec row;
       ``tests/test_constraint.py`` (criteria just inside and past each limit);
       ``tests/test_latch.py`` (one setup and one hold of each latch against a deck of its own)

Findings during characterisation
---------------------------------

These cases were found by the grid search and the sign-off runs, and change the design, so they
are kept here with the review's cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-15
     - With the disable criterion at 10% of the output-stage current, the crossing of some cells
       falls on the tail of charge that the node between the series pull-up transistors gives to
       the output. sky130_fd_sc_hd__ebufn_1 turning off from 1 took 33.7 ps at an input slew of
       55.03 ps and 27.6 ps at 55.30 ps, and no 16-point table held it to 2 ps. sky130 einvn_4 and
       sg13g2 einvn_2, einvn_4 and einvn_8 missed the same way.
     - high
     - The share is 20% in both kit descriptions. Every disable table of both kits then refines
       within 7 to 10 points.
     - ``grids/`` (the disable tables' worst ratios); the disable bench
   * - DR-16
     - The sign-off's enable decks start from an operating point with the output floating and hold
       it at the other rail only for a few nanoseconds. The stack node of the sg13g2 pull-up keeps
       that history, and sg13g2_ebufn_8 enabling to 1 at 2.16 ns and 18.6 fF took -49.9 ps there
       against -33.9 ps with the output held from the operating point.
     - medium
     - The characterisation holds the output at the rail from the operating point, the slower of
       the two. The affected sign-off items stand open with a ``tool:`` reason.
     - ``tests/test_enable_history.py``

Review of the path-building work
--------------------------------

The latches, receivers, bus cases, playback, correlation study and crosstalk model extend the
architecture, so they were read once more for faults between the parts. DR-22 came from a random
off-grid draw of the committed libraries (seed 20261219, 560 points over every delay and
transition table).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-17
     - A latch launched with D held and GATE rising has no defined stored state.
       sky130_fd_sc_hd__dlxtp_1 with GATE low solves to Q = 1.8 V at the operating point with D at
       either level, so every sky130 line could only fall. sg13g2_dlhq_1 solves to 1.2 V, 0 V or a
       metastable 0.96 V depending on 2 °C or 5 fF.
     - high
     - Every launch first stores the opposite value with a GATE pulse, then moves D while GATE is
       low, and a run whose Q is not within 10% of the other rail just before the edge fails.
     - ``tests/test_latch.py`` (both kits and both Q edges, and the sky130 launch without its store
       pulse, which fails); in OpenSTA every case is launched by the latch's GATE to Q
       ``rising_edge`` arc of both Q edges, and the playback fails a run whose Q is not within 10%
       of the other rail before the launch, so ``reports/paths.md`` holds both victim edges of each
       case in both
   * - DR-18
     - Bisection of every constraint point to 1 ps takes about 12 transients a point, 2,150 to 2,350
       for the four constraint tables of a latch, beyond the 2,000-transient cell limit. A missed
       latch or receiver then removes every bus case of its kit without a name.
     - high
     - Constraint tables have a transient limit of their own (3,000 a latch), brackets are seeded
       from the table's corners, and one step of every open point of the latch runs in as few
       ngspice processes as the workers take, each bracket cut in four a step. A missing latch or
       receiver excludes its kit's cases by name.
     - the constraint transients of each latch in ``reports/characterisation.md``;
       ``tests/test_bus.py`` (a library without the latch or the receiver leaves every case out by
       name)
   * - DR-19
     - The effective coupling factor of the sky130 ebufn_1 case is about 3.1, past a load axis that
       ends at 1.2 times the factor-2 load, so every OpenSTA scan above about 2.5 extrapolates.
     - medium
     - Load and slew axes reach 1.2 times the largest case load and slew at factor 4. The factor is
       found in OpenSTA up to 4 and from grounded transistor-level runs at 2, 3 and 4, and one above
       4 is reported as beyond 4.
     - the axes: ``swbus characterise --refine`` on the cases at factor 4; the effective factor
       from OpenSTA over factors 0 to 4 and from grounded runs at 1 to 4 in ``reports/study.md``,
       reported as beyond 4 above the last (``tests/test_study.py``)
   * - DR-20
     - ``$SIGNOFF_HEADER`` holds model cards and no Liberty path, and its cards are the sign-off's
       resolved set. A paths bench that reads the library from it, or wants equal model lines, fails
       every clean run.
     - medium
     - The paths bench takes the Liberty path on its command line. Playback records the model files
       it resolved with their hashes, temperature and supply, and the bench wants them among the
       header's files with equal hashes.
     - ``tests/test_playback.py`` (a changed nested model file and another temperature fail the
       bench, and a model file the header does not name)
   * - DR-21
     - The quiet wire-stage delay had two readings, 4.3 ps (wire only) or 1.19 ns (driver and wire)
       for the ebufn_1 case, giving a 0.086 ps step and a sweep window too narrow to reach the peak.
     - medium
     - One figure, the quiet bus delay, from the victim driver's input to the receiver's input in
       the quiet timed run. The step is a fiftieth of it and the sweep window three times it on
       either side.
     - the quiet bus delay of every case from OpenSTA and from the playback in
       ``reports/paths.md``, the playback's step from it, and the study's window of three times it
       on either side
   * - DR-22
     - sg13g2_einvn_2 turning off from 1 at 23.51 ps input slew: the table gave 17.35 ps against
       20.16 ps from ngspice, 1.40 of the 2 ps bound. The delay jumps by 2.7 ps within 0.85 ps of
       slew near 24.4 ps, where the end of the input ramp steps the output current back above 20%.
       Refinement checked that interval at a third and two thirds and the disable bench at its
       middle, all above the jump.
     - high
     - One-index tables are scanned at ninths of every interval in refinement and at quarters in
       the disable bench. A jump is located by bisection and held mid-interval between two grid
       points 0.5 ps of slew either side of it.
     - ``tests/test_disable_jump.py`` (the point at 23.51 ps and the waveforms either side of the
       jump); ``tests/test_grid.py`` (a jump narrower than an interval); the disable bench

Findings while timing the bus
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-23
     - OpenSTA 3.1.0 (``sta`` on this machine) reads the same SPEF with the same net load at
       ``-coupling_reduction_factor`` 0.5, 1, 2 and 4: the victim of the sky130 ebufn_1 case at
       N = 3 has 31.027 fF of wire capacitance at each, its ground capacitance plus the coupling
       once, and 10.342 fF, the ground capacitance alone, at 0. An opposite-switching session that
       passes factor 2 is timed as a quiet one, and the paths bench could not tell the kinds apart.
     - high
     - Each OpenSTA session reads a copy of the case's SPEF whose coupling capacitors are
       multiplied by its factor, read at the default factor, which grounds them once.
     - ``tests/test_bus.py`` (OpenSTA's net load at factors 1 and 2 against a hand calculation,
       the scaled SPEF against a garbled line, and the unscaled SPEF read alike at factors 1 and 2,
       which fails once OpenSTA honours the option)
   * - DR-24
     - CI on 2 cores wrote one hold value of each latch 0.5 ps away from the committed one
       (sky130_fd_sc_hd__dlxtp_1 hold_falling fall at D 0.01 ns and GATE 0.01 ns, -29.578 ps
       against -29.078 ps), and the sign-off's rebuilt check failed. This was put down to a point's
       value depending on the points run before it in the same ngspice process, and the rows of a
       step were split into at most 4 processes whatever the number of workers. The refinement of
       sg13g2_dlhq_1 then ended with D-GATE.setup_falling.fall 1.125 of the bound (2.25 ps at
       D 0.358 ns, GATE 0.578 ns) at 2,920 of its 3,000 transients, which was read as the split's
       noise.
     - high
     - No dependence on other points was found. The 2,920 transients of the sg13g2_dlhq_1
       refinement, run again in reverse order within each of their 97 processes, gave the same
       five measures to every printed digit, and so did 150 points of each latch run one to a
       process against the same points run together. The operating point and the number of time
       points of a run were the same after a run that left Q at either level. The CI value is the
       search path instead. The build without ``--refine`` then searched every point again from
       1 ps about its committed value, and that search, run alone, settles the point at
       -29.578 ps, where the corner search settles it at -29.688 ps. Committed values are now
       confirmed without ``--refine``, and the rows of a step are split among the workers again,
       at least 48 rows a process. The sg13g2_dlhq_1 refinement run again with 3 processes a step
       ends on the same grid with the same values and the same miss, so the table that misses is
       left out of the written library alone and listed by name with its error; a table that
       missed when its grid was refined stays left out without ``--refine``. A check point that
       misses is measured to 0.25 ps, not 1 ps. The refinement's own account of its 2,920
       transients then showed half of them spent on settling the 7 by 7 tables and the miss in a
       GATE interval that the table never split, because the errors of the two axes had opposite
       signs and cancelled at its check points until the D axis was split. The settling seeds
       from parabolas with 1 ps brackets, and a missed cell splits every axis whose own error
       passes half the check's tolerance. Refined again so, every constraint table of
       sg13g2_dlhq_1 passes at 2,870 of its 3,000 transients, and setup_falling fall is back in
       the library.
     - ``tests/test_constraint_neighbours.py`` (the sg13g2_dlhq_1 setup_falling fall point at
       D 0.358 ns and GATE 0.578 ns settles within 0.05 ps of its value alone when every run of
       its search follows three other points, and the rows of a step at and just past 48 rows a
       process and one process a worker); ``tests/test_constraint.py`` (a confirmed value is kept
       exactly, a measuring search settles only at its precision); ``tests/test_left_out.py`` (a
       table just past the bound stays a miss, a constraint miss leaves out its table and a delay
       miss the cell; a made-up table with a kink under a limit of 660 transients spends exactly
       660 and names the cells it could not afford, fails at 640, and passes under 1,000; each
       axis's own error off the grid and in the last interval, in both orders); the refined grid
       ``grids/sg13g2/typ_1p20V_25C/sg13g2_dlhq_1.toml``; the constraints bench

Review of the first release's results
-------------------------------------

The first release's bus paths were timed stage by stage at review against the crossings of their
playback decks at the same nodes. This finding continues the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-25
     - sg13g2_ebufn_8, N = 4, 250 µm Metal2, quiet, rising output: OpenSTA's wire stage was
       0.749051 ns, the Elmore sum of the SPEF tree to the receiver input to six digits, against
       0.640 ns in ngspice, and the path +13.3%. The driver's ``three_state_enable`` and
       ``three_state_disable`` arcs from TE_B, held by case analysis, were still computed; their
       tiny input slews sent the DMP calculator to its Elmore fallback, and OpenSTA keeps the
       largest load delay on each driver-to-load edge. sg13g2_ebufn_8 and sg13g2_einvn_8 were left
       out of the first release for it.
     - high
     - The SDC disables the enable-to-output arcs of every driver instance on the bus, from the
       pin that the cell's ``three_state`` expression names. With it OpenSTA's wire stage of that
       case is 0.628 ns, the path +2.7%, and every case of both kits lies between -2.5% and +7.4%
       of its playback (``make`` of this release). sg13g2_ebufn_8 and sg13g2_einvn_8 are back in
       the library. Their driver stages remain 10 to 71 ps above ngspice and their wire stages up to
       136 ps below it, which ``reports/paths.md`` gives stage by stage.
     - ``tests/test_constant_arcs.py`` (the Elmore sum worked out from the SPEF, equal to OpenSTA's
       wire stage without the line and more than 10% above it with the line, and an einvp_2 case
       whose active-high TE is disabled on every driver); the paths bench rows of both cases at
       N = 4

Review of the crosstalk model
-----------------------------

The crosstalk model and its comparison with the study were read against the paper's Section III
after the first release's model report. The model's equations (eqs. 7, 11, 14, 17 and 19) were
found right, and the findings below are in its check against the simulated curves.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-26
     - The offset bound of eq. 19 could not fail. It was held only against points outside the
       model's window, and 135 of the 136 sweeps of both kits have no such point on the early side
       (sky130hd ebufn_1, N = 4, victim bus rising: eq. 17 at -2.862 ns, the sweep ending at
       -2.123 ns), so the bound was reported as held on the late points alone. The simultaneous bound was also
       held against same-direction sweeps, whose largest delay is at most 0.648 of it.
     - medium
     - The offset bound is held on each side against the sweep points beyond the model's
       threshold of that side, and a side with no such point is reported as not tested. The
       simultaneous bound is held against opposite sweeps and reported as not applied to
       same-direction ones. The model report counts the bounds tested, held and failed. In this
       release's report the early side stays untested on 135 of the 136 sweeps, because the
       model's early threshold lies beyond the window there.
     - ``tests/test_model.py`` (a made-up sweep with a point just above the offset bound on each
       side in turn and one just above the simultaneous bound, a side without points beyond its
       threshold, a same-direction sweep above the simultaneous bound, and the largest delay
       taken in either order); ``tests/test_report.py`` (the counts of the report)
   * - DR-27
     - The simulated overlap threshold was found with the model's own band, 2·Nlim·G0·τ (18.7% to
       23.3% of the model's delay), so the simulated figure moved when the fit moved.
     - medium
     - The band of each side is Nlim over the slope of that side's held run at its last
       half-swing crossing, which the study records as ``held_slope``. A study record without
       it, or with a slope that is not positive and finite, fails and asks for the study to be
       run again.
     - ``tests/test_model.py`` (the quiet bus delays doubled move τ and leave every simulated
       threshold; each side takes its own run's slope, in both orders; a missing, zero,
       negative, infinite or garbled slope fails)
   * - DR-28
     - The two sides used different rules: eq. 17, with its rounding to whole noise steps, on
       the early side and a delay scan on the late side. At sky130hd ebufn_1, N = 4, η = 1,
       victim bus rising, opposite switching, eq. 17 gives -2.862 ns, the model's own delay enters
       the band at -2.345 ns in the review's reading (-2.334 ns by the scan closed by bisection)
       and the simulation at -0.637 ns.
     - medium
     - The model's threshold is a delay scan on both sides, closed by bisection, and is compared
       with the simulated one. Eq. 17 is reported beside the early threshold as the paper's
       figure.
     - ``tests/test_model.py`` (the early scan at the band edge on hand constants in both
       directions of noise, eq. 17 and the scan on the constants of that case, and a scan that
       ends outside the band); the model report
   * - DR-29
     - The step response for unequal drivers put its zero at the victim's τ. At η = 0.7,
       τ = 10 ps, τa = 4 ps and s = 3·10¹⁰ s⁻¹ the node equations give 1.969·10⁻¹¹ and the code
       gave 2.630·10⁻¹¹.
     - low
     - The zero lies at the aggressors' τa.
     - ``tests/test_model.py`` (the three node equations solved in the test at that point, with
       the aggressors faster and slower than the victim)
   * - DR-30
     - The model document gave the wrong cause of the +310% point (sky130hd ebufn_1, N = 4,
       η = 2, victim bus rising, opposite switching). The model's late jump ends at +2.944 ns
       against the simulation's own late threshold at +2.602 ns, 0.34 ns late, and the pointwise
       error of the point between them is +310%.
     - low
     - The document describes it as a misplaced jump with both thresholds. Every point also has
       an offset error, which a jump cannot dominate, and the exact response of the same linear
       circuit is reported beside the single-pole model.
     - ``tests/test_model.py`` (the offset error between grid points, in the last interval, on a
       flat stretch and out of reach, and the linear circuit against the Talbot inversion); the
       model report and ``doc/crosstalk.rst``, restated from this release's study run

Review of the study on cases of its own
---------------------------------------

Two bus cases that no kit description holds were built, timed, played back and studied at
review with the project's own commands from case files. These findings continue the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-36
     - Two bus cases outside the kit descriptions, built and studied from case files (sky130hd
       einvn_4, N = 4, η = 0.5, met3, 147 µm, and sg13g2 einvn_4, N = 4, η = 1.5, Metal3, 200 and
       300 µm): OpenSTA lay within +0.2% to +4.2% of the playback in every kind and edge, but the
       falling sweep's maximum sat just before a sharp drop (2.339 ns at +0.80 ns, 2.322 ns at
       +0.96 ns, 1.306 ns at +1.12 ns), so the 41-point grid can under-read it.
     - medium
     - After the grid, a golden-section search over the aggressors' offset, started from the
       grid's largest point and its two neighbours, runs until the bracket is within 1% of the
       quiet bus delay, and fails past 16 runs. The study reports the refined maximum and its
       offset beside the grid's. On that sky130hd case the grid's 2.3395 ns at +0.800 ns refined
       to 2.3427 ns at +0.885 ns in 8 runs, and on the kits' own cases the refinement moved the
       maximum by 14.7 ps at most.
     - ``tests/test_study.py`` (a made-up sweep that falls sharply beside its peak, in both orders
       and on both grids, a search one run short of its bracket, a tie, a search that fails alone);
       ``reports/study.md``
   * - DR-37
     - sg13g2 einvn_4, N = 4, η = 1.5, Metal3, 300 µm passed ``swbus sta``, whose axis check
       looks at factors 1 and 2, and the study refused it after all its simulations (863 CPU s),
       when OpenSTA's factor-3 load of 2.227 pF passed the axis end of 2.098 pF, with a message
       that named neither the case nor the factor.
     - medium
     - The study times OpenSTA at every factor before it simulates. The scan ends at the first
       factor beyond a table, a maximum above the last factor timed is reported as beyond it
       (table end) with the case, factor and stage, and the grounded runs still give their
       factor. Factors 1 and 2 beyond a table fail the case before any run. Studied so at 41
       offsets, that case's falling maximum of 4.3595 ns lies beyond OpenSTA's factor 2.5
       (table end), and the grounded runs meet it at 2.74.
     - ``tests/test_study.py`` (the case file of that bus, whose scan ends at factor 3 with the
       load of 2.224, factors 1 and 2 beyond a table, OpenSTA timed before any simulation, a
       maximum beyond the table end)
   * - DR-38
     - A case file could not be studied at 9 offsets, because ``--ci`` replaced it with the kit's
       own case.
     - low
     - ``swbus study FILE --offsets N``; ``--ci`` takes a kit only.
     - ``tests/test_study.py`` (a case file studied at 9 offsets, ``--ci`` on a case file fails)

Review of the code for the second release
-----------------------------------------

The second release runs every stage at several corners and in two netlist views. A drawing of the
package's imports and a walk of the corner through every stage found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-39
     - The first signed corner of the kit description was read in 11 places (the bus flow,
       playback and the command line), so no stage could run at another corner or know a
       netlist view; the bus flow, characterisation and OpenSTA imported each other in a circle;
       ``characterise.py`` held 833 lines with one method of 185; a study parsed the kit's
       Liberty header four times and the written library three times.
     - medium
     - A target (kit, corner, view) that every stage takes from ``--corner`` and ``--view``
       (the kit's ``typical`` corner and the plain view by default) and that gives it its models,
       supply, temperature, header, netlist, folders and library name. The axis ends sized from
       the bus cases moved to ``axes.py`` above the bus flow and OpenSTA, the arc and pin helpers
       to ``arcs.py`` below them; characterisation is split into ``arcs.py``, ``bench.py``,
       ``refine.py`` and ``characterise.py``; a Liberty file is opened once a command and each
       header and cell group parsed once (one 9-offset study of the sky130hd sample case parsed
       97 headers and 167 cell groups before, 2 and 6 after). Every cell of both kits
       characterised on the committed grids before and after the change gave the same records,
       ``lib/``, ``reports/characterisation.md`` and ``reports/paths.md`` byte for byte; a fresh
       refinement of sky130_fd_sc_hd__ebufn_1, sky130_fd_sc_hd__inv_1 and sg13g2_ebufn_2 wrote
       the same grids (CPU seconds aside); the 9-offset study and model of each kit's sample case
       and the sign-off figures and bench figures of both kits were equal.
     - ``tests/test_target.py`` (the package's imports have no circle, with the circle finder
       tested on made-up graphs; every stage at a corner that the kit lists but has not
       characterised names that corner and writes nothing, with the typical corner's library
       present; a Liberty file parsed once however often asked)

Review of the checks
--------------------

A review run planted faults in the package and looked for tests that stayed green. These findings
continue the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-46
     - The import-circle test read ``from .x import y``, ``from swbus.x import y`` and
       ``import swbus.x``, but not ``from swbus import x``. With ``from swbus import characterise``
       added inside a function of ``bus.py`` it found no circle, while ``from . import
       characterise`` gave bus, characterise, axes.
     - medium
     - A name of ``from swbus import ...`` that is a module of the package is read as an import of
       that module, as a name of ``from . import ...`` already was.
     - ``tests/test_target.py`` (the reader on each absolute form, a package name that only starts
       with swbus and a name that is not a module; a copy of the package with that line added to
       ``bus.py`` has a circle through bus and characterise)
   * - DR-47
     - The test that the stages add up held identities. The stages of either side are differences
       of one list of crossings, so they sum to the path whatever a crossing is, and its case had
       a wire stage of about 1 ps, which the per-stage comparison (30% or 5 ps) cannot see. With the
       driver-output crossing at 9.9 ns and the receiver-input crossing at 1.3 ns the sum still
       held.
     - medium
     - The identities are gone. The boundary between the driver and the wire is held on the
       sg13g2_ebufn_8 bus at N = 4 with 250 µm of Metal2, whose quiet wire stage in ngspice is
       0.639 ns (rise) and 0.727 ns (fall): it must lie between half and 1.1 times the Elmore
       delay of the SPEF tree from the driver output to the receiver input, worked out in the test
       (0.749 ns and 0.757 ns).
     - ``tests/test_playback.py`` (the wire stage against the Elmore delay; the planted patches
       ``stage_end_at_driver_input`` and ``stage_end_at_receiver_input``, each of which fails it)
   * - DR-48
     - ``swbus study FILE --offsets 0`` ran 41 offsets, because a count of 0 was read as no count,
       so a mistyped count started a full study.
     - low
     - The count is checked (odd, 3 or more) before the case is read or anything is run.
     - ``tests/test_study.py`` (``--offsets`` 0, 2 and -3 fail and make no folder; the check on
       either side of its limits)
   * - DR-49
     - ``tests/cases/bus/sky130hd_einvn_4_n4_met3_147um.toml`` at 160 µm: ``swbus sta`` refuses it,
       since the quiet far-end slew of the fall edge (1.618 ns) passes the header's
       ``default_max_transition`` of 1.5 ns, and ``swbus study`` then stopped after 1.5 s on a
       Python traceback for the missing ``sta.json`` instead of that message.
     - low
     - The study times OpenSTA with the checks of ``swbus sta`` before it reads anything that
       ``swbus sta`` wrote, and fails with its message; a case without bus files or without
       ``sta.json`` fails by name.
     - ``tests/test_study.py`` (the 160 µm case file, and a case that ``swbus bus`` has not built,
       each fail with a ``swbus study:`` message and make no run folder)

Review of the second release's plan
-----------------------------------

The plan of the second release (extracted netlists, the hdll twins and the slow and fast corners)
was worked through with failing cases before it was built. These are the findings that the
extracted view and the hdll kit answer. DR-35, DR-41, DR-42 and DR-45 belong to the corners and
are entered with them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-31
     - Magic numbers and orders the coupling capacitors differently on every run: four
       extractions of sg13g2_ebufn_2 gave four files, equal once sorted. A committed netlist would
       never pass ``[[rebuilt]]``, and every extraction would change the netlist's hash and stale
       every playback record.
     - high
     - ``swbus extract`` writes a canonical netlist: the schematic's ports in order, the
       transistors sorted with their diffusions in name order, each capacitor's node pair sorted,
       the capacitors sorted and renumbered.
     - ``tests/test_extract.py`` (two extractions of sg13g2_ebufn_2 are byte-equal; a shuffled
       netlist gives the same text); ``[[rebuilt]]`` on ``netlists/`` in CI
   * - DR-32
     - Six configurations at three corners: 18 configuration-corners of a sign-off at 4.5 CPU
       minutes, the sample characterisation of three kits in two views, playback and the study
       came to 151 CPU minutes, 76 wall minutes on 2 cores, against the 60-minute limit.
     - high
     - The plain view stays at the typical corner and the extracted view carries the corners. CI
       characterises each kit's sample driver and receiver afresh (the latch from its committed
       cell file), plays back the sample driver's cases against committed records and reads every
       other compared case from its record, and plants the faults in the plain configurations.
     - the CI runs on 2 cores in the method's CI table (3,426 s at 28c8a80, 1,762 s at
       8a31336, 1,723 s at a2591a9, 1,600 s at 51ca049 with the hdll kit)
   * - DR-33
     - The OpenROAD flow has no sky130hdll platform (``platforms/`` holds asap7, common,
       ihp-sg13g2, sky130hd, sky130hs, sky130io, sky130ram), and the layer RC was read from
       ``platforms/KIT/setRC.tcl``, so ``swbus bus sky130hdll`` would exit non-zero and every hdll
       case, its playback and its paths rows would fail.
     - high
     - A kit description names the platform of its layer RC (``rc_platform``); sky130hdll takes
       sky130hd's, which has the same metal stack.
     - ``tests/test_kit_keys.py`` (every kit's RC file exists; a kit file without
       ``rc_platform`` fails)
   * - DR-34
     - sky130_fd_sc_hd__dlxtp_1 used 2,118 transients for its 232 constraint points (about 9.1 a
       point). sky130_fd_sc_hdll__dlrtp_1 adds recovery, removal and a reset pulse width, 105
       points, about 3,070 transients against the latch's 3,000 limit, and sg13g2_dlhq_1 already
       missed at 2,920. A missed latch removes every hdll bus case.
     - medium
     - Recovery and removal get a transient limit of their own (1,500 a latch), searched apart
       from setup, hold and the two pulse widths, which keep 3,000.
     - the latch's transient counts in its grid file (``constraint_transients`` and
       ``recovery_transients`` with their limits) and in ``reports/characterisation.md``
   * - DR-40
     - sg13g2 extracted at 10.13% against the 10% bound (plain 5.99%), every cell slower than the
       kit; sky130hd extracted at 9.06%, ebufn_1 at 17.1%. The kit's sg13g2 tables appear to lack
       layout parasitics.
     - high
     - The bound stays. An extracted corner that misses, once its cause is found and the
       project's own part fixed, is left out whole and listed with its median and cause; its
       configuration is not run. A median is never brought under its bound by leaving cells out.
     - the reference check of each extracted configuration (sky130hd 9.11%, sg13g2 8.84%, so
       neither is left out); the cause by cell and load in the method's kit medians of the
       extracted view
   * - DR-43
     - The CI plan priced every configuration-corner at sky130hd's 4.5 CPU minutes, but sg13g2
       took 373 s on 2 cores, 360 s of it benches. The plan came to 63 to 71 minutes.
     - high
     - The CI table is restated from a measured run on 2 cores in the method, with the tests on
       both cores (pytest-xdist) as the first lever and committed playback records as the second.
     - the CI runs on 2 cores in the method's CI table (3,426 s at 28c8a80, 1,762 s at
       8a31336, 1,723 s at a2591a9, 1,600 s at 51ca049 with the hdll kit)
   * - DR-44
     - Leaving out one cell above the median for an arc miss (sg13g2_dlhq_1 at +20%) lowers the
       written library's median under 10% and hides DR-40; leaving out one below it (sky130hd
       dlxtp_1 at 6.7%) can trigger DR-40 for an unrelated miss.
     - medium
     - Whether a kit misses is decided on the reference check over every characterised cell, cells
       left out for their own misses included, and ``reports/characterisation.md`` gives that
       median beside the written library's.
     - ``reports/characterisation.md`` (both medians of each extracted run; with no cell left out
       they are equal); ``tests/test_report.py`` (a library that lacks a cell of the run gives
       its own median beside the sign-off's)

Short buses
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-55
     - sky130hdll einvp_2, N = 3, extracted, quiet: +10.28%, Z written as whole-swing charge
     - high
     - Z is the charge to the delay threshold per volt, mean of both data levels; N = 3 compared
     - ``tests/test_z_capacitance.py``; the N = 3 paths rows
