Design review
=============

This table keeps every finding against the design, with its fix and the test or run that
covers it. R1 to R10 come from the document Design review of the architecture, made from the
requirements and the architecture alone. Cases S1 to S4 come from a second review of the
architecture, made by reading it and the specification without simulating. Every finding is
serious unless its row says otherwise. D1 came from direct ngspice runs against the first
committed library, D2 to D5 from the release run of the remaining cells and its timed paths
and mapping, D6 and D7 from the study of all five cells, T1 to T6 and C1 to C7 from reviews of the fixes for D2 and D4, each made
from the requirements and the proposed change alone, and L1 to L8 from
reading the code of the first landing. K1 to K4 came from the release of the other five corners,
and K5 to K9 from a review of the fix for K4, made from the requirements and the change alone.
E1 and V5 come from the second review of the landed library (document Design review of the
architecture, Found at the second review of the landed library), F1 from the second deck that
came with the fix for E1, and N1 onwards from a review of that fix, made from the requirements
and the design text alone. G1 to G9 come from a review of the fixes to the study's report
(tied arrivals as one step, the early side and overlapping inputs), and Q1 to Q9 from a
review of gcd's true paths, both made from the requirements and the design text alone. M1 to
M12 come from a review of the variation model, the sample decks and the fresh Monte Carlo of
nand3_1, made from the requirements and the design text alone, and from the runs that built them,
and M13 and M14 from the first fits and the LVF writer. J1 and J2 come from the main job run on
a fresh clone, and J3 to J10 from a review of its fix, made from the requirements and the proposed change
alone. V6 to V14 come from the document Design review of the architecture (Found at the third review of the landed work, and Found by a fresh review of the sigma model), W1 and W2 from the step study of the die and shift decks, W3 from a trial release on a small grid, W8 from nand3_1's first release, W9 from reading the runs that draw dies, W10 from nand3_1's release at its index cap, P1 from a timed path through heavy fanout, and W4 to W7 from a fresh review of the step factors, the sigma_lin rule, the choice of k's form and the LVF library, made from the requirements and the proposed change alone. The fix for E1 replaced the tie and slew-step rules of D2, T1, T4 to T6 and
K4 to K9, and those rows say so. A finding whose part is not built yet names that part,
and the part's row in ``signoff/pending`` carries it until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - CI rebuilds only part of what signoff judges, so ``[[rebuilt]]`` finds committed files
       without a built twin after a release.
     - serious
     - Each corner's ``lib`` points at the committed library, so signoff re-simulates all of
       it in every CI run. CI rebuilds the fixed sample in ``tests/cases/ci_scope.toml`` on
       the committed index, and ``[[rebuilt]]`` pairs exactly those files. The LVF half of
       the fix (writing LVF from committed coefficients) comes with the LVF part.
     - ``.ci/run`` steps ``rebuild`` and ``signoff`` (signoff's ``rebuilt`` check); LVF part
       pending as ``ogive:build:lvf``
   * - R2
     - The CI budget undercounted transients, and ngspice 45 runs about two threads per
       process, so one worker per core oversubscribed the machine.
     - serious
     - Every deck template sets ``set num_threads=1``. The pool starts one worker per core,
       each with its own run folder. ``.ci/run`` prints the measured time of each step.
     - ``ogive/decks/*.sp``; the step times that ``.ci/run`` prints
   * - R3
     - Chain decks could hold one global value per mismatch parameter, so cells in one chain
       would draw from the wrong variation model.
     - serious
     - A wrapper subcircuit per cell carries local ``.param`` overrides. Not built yet.
     - variation and chains parts, pending as ``ogive:build:lvf`` and ``ogive:build:chains``
   * - R4
     - The sigma bound was 1.7 standard errors at 200 samples, so a correct model fails about
       28% of seed sets.
     - serious
     - The release fits from 800 samples against an 800-sample reference. Not built yet.
     - pending as ``ogive:build:lvf-checks``
   * - R5
     - A pointwise worst over side states pairs one state's delay with another state's slew.
     - serious
     - ``ogive.liberty.unconditional`` takes delay and slew together from one state. With
       ties handled as in D2, a21oi_1 B1 follows A1 high and A2 low whole, and ``[models]
       differs`` carries the measured tie (140.42 ps with a 256.7 ps slew against 140.11 ps
       with 195.0 ps at 2507.4 ps and 1 fF).
     - ``tests/test_liberty.py`` (crossing states in both orders); ``tests/test_library.py``
       on every committed file; signoff's arcs check on a21oi_1 (all items pass)
   * - R6
     - The planted MIN-to-MAX fault would be caught by a crash on the falling test, which is
       no catch.
     - serious
     - The transition-aware rule returns A_late alone when no input follows k*, and the
       rising and falling NAND2 cases are separate tests.
     - ``test_slides_nand2_falling`` and ``test_slides_nand2_rising`` in
       ``tests/test_rules.py``. Signoff's faults check plants
       ``tests/faults/rising_min_to_max.patch``, and the rising test fails on its assertion
       with 65.5 ps against 60.5 ps while the falling test passes
   * - R7
     - The cache key hashed the ``.spiceinit`` text only, so a rebuilt OSDI binary, an ngspice
       upgrade or a parser change left stale results in place.
     - serious
     - The key holds the deck, a kit fingerprint (``.spiceinit``, every model file, every
       OSDI binary it loads, the cell SPICE), the ``ngspice -v`` banner and a version string
       of the measurement code.
     - ``tests/test_kit.py`` (fingerprint moves with a model file and an OSDI binary),
       ``tests/test_spice.py`` (cache hit, changed deck, changed fingerprint, corrupted entry)
   * - R8
     - Grid refinement could not converge in three rounds on nand3_1 A to Y rise, and the
       rule for a missed cell centre was ambiguous.
     - serious
     - Log-spaced points in the first interval of each axis, per-axis insertion at 2% or 1 ps,
       a missed centre adds the axis whose own midpoint misses more, at most six rounds and
       24 points per axis. A table that still misses is reported with its worst miss.
     - ``tests/test_grid.py``; the index sizes and worst remaining misses of ``make release``
       in doc/results/nldm_typ_1p20V_25C.md
   * - R9
     - The architecture held that straight-ramp tables read 5% to 8% optimistic per stage
       against a gate-driven input and would use up the timed-path bound.
     - serious
     - Every input edge follows the library waveform in ``spec/waveform.toml``, the output edge
       of sg13g2_inv_1 into a fanout of four, which signoff also uses through
       ``[models] waveform``. The premise did not hold where it was measured. On nand3_1 A
       into 30 fF, against a gate-driven input, the straight ramp reads -2.8% (output fall)
       and -2.9% (rise) and the library waveform +0.5% and +4.4%, so the library waveform is
       the worse of the two on the rising output there. Which edge serves is decided by the
       timed paths. With pin capacitance as in D4, all 16 paths (four chains, 18.6 ps and
       174 ps, rise and fall) lie within 1.8% of ngspice, so the library waveform serves.
     - ``ogive drive`` (doc/results/waveform_typ_1p20V_25C.md) for the figures; ``ogive
       paths`` in CI (a path past 10% fails it) and doc/results/paths_typ_1p20V_25C.md for
       the choice of edge
   * - R10
     - Yosys cannot map onto one-cell Liberty files, nor onto a library without a buffer.
     - serious
     - One combined Liberty per corner (``lib/combined/``), and sg13g2_buf_1 joins the cells.
       ABC also needs each table's index the size of its template (D3).
     - ``ogive mapping`` in CI; doc/results/mapping_typ_1p20V_25C.md;
       ``tests/test_library.py`` (the combined file holds every cell unchanged)
   * - S1
     - With three inputs of a21oi (output rising) or o21ai (output falling) switching
       together, the transition-aware early term uses D(s_(k*-1) -> s_j), which assumes that
       inputs before k* have settled long ago. Sorted as B1, A1, A2 the result is at most
       D(s_1 -> s_3), faster than the true D(s_0 -> s_3), and the answer depends on the tie
       order. The case holds for the architecture as written. A
       simulation of a21oi_1 gives 113.0 ps for D(s_0 -> s_3) against 101.5 ps for
       D(s_1 -> s_3) (``tests/test_review_cases.py``).
     - serious
     - Each early candidate j takes the MAX of its own term and AT_i + D(s_(i-1) -> s_j) for
       every i before k* (``ogive.rules.aware``).
     - ``test_early_term_counts_the_inputs_before_k`` on the case's figures;
       ``tests/test_tie_orders.py`` on measured a21oi_1 and o21ai_1 tables, where 000->111
       and 111->000 give D(v0 -> v1) in all six tie orders (the other transitions are D6);
       the simulated fact behind the
       case in ``tests/test_review_cases.py``
   * - S2
     - No check compares the sigmas in the shipped LVF with a simulation, so swapped rise and
       fall sigmas or stale coefficients would ship. The case holds for the architecture as written.
     - serious
     - CI will also read the sigmas from the committed Liberty, interpolate them at the fresh
       Monte Carlo points and hold them to the sigma bound, with at least one point for each
       output edge. Not built yet.
     - pending as ``ogive:build:lvf-checks``
   * - S3
     - The 1 ps floor of the sigma bound governs below 8.3 ps, so sigmas wrong by a factor of
       2 pass at ordinary delays. The case holds for the architecture as written (12% of
       8.3 ps is 1 ps).
     - serious
     - The sigma bound becomes 12% with no floor. The sampling error is relative, so the
       standard-error argument still holds. Not built yet.
     - pending as ``ogive:build:lvf-checks``
   * - S4
     - The CI budget left out the refinement simulations (midpoints and centres), about 729
       transients per edge-arc, so CI would pass 60 minutes on two cores.
     - serious
     - The CI rebuild reads its index from the committed Liberty and measures only those
       points (``ogive characterize --index-from``). Refinement runs in ``make release``, and
       signoff checks between grid points.
     - the ``rebuild`` step time that ``.ci/run`` prints
   * - D1
     - An edge measured after another edge in the same transient starts from the wrong state.
       The first release measured each arc's falling input edge after its rising one. In
       nor2_2 with B low, the node between the two PMOS still held 0.29 V 50 ns after A rose,
       against 0.19 V at DC, so A to Y rise read 65.93 ps at 174 ps and 1 fF against
       70.09 ps from DC (-5.9%). Signoff's one grid point per table, at 23.4 fF, missed it.
     - serious
     - Every measured edge has a transient of its own that starts from the DC operating
       point of its start state: the arc tables and pin capacitance (``ogive/decks/arc.sp``),
       ``ogive drive`` and ``ogive waveform``. Each transient also checks that the output
       starts within 1% of VDD of its start rail. The release library was remade with
       ``make release``. The skew sweeps, not built yet, follow the same rule.
     - ``tests/test_second_deck.py`` (nor2_2 A at 174 ps and 1 fF within 1% of a second deck
       that runs each edge in its own cell copy; it fails on the first release's deck),
       ``tests/test_arc_deck.py`` (one edge per transient, each from its start level),
       ``tests/test_review_cases.py`` (the stack node's charge),
       ``tests/test_spice.py`` (start level just past 1% of VDD fails)
   * - D2
     - The unconditional slew table jumps between two states that tie on delay. On a21oi_1
       B1 with the output falling, A1 high and A2 low is the slowest state at 538 of 552
       points of the release run at commit c0f3983 and A1 and A2 low at the other 14, slower there by at most 0.034% with a slew up
       to 29% smaller. The unconditional slew missed interpolation by 18% at 2469 ps and
       4.4 fF, and refinement stopped at 23 by 24 points without converging, which would
       have left the cell out of the library.
     - serious
     - A state whose delay lies within 0.2% or 0.25 ps of the slowest at every point of the
       refined index and every midpoint and centre serves the whole unconditional table
       (``ogive.liberty.single_state``). A table that no state serves is taken point by point,
       with ties at the larger slew, and refined as a table of its own. The ``differs`` reason
       carries the measured tie, because signoff compares with the strictly slowest state.
       Replaced by the fix for E1, which takes no tie decision: the tie band, the single
       state, the ``differs`` reason and their tests are gone.
     - E1
   * - D3
     - ABC stops on the combined library (``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)``,
       status 6), because every table pointed at one template with the kit's 7 by 7 index
       while carrying its own refined index.
     - serious
     - One ``lu_table_template`` per cell with that cell's index.
     - ``ogive mapping`` in CI
   * - D4
     - With pin capacitance taken as the charge over the whole edge, every timed path read
       10.1% to 15.4% slow in OpenSTA (``ogive paths`` at commit 993edc3). A real load gate
       draws its gate-to-drain charge only when its own output moves, after its input has
       passed 50%; inv_8 A draws the equivalent of 16.13 fF to 20.20 fF by then against
       24.5 fF over the whole edge (``test_half_swing_capacitance_spread_of_inv_8``).
     - serious
     - ``rise_capacitance`` and ``fall_capacitance`` are the charge up to the input's 50%
       crossing over half of VDD, and ``capacitance`` keeps the whole-edge charge. Signoff
       compares with the whole edge, so ``[models] differs`` names the definition.
     - doc/results/paths_typ_1p20V_25C.md (all 16 paths within 1.8%);
       ``test_half_swing_capacitance_against_second_deck``; ``tests/test_library.py``
       (every pin within 0.67 to 0.95 of the whole-edge figure)
   * - D5
     - On every mux2_1 input the side states cross in delay with output slews up to 2.4 times
       apart, so the unconditional slew table of the slowest state jumps and misses
       interpolation by up to 48% after six rounds at 24 by 24 points.
     - serious
     - The unconditional arcs of mux2_1 A0, A1 and S are left out and listed in
       ``signoff/pending`` with their misses. The pins keep their conditional arcs, which
       converge, and OpenSTA times them from those. Fixed by E1.
     - E1
   * - D6
     - Where the inputs of a transition switch in both directions, an input after k* can take
       away the path that the inputs before it opened. On a21oi_1 010->101 at 174 ps and
       39 fF, A1 rising alone pulls Y down in 157.0 ps with A2 high, but A2 falls with it and
       only B1 pulls down, in 197.1 ps. With equal arrivals the transition-aware rule then
       gives a result that depends on the tie order, in 36 of 48 orders on a21oi_1 and
       o21ai_1.
     - serious
     - Inputs within the tie band of 0.1 ps are one step with the table of that step, so
       equal arrivals give D(v0 -> v1) in all 48 orders. Just outside the band the rule
       still takes the inputs one after another, and 36 of 48 orders jump (G1), so
       ``ogive:build:mixed-ties`` stays open with that figure.
     - ``tests/test_tie_orders.py`` (ties pass; the near-tie orders are listed misses)
   * - D7
     - On hazard transitions the output can settle before its deciding input crosses 50%. The
       first full study stopped on a21oi_1 010->101, whose output crossed at 78.9 ps against
       B1 at 103.1 ps, because the percentage of a negative delay is undefined. Where the
       deciding input arrives just before the output settles (o21ai_1 100->011 at 640.8 ps
       and 39 fF, 2 ps), percentages run past 10000%.
     - serious
     - Such a point takes its percentage from the first input and is counted in the summary.
       Every sweep is marked as a hazard when some arrival order makes the output change
       twice, the summary's answer keeps hazards apart and gives their errors in ps, and the
       per-transition table marks them.
     - ``test_output_before_its_deciding_input_takes_the_first_input``,
       ``test_hazard_of_a_transition``; doc/results/mis_typ_1p20V_25C.md
   * - C1
     - ``[models] differs`` turns off signoff's capacitance comparison for every pin, and a
       second deck covers only two pins, so a wrong divisor or a swapped edge elsewhere
       would ship.
     - serious
     - ``capacitance`` keeps the whole-edge charge. ``tests/test_library.py`` holds each
       pin's rise and fall figure within 0.67 to 0.95 of it on every committed file, which
       catches a factor of 2 or the whole-edge figure written in its place.
     - ``test_capacitance_band`` (just inside and just past each end)
   * - C2
     - A capacitance that gets the delay to 50% right gives OpenSTA a net slew that is too
       fast, and nothing checks path-end slews.
     - minor
     - None yet. The path delays of the four chains, which carry each stage's slew into the
       next, lie within 2.3%. Path-end slews are not compared. Where a weak driver feeds
       several inv_8 A or mux2_1 S inputs the short slew matters (P1).
     - doc/results/paths_typ_1p20V_25C.md
   * - C3
     - The half-swing charge depends on the input slew and on the load of the gate, and it is
       measured at one point.
     - minor
     - None needed for the paths measured. inv_8 A ranges from 16.13 fF to 20.20 fF over slews
       of 18.6 ps to 640.8 ps and loads of 1 fF to 108 fF, against 18.90 fF written.
     - ``test_half_swing_capacitance_spread_of_inv_8``; the timed paths at 18.6 ps and 174 ps
   * - C4
     - Power or capacitance limits computed from pin capacitance would read low.
     - minor
     - ``capacitance`` carries the whole-edge charge, which the supply delivers.
     - ``tests/test_library.py``
   * - C5
     - The second-deck check of the half-swing charge could fail for harmless reasons, and it
       cannot catch a wrong definition.
     - minor
     - Its deck writes the library waveform out and covers both edges. The band check of C1
       catches a wrong definition.
     - ``tests/test_second_deck.py``
   * - C6
     - Which of rise and fall capacitance OpenSTA loads a rising net with is not stated.
     - minor
     - None needed. The timed paths run both edges through every stage.
     - doc/results/paths_typ_1p20V_25C.md
   * - C7
     - The ``differs`` reason states measured ratios that can go stale.
     - minor
     - The band test holds every committed pin inside the range that the reason states.
     - ``tests/test_library.py``
   * - T1
     - A state chosen point by point still jumps where a tie ends, for example a state slower
       by 0.5% in one region and tied in the next, where the other state has the larger slew.
     - serious
     - One state served the whole table where one qualified over every point measured.
       Replaced by the fix for E1, which makes no tie decision.
     - E1
   * - T2
     - A check that each unconditional point equals one state's pair has nothing to compare
       at points that only the unconditional table holds.
     - minor
     - None needed. One refined index serves every arc of a cell, so the conditional and
       unconditional tables share every point.
     - ``tests/test_library.py`` compares at every index point
   * - T3
     - ``[models] differs`` makes signoff accept any one state for the whole library, and a
       library that is rebuilt but not committed would get only that weaker check.
     - minor
     - ``ogive characterize`` runs the same check on every file it writes and stops on a
       miss, and the unit tests run it on every committed file.
     - ``ogive/cli.py`` (characterize), ``tests/test_library.py``
   * - T4
     - The tie decision lies within measurement noise, so neighbouring points, refinement
       runs and signoff's runs may class a pair differently.
     - minor
     - The choice was made once per table over every point measured. Replaced by the fix
       for E1: the largest value of each table makes no choice, and noise in the smaller
       state's value cannot move it.
     - E1
   * - T5
     - Outside a tie the slowest state is taken even when a slightly faster state has a much
       larger slew, so the next stage can be optimistic and such errors add along a path.
     - minor
     - Fixed by E1. The unconditional slew is now the largest over the states, so it is
       pessimistic for setup.
     - E1
   * - T6
     - The tie tests left out the band edge, three states, equal slews and negative delays.
     - minor
     - Added, and removed with the tie band (E1). The new tests give states in both orders
       and negative delays.
     - ``tests/test_liberty.py``
   * - L1
     - The pending guard refused only ``arcs`` and ``reference`` rows, so a row
       ``sg13g2:rebuilt``, ``sg13g2:logic`` or ``sg13g2:liberty`` kept CI green while signoff
       said OPEN on a check that must pass.
     - serious
     - ``ogive pending`` allows only a part left out (``NAME:liberty:CORNER/present``,
       ``NAME:liberty:CELL/CORNER/present``), a ``tool:`` row on a key that is no accuracy
       check, and ``ogive:build:`` rows. Every other row fails CI.
     - ``tests/test_pending.py`` (each refused and each allowed form)
   * - L2
     - The must-fail test of a rebuild without a committed file checked only the exit status,
       so it also passed when the kit was missing.
     - minor
     - The test asserts the message that names the missing committed file.
     - ``tests/test_cli.py``
   * - L3
     - Worst-first insertion on a full axis was tested in one order on one axis, so taking
       the last interval first also passed.
     - minor
     - The test runs with the worse bend in either interval, on the slew and the load axis.
     - ``tests/test_grid.py``
   * - L4
     - The capacitance test accepted 0.65 to 1.35 of a hand figure that reads about 30% high,
       so charge divided by 0.6 VDD passed.
     - serious
     - The rise and fall capacitance of nand3_1 A and nor2_2 A are held to 2% of a second
       deck, and the largest value over side states is tested with two unequal states in
       both orders.
     - ``tests/test_second_deck.py``, ``tests/test_measure.py``
   * - L5
     - ``ogive waveform`` wrote ``spec/waveform.toml`` before checking it, and the check let
       NaN and infinity through, so a bad run replaced the committed shape.
     - serious
     - The check refuses non-finite values, falling times or levels and a 20% to 80% time
       other than 1, and the new shape replaces the spec only after it passes.
     - ``tests/test_waveform.py`` (a missing file, each garbled form, a bad run that keeps
       the spec)
   * - L6
     - Limits without a test just past them: the settle check on a falling output, the guard
       against non-finite and non-positive measurements, and ``max_transition`` and
       ``max_capacitance`` against the last index values.
     - minor
     - Tests at each limit. No code change was needed.
     - ``tests/test_spice.py``, ``tests/test_measure.py``, ``tests/test_liberty.py``
   * - L7
     - Row R9 of this table said that straight ramps read 5% to 8% optimistic and named
       ``ogive drive`` as its cover, which measured -2.8% and -2.9%.
     - minor
     - The row now gives what was measured and leaves the choice of edge to the timed paths.
     - row R9
   * - L8
     - Refinement checked each side state's tables but not the unconditional table that
       signoff compares between grid points. Where two states cross between points, its
       interpolated slew mixes the two states.
     - serious
     - The unconditional table of a pin with several side states is refined with the
       conditional tables from the first round.
     - ``tests/test_measure.py``
       (``test_unconditional_table_refines_where_the_slowest_state_changes``)
   * - K1
     - At the fast corners a slow input into a light load moves the output past 50% before the
       input gets there. nand3_1 A to Y rise at fast_1p65V_m40C, 2507.4 ps and 1 fF, read
       -20.83 ps, and the release of that corner (``make release`` at commit 9cf5cda)
       stopped, because every delay had to be positive.
     - serious
     - A delay may be zero or negative. It is refused only when the output crosses before the
       input edge starts. Slews and capacitances must still be positive. The largest of
       negative delays is the one nearest zero.
     - ``tests/test_measure.py`` (negative delays kept, one just before the edge's start
       refused), ``tests/test_liberty.py``
       (``test_unconditional_of_three_states_with_negative_delays``)
   * - K2
     - Signoff takes one waveform for every corner. At fast_1p65V_m40C the corner's own
       inverter edge moves nand3_1 A cell_rise by +3.94% against the typ shape.
     - serious
     - None yet. The typ shape serves the other four corners (1.24% or less), and the fast
       corner's own waveform stands open in ``signoff/pending``.
     - ``make waveform-corners``, doc/results/waveform_corners.md
   * - K3
     - A split unconditional table refined again from the index reached, and the second
       refinement measured every grid point, midpoint and centre again, because the chunks of
       its decks differ from the first pass and miss the cache.
     - minor
     - Refinement takes the points measured before and asks only for new ones.
     - ``tests/test_grid.py`` (``test_refine_asks_no_known_point_again``)
   * - K4
     - a21oi_1 B1's side states cross at slow input slews with fall slews about 20% apart
       (214.9 ps and 179.1 ps at fast_1p32V_m40C, ``make release`` at commit 4cd4e9c), so its
       point-by-point unconditional table steps, and its refinement asked for 1062 new points
       in one round at fast_1p65V_m40C (``make release`` at commit 3879f2a), where the run was
       stopped. No
       spacing can interpolate a step, so such a table grows towards the limit of 24 points
       per axis before it is left out, as mux2_1's did at typ_1p20V_25C.
     - serious
     - A slew step of more than twice the threshold where the slowest state changes, narrowed
       by bisection, on a table that already misses, left the arc out at once. Replaced by
       the fix for E1, whose tables have no step. The rule, its bisection and their tests
       are removed.
     - E1
   * - K5
     - Slews that cross with the delays (the slower state also the slower edge on both sides)
       gave an unsigned gap of 4 thresholds, although the picked slew has only a bend and the
       table converges.
     - serious
     - Gaps are signed, and a pair whose gaps differ in sign is no step.
     - removed with the slew-step rule (E1)
   * - K6
     - A third state slowest only between two measured points splits a step of 2.8 thresholds
       into two of 1.4, which converge.
     - serious
     - Each of the three largest steps is narrowed by bisection as far as the rounds left could
       refine, and the bracket follows the half with the larger step.
     - removed with the slew-step rule (E1)
   * - K7
     - The miss that leaves the arc out is the table's worst on the index reached, which need
       not lie at the step.
     - minor
     - The summary now names the step itself, its two slews and points. A step confirmed at
       more than twice the threshold makes the midpoint across it miss at any spacing, so the
       condition on the table's miss only guards against a step that the checks never cross.
     - removed with the slew-step rule (E1)
   * - K8
     - A small gap at the far neighbour hides a large step at the crossing, so the table was
       refined to the limit as before.
     - minor
     - Every one of the three largest candidates is narrowed, whatever its first step.
     - removed with the slew-step rule (E1)
   * - K9
     - The design said the slowest state's delay has only a bend at a crossing. With ties
       taken by the larger slew it can also step by up to the tie band.
     - minor
     - The text said so. The fix for E1 takes no tie decision, so the delay table has only
       the bend of a maximum.
     - E1
   * - E1
     - The unconditional arc took delay and slew together from the slowest side state, so its
       slew table stepped wherever that state changed (mux2_1 S at typ_1p20V_25C: slews up to
       2.4 times apart). No index spacing interpolates a step, and 23 arcs were left out of the
       committed library: mux2_1 A0, A1 and S at every corner, a21oi_1 B1 at four corners
       and o21ai_1 B1 at fast_1p65V_m40C. OpenSTA reading the kit's library with ours took
       the kit's tables for those arcs, with 34 warnings on gcd.
     - serious
     - Each unconditional table is, point by point, the largest value of that table over the
       side states, delay and slew each on its own, and it is refined with the other tables
       from the first round. The slew-step rule, its bisection, the tie band and
       ``[models.differs] side_states`` are removed with their tests. Every corner was
       released again with ``make release``.
     - ``tests/test_liberty.py`` (crossing delays with slews a factor of 2 apart, both
       orders), ``tests/test_measure.py`` (a table that refines where the old rule steps, and
       one that still misses and is left out), ``tests/test_library.py`` (every committed
       file, and the old rule's tables failing in both orders),
       ``tests/test_unconditional_second_deck.py``, doc/results/nldm_CORNER.md
   * - V5
     - ``test_committed_unconditional_arcs_are_the_slowest_state`` and the ``side_states``
       reason described the old rule.
     - minor
     - The test is now ``test_committed_unconditional_arcs_are_the_largest_over_states``,
       and the reason is gone from ``signoff/sg13g2.toml``.
     - ``tests/test_library.py``
   * - F1
     - The arc deck's largest step is 1/25 of 5% of the input slew, 5 ps at 2507.4 ps. A
       buffered output such as mux2_1's switches in about 23 ps whatever the input slew, so
       its 20% to 80% crossings fall between few steps. At 2507.4 ps and 1 fF, mux2_1 S with
       A0 high and A1 low reads its rise and fall slews 1.3% (0.3 ps) above a deck at a
       0.2 ps step. A scratch copy of that deck at a 5 ps step gave the library's figures
       within 0.02 ps, and one at 0.05 ps gave the 0.2 ps figures within 0.001 ps.
     - minor
     - None yet. The error lies below the 1 ps floor of the refinement threshold and the 2 ps
       floor of signoff's arcs check, and the larger of the two slews, which the unconditional
       table takes at that point, agrees within 0.3%. A step that follows the output edge of a
       buffered cell stands open in ``signoff/pending`` as ``ogive:build:fast-output-step``.
     - ``tests/test_unconditional_second_deck.py`` (two listed misses, marked as expected
       failures)
   * - N1
     - Signoff holds an unconditional slew only to the range over the states, so a return to
       the old rule (25.2 ps instead of 56.3 ps at mux2_1 S, 2507.4 ps and 1 fF) would pass
       signoff.
     - serious
     - None needed in signoff, which we do not change. Our own check holds every
       unconditional point equal to the largest value of its table, in the writer and on
       every committed file, and the old rule's tables fail it in both state orders.
     - ``tests/test_library.py`` (``test_slew_taken_with_the_slower_delay_fails``)
   * - N2
     - The design text did not list the tests asked for, nor the removal of the slew-step
       rule and the ``side_states`` reason.
     - minor
     - They are in the change and in row E1.
     - E1
   * - N3
     - After one unconditional arc is left out, the second refinement could miss on another
       pin's unconditional table, which would then be written with an unchecked miss. A cell
       whose conditional table still missed was written too.
     - serious
     - Leaving arcs out repeats until every written table passes. A cell with a conditional
       table that still misses is not written, and ``ogive characterize`` stops with its
       misses.
     - ``tests/test_measure.py``
       (``test_leaving_out_one_arc_repeats_until_every_written_table_passes``),
       ``tests/test_cli.py`` (``test_a_cell_whose_tables_still_miss_is_not_written``)
   * - N4
     - The largest delay and slew are optimistic for hold and for early analysis.
     - minor
     - None in the tables. The library has late tables only, as the kit's has, and the old
       rule's delay was the largest too. doc/design.rst says that a hold check should hold the
       side inputs and time from the conditional groups, and the study's early side stands
       open with the study.
     - doc/design.rst, Liberty
   * - N5
     - Refinement checks midpoints, while the largest interpolation error of a bend lies at
       the crossing, which can sit anywhere in the interval.
     - minor
     - None needed. Bilinear weights are positive, so the interpolated maximum is never below
       the largest of the states' own interpolated values, and each state's table is refined
       on its own. Signoff compares between grid points and at sharp bends.
     - signoff's arcs check
   * - N6
     - A reader that takes the first ``timing`` group of a pin and ignores ``when`` would see
       one state.
     - minor
     - None needed. OpenSTA selects groups by ``when``, and Yosys uses the library only to
       map, which ``make mapping`` proves equal.
     - ``make mapping``
   * - N7
     - Two states' tables written under each other's ``when`` keep the same maximum.
     - minor
     - The second deck compares each conditional group with its own state. Their delays
       differ by 4% to 6% there, so a swap fails. Signoff simulates each ``when`` state too, and
       the ``when_inverted`` fault plants such a swap on mux2_1 S.
     - ``tests/test_unconditional_second_deck.py``, signoff's faults check
   * - N8
     - The equality check holds the writer to its own tables and says nothing of ngspice.
     - minor
     - None needed. Signoff simulates every table, and the second deck ties one merged point
       to ngspice.
     - ``tests/test_unconditional_second_deck.py``
   * - N9
     - A CI sample without a cell of several side states would never build a merged table.
     - minor
     - None needed. mux2_1 at typ_1p20V_25C is in the CI rebuild, and ``[[rebuilt]]``
       compares its unconditional groups with the committed ones.
     - ``tests/cases/ci_scope.toml``
   * - N10
     - Nothing counts OpenSTA's ``Warning 1111`` when our library is read with the kit's, the
       symptom that E1 came from.
     - minor
     - ``ogive truepaths`` reads our combined library after the kit's whole one on gcd and
       reports the count: 28 at typ_1p20V_25C. The unconditional arcs are now written, but the
       ``when`` groups of a21oi_1 B1, o21ai_1 B1 and mux2_1 A0 and A1 differ from the kit's,
       so OpenSTA still cannot pair the timing groups of two cells of one name. The gated run
       reads our library with the kit's flip-flop alone and fails on any warning.
     - doc/results/truepaths_CORNER.md
   * - N11
     - A second deck whose point no longer has a 20% slew difference would pass without
       testing anything.
     - minor
     - The test asserts the difference from its own deck before it compares, and measures
       20% to 80% as the library header gives.
     - ``tests/test_unconditional_second_deck.py``
   * - N12
     - Nothing confirms that OpenSTA times a path through the conditional group that its
       constants select.
     - minor
     - None needed. The timed paths sum one path stage by stage from the group that the
       constants leave enabled and compare the sum with OpenSTA's arrival.
     - ``make paths`` (doc/results/paths_CORNER.md)
   * - G1
     - The tie band fixes exact ties only. On a21oi_1 011->100 at 174 ps and 39 fF, A2, B1
       and A1 0.2 ps apart give 281.8 ps against 359.9 ps tied, a jump that ngspice does not
       have, in 36 of 48 orders on a21oi_1 and o21ai_1.
     - serious
     - None yet. A rule that stays continuous across the band where inputs switch both ways
       changes the rule itself. It stays open as ``ogive:build:mixed-ties`` with these
       figures, and the study reports these transitions apart as hazards.
     - ``test_arrivals_just_outside_the_band_stay_near_the_tie`` (listed misses)
   * - G2
     - With every input tied the transition-aware rule gives D(v0 -> v1) from a transient
       identical to the zero-skew point, so it is exact there by construction, and tied points
       would pull the overlap median to zero.
     - serious
     - The summary marks such table cells as equal by construction for naive, STA and the
       transition-aware rule, and the overlap figures leave out points whose inputs are all
       tied.
     - ``test_zero_skew_rows_say_they_hold_by_construction``, ``test_summary_of_small_case``
   * - G3
     - Overlap judged only between the first two steps misses later pairs (nand3_1 falling
       with A at 0, B at 300 ps and C at 302 ps), and for a NAND output falling the first
       input alone does not move the output.
     - serious
     - A point overlaps where any step crosses 50% before the output settles from the step
       before it, measured from the state that step leaves, to the first later state that
       changes the output. A step after which the output no longer changes is skipped.
     - ``test_overlap_of_any_neighbouring_pair``,
       ``test_overlap_ends_when_the_output_settles_from_the_first_input``
   * - G4
     - On hazard transitions the sweep measures the last output crossing, so a hold reading
       would miss an earlier glitch crossing (a21oi_1 011->100 goes 0, 1, 0, 1 in some
       orders).
     - serious
     - Hazard transitions are left out of the hold figures, and the summary says so. Their
       first crossing is not measured yet and stands open as
       ``ogive:build:study-hold-hazards``.
     - ``test_summary_of_small_case``
   * - G5
     - The tests would pass a pick by magnitude, and the two-tied-one-apart case at 200 ps
       could pass code that splits the tie where one term dominates.
     - serious
     - The extreme test adds a large positive point, and the tie test records every table
       entry the rule reads and refuses any state with one of the tied pair switched.
     - ``test_extreme_by_ps_differs_from_extreme_by_percent``, ``test_two_tied_and_one_apart``
   * - G6
     - The OpenSTA comparison needs ps resolution, the right output edge, a reported path to
       an output with no check, and a case with an input that does not switch.
     - minor
     - The script reports in ps with four digits, selects the output edge, reports
       unconstrained paths, and keeps a still input out with a false path rather than case
       analysis, which would disable the ``when`` groups that the study reads. A two-input
       a21oi_1 point joins the two three-input ones.
     - ``tests/test_liberty_sta_opensta.py``
   * - G7
     - An order given for ties that is not sorted within the band would stop the study, and
       groups anchored at their first input should be documented.
     - minor
     - An order may run backwards within the band, and the docstring and the design give the
       anchoring (0, 0.09 and 0.19 ps make two groups).
     - ``test_tie_band_edge``, ``test_group_order_must_follow_the_arrivals``
   * - G8
     - Percent histograms repeat the exaggeration of short delays, cutting only the positive
       tail hides pessimism and hold optimism, and a three-input plot needs its cut named.
     - minor
     - The committed histograms are in ps, cut at the 1st and 99th percentile with the counts
       and extremes beyond each cut written in the panel, and the captions name the cut.
     - ``tests/test_plots.py``
   * - G9
     - The summary should name the library it read and keep an extreme over every skew.
     - minor
     - The summary names the Liberty folder and the commit that last changed it, and the
       opening gives the largest setup and hold optimism over every skew beside the zero-skew
       figures.
     - ``test_summary_of_small_case``; doc/results/mis_typ_1p20V_25C.md
   * - Q1
     - The states are drawn at random (2,000 per launch), so the longest true paths may be
       missed and the gap to OpenSTA's worst overstated, and no draw toggling every net of
       that path proves nothing.
     - serious
     - The false stage is now proved: every value of the side inputs between the reconvergent
       net and the stage, before and after the launch, is enumerated, and none carries the
       edge through (_424_ at every corner). The paths timed are the longest that the draws
       found, and the report says so. A search that proves the longest true path belongs to
       the false-path-aware vector search, open in ``signoff/pending``.
     - ``test_reconvergent_sub_path_proved_false_or_not``; ``ogive:build:false-path-search``
   * - Q2
     - ``report_checks -through`` without edges lets OpenSTA take the other transition at a
       pin, also through a non-unate mux2_1 S.
     - serious
     - Every pin is given with the edge its net makes in the logic simulation
       (``-rise_through`` or ``-fall_through``). At typ_1p20V_25C all ten delays came out
       unchanged to 0.1 ps.
     - ``sta/gcd.tcl``; doc/results/truepaths_typ_1p20V_25C.md
   * - Q3
     - Reading back the latest switching input can name the wrong input where inputs move to
       controlling values, and a glitch can mislead it.
     - minor
     - An input counts only if its net toggles in the logic and its last crossing in its final
       direction lies before the output's, so a later input that crosses after the output is
       passed over. The report marks every path that switched other than as ranked; none did.
     - ``tests/test_gatelevel.py`` (later and earlier branch, both inputs falling)
   * - Q4
     - The gate could pass on too few or coinciding paths, and the ranking uses one delay per
       cell from our own Liberty.
     - serious
     - The run fails unless five distinct paths switch for each launch edge. The ranking's
       bias stays, since it only orders the candidates and the simulation decides.
     - ``ogive truepaths``
   * - Q5
     - The capacitance comparison changes OpenSTA's slew at Q with each definition while
       ngspice keeps the launch slew of the library's.
     - minor
     - Stated beside the figures. The chains, which have no such launch, order the points the
       same way, and the library's point keeps the smallest worst error on both.
     - doc/design.rst (Timed paths and Yosys)
   * - Q6
     - The two bounding cases of the trial (every off-path load switching, every one held)
       are not built.
     - serious
     - ``ogive truepaths --bounds`` simulates each true path and OpenSTA's worst path alone
       with every off-path load gate switching and with every one held, and reports both
       beside the true states at every corner as findings. The true state lies between them on
       all ten runs at every corner.
     - ``tests/test_bounding.py`` (a hand-written deck of the held chain within 1%);
       ``make truepaths``
   * - Q7
     - A gated run that linked the kit's versions of our cells would take the kit's tables
       unseen.
     - minor
     - The gated run reads our combined library and one kit flip-flop only, and any OpenSTA
       warning fails it.
     - ``test_warning_in_the_log_fails``
   * - Q8
     - The launch ramp, the output loads and the capture pins must match OpenSTA's view.
     - minor
     - The kit's flip-flop header carries the same slew thresholds as ours, gcd's SDC sets no
       load or wire load, and each D pin is loaded by a kit flip-flop with reset high and
       clock low.
     - ``tests/test_design_deck.py``
   * - Q9
     - A late second transition could fall outside the window.
     - minor
     - Every measured net must sit within 1% of its final rail at the end of the window, or
       the deck runs again with a window four times longer.
     - ``tests/test_design_deck.py``
   * - M1
     - A 200-copy reference deck costs 157 s to 186 s of CPU, not the 45 s planned, and a die
       deck 0.99 s with one edge, not 0.5 s, so the Monte Carlo rows of the architecture's CI
       budget do not fit.
     - serious
     - CI compares one point and edge (nand3_1 A to Y rise at 633.4 ps and 44.81 fF, 300 dies
       against 800 copies, the first of the full run's seeds), which adds about 5 minutes on 4
       cores, and the fault's patched dies about 5 more on signoff's one core. ``make
       agreement`` compares all twelve.
     - ``make ci-agreement``; ``make agreement``
   * - M2
     - If the cache key left out the wrapper, the fault run would reuse the clean dies.
     - none
     - The wrapper stands inline in every deck, so a changed sigma changes the deck text and
       its key. The patched run re-simulated every die.
     - the ``[[fault]]`` of ``tests/faults/l_sigma_doubled.patch``
   * - M3
     - An excess-kurtosis convention would give a negative variance and a false-miss chance of
       NaN, which compares as a pass.
     - serious
     - ``agreement.statistics`` takes m4 / m2 squared, so a normal sample gives 3.
     - ``test_kurtosis_of_normal_samples_is_three``
   * - M4
     - With heavy tails (kurtosis 5 on both sides) 400 dies against 800 copies give a
       false-miss chance near 5%, and the CI run would fail on a correct build.
     - minor
     - CI takes 300 dies, whose measured kurtosis is 3.01 against the copies' 3.81, and the run
       prints 1.81% (200 dies would print 4.53%, too near the limit). The
       seeds are fixed, so the figure holds until a deck changes, and then the run prints it
       again and fails if it reaches 5%.
     - ``make ci-agreement``
   * - M5
     - The agreement dies hold two edges and the training dies fourteen, so a die that
       changed with its deck would pass agreement and spoil the training set.
     - serious
     - The A to Y rise of one seed is bit-identical in decks of 1, 2 and 14 edges.
     - ``test_seeds_differ_and_repeat``
   * - M6
     - The CI budget is thin, and the fault's copy could lack the run cache.
     - minor
     - Signoff copies the project with its build folder (the fault of ``when_inverted`` reads
       78 decks from the cache), so only the patched dies run again. ``.ci/run`` prints each
       step's time.
     - ``.ci/run``
   * - M7
     - L may not dominate at the CI point, so doubling it might move sigma by less than 12%.
     - serious
     - Measured with the patch: die 18118 starts with its output 0.40 V above ground and its
       slew cannot be measured, so the run stops there with its seed, and the other 299 dies
       of the CI count give a sigma of 51.5 ps against 24.2 ps (+113%). The ``[[fault]]`` names
       that die.
     - the ``[[fault]]`` of ``tests/faults/l_sigma_doubled.patch``
   * - M8
     - Seed ranges could meet, so two sets would share dies.
     - minor
     - The ranges start at 1, 100001, 300001 and 600001 with a stride of 1,000 a point, and
       both seed functions refuse a sample past the stride and a seed that reaches the next
       range.
     - ``test_seeds``; ``test_no_two_decks_share_a_seed``
   * - M9
     - The reference reads the first output crossing and the characteriser the last, which
       differ where the output crosses twice.
     - minor
     - None. A single-input arc of nand3_1 crosses once, and the means agree within 1.2 ps at
       all six compared points.
     - ``make agreement``
   * - M10
     - Two writers could pick different devices where sizes tie for most common.
     - minor
     - Both take the device of least area (``[devices] tie_break``). Every device of the
       seven cells has m = 1.
     - ``test_both_writers_give_every_device_the_same_sigmas`` (buf_1 has a tie)
   * - M11
     - The first-order test of the delay sigma has little margin (5.36 ps against 4.91 ps
       at 100 dies, with a sampling error of 7% to 11%).
     - minor
     - None. Its seeds are fixed, and the 25% bound catches a factor of 2 (the L fault gives
       10.17 ps).
     - ``test_delay_sigma_against_first_order``
   * - M12
     - nand3_1 has 14 sampled edges (6 single-input and 8 zero-skew), not the 15 that the
       architecture counts.
     - minor
     - The cost figures use 14.
     - ``test_edges_of_nand3``
   * - M13
     - No sigma fit form keeps its lack of fit on the dense set within a third of the 12%
       bound: the best delay-sigma form leaves 7.4% and the best slew-sigma form 19.9%, along a
       valley of sigma over mean where the slew rises with the load.
     - serious
     - None yet. No LVF is written, and the ``ogive:build:lvf`` row carries the figures. A form
       that follows the valley, or training points along it, is the next step; the 4% target
       stays.
     - ``make fit-form``
   * - M14
     - OpenSTA drops every sigma of a group whose ``sigma_type`` value is misspelled, with no
       warning, so a library could read clean and carry no variation.
     - serious
     - The LVF test reads back the sigmas that OpenSTA reports in POCV mode at a point off the
       index and compares them with the written tables interpolated there.
     - ``tests/test_liberty_lvf.py``
   * - J1
     - ``make`` on a fresh clone ended in ``SIGNOFF FAIL``, because ``[[rebuilt]]`` paired the
       CI sample, which held nand3_1 at slow_1p08V_125C, and the main job built only
       typ_1p20V_25C.
     - serious
     - The main job and CI build one sample on the committed index
       (``tests/cases/ci_scope.toml``, every cell at typ_1p20V_25C and nand3_1 at
       slow_1p08V_125C), and ``[[rebuilt]]`` pairs exactly those eight files.
     - ``tests/test_main_job.py``, which reads what ``make -n`` and ``make -n ci-rebuild`` would
       characterise; signoff's ``rebuilt`` check in ``make`` and in ``.ci/run``
   * - J2
     - The main job took 72 minutes on 8 cores. It refined every cell from scratch (2,665 s),
       and the faults took 1,551 s, because signoff runs each fault's command with
       ``OMP_NUM_THREADS=1``, which ``nproc`` and so the Makefile's worker count follow, and
       none of their decks was in the cache.
     - serious
     - The main job rebuilds on the committed index in one pool, longest deck first, and runs
       ``make ci-agreement`` beside it, so the ``when`` fault's rebuild of mux2_1 and the L
       fault's unpatched run read their decks from the cache. No deck starts after a failed
       one, so the L fault's patched dies stop at the first failed die. Refinement stays in
       ``make release``.
     - the main job's measured time in the README; ``test_no_deck_starts_after_a_failed_one``
   * - J3
     - The faults' cache hits were assumed. If the rebuild's plan and the cell passes built
       different decks, for mux2_1 above all, whose rebuild the ``when`` fault runs, the faults
       would again run on one core with an empty cache.
     - serious
     - The planned decks are held equal to those of the cell pass, by cache key, for all seven
       cells, and a cell pass that still simulates a deck after the rebuild fails. In the
       measured main job the fault's ``make relib`` read 78 of 78 mux2_1 decks from the cache.
     - ``test_planned_jobs_are_the_decks_that_characterize_runs``,
       ``test_a_deck_that_the_rebuild_did_not_plan_fails``
   * - J4
     - The main job's 18 minutes and CI's 51 minutes were estimates, with two minutes to spare
       in the first.
     - serious
     - Both were measured on fresh clones, and the README gives the main job's time and core
       count from that run.
     - the measured runs named in the README
   * - J5
     - CI times the chains at two corners, so a change that moves a path only at the other
       four is not seen by CI.
     - serious
     - None in CI, whose budget keeps typ_1p20V_25C and fast_1p65V_m40C, the corner of the
       largest path error. ``make paths`` times all six, and the README's path figures name
       that run.
     - ``make ci-chains`` in ``.ci/run``; ``make paths``
   * - J6
     - a21oi_1, o21ai_1 and buf_1 had never been rebuilt against their committed files, and
       might not reproduce within 1% or 0.5 ps.
     - serious
     - None needed. All eight files passed ``rebuilt`` in the measured main job, the three new
       ones included.
     - signoff's ``rebuilt`` check in ``make`` and in ``.ci/run``
   * - J7
     - A failed rebuild or agreement stopped ``make`` before signoff, so the user saw no
       verdict.
     - minor
     - The main job goes on to signoff after either fails, and make then exits with the
       earlier failure's status, so a failure that leaves every file in place is not hidden
       behind a passing verdict.
     - the Makefile's ``all`` target
   * - J8
     - Signoff can print ``SIGNOFF PASS`` while our own rows stand in ``signoff/pending``, and
       two of them (the fast_1p65V_m40C waveform and the arc step on buffered outputs) bear on
       the library.
     - serious
     - Signoff counts only rows under its configuration's name and fails a row of its own under
       which nothing fails, so our rows stay under ``ogive:build:``. The main job prints them
       before signoff, and the README says that ``SIGNOFF PASS`` can stand beside them and that
       no release is cut while one stands.
     - ``make pending`` in ``make`` and ``.ci/run``
   * - J9
     - The rebuild and the agreement write the run cache at the same time.
     - minor
     - None needed for the cache. Their decks differ, each cache entry is a folder of its own
       whose result is written by a rename, and each process runs in run folders of its own.
       While both run, their two pools start up to two ngspice runs per core. The same 494
       rebuild decks took 4,979 s of CPU so (make at ba8d0d3, 8 cores) and 3,596 s with 4
       workers a pool on 4 cores (make at 6afaa9c), and the cause was not looked into.
     - ``ogive/spice.py``, ``Cache.put``
   * - J10
     - Output held back per target left the terminal silent for about 12 minutes, and a fixed
       ``-j2`` in the sub-make drops a jobserver given by ``make -jN``.
     - minor
     - The sub-make syncs output by line. The ngspice workers are set by ``JOBS``, not by
       make's ``-j``, so the jobserver is not needed.
     - the Makefile's ``all`` target
   * - V6
     - No direct sigma fit meets its lack-of-fit target on the dense set (7.4% for delay, 19.9%
       for slew, against 4%), so no LVF could be written (document Design review of the
       architecture, V6).
     - serious
     - Sigma is k_fit times sigma_lin: sigma_lin is simulated at every written point from
       one-sigma shifts of each device's L and Vt, and only k is fitted, its form chosen on the
       whole dense set. The direct sigma and direct mean forms are gone from the fit code.
     - ``make fit-form`` (doc/results/fit_form_typ_1p20V_25C.md); ``tests/test_fit.py``,
       ``tests/test_lvf.py``, ``tests/test_sensitivity.py``
   * - V7
     - The CI budget was planned on costs that did not hold.
     - serious
     - Carried by the ``ogive:build:lvf-checks`` row, whose part trims CI to its budget.
     - ``.ci/run``'s printed step times
   * - V8
     - The L fault is caught by the dies, not by the sigma check.
     - serious
     - Carried by the ``ogive:build:lvf-checks`` row: the fault moves to the regression sigma
       check with that part.
     - the ``[[fault]]`` entry of ``signoff/sg13g2.toml``
   * - V9
     - Half of all dies are shorter than any drawn device of these cells.
     - minor
     - None in the model, since the specification sets the 5% sigma; the README says so, and k
       carries the difference.
     - README, Variation
   * - V10
     - The L fault patch touches the wrapper text only, so shift decks, which take their step
       sizes from the overrides, would not see it.
     - serious
     - The shift decks now take every step size from ``overrides()`` (``sensitivity.shifts``).
       The patch itself moves into ``overrides()`` with the sigma check that catches it, and
       the ``ogive:build:lvf-checks`` row carries that.
     - ``test_shift_decks_hold_every_edge_with_the_overrides_steps``
   * - V11
     - The false-miss chance left out k's model error.
     - serious
     - ``make fit-form`` measures k's lack of fit on the dense set, the model-error term that
       the checks' sizing takes; the sizing itself comes with the checks
       (``ogive:build:lvf-checks``).
     - doc/results/fit_form_typ_1p20V_25C.md
   * - V12
     - A zero-skew transition's mean fitted directly from 32 points missed the dense set by up
       to 4.9% in delay and 8.3% in slew.
     - serious
     - Each transition gets a grid of its own from the training grid, refined by the nominal
       rule and a 3% sigma_lin rule, whose zero-mismatch shift runs are its nominal table, and
       only a shift is fitted to the dies, as for arcs.
     - ``lvf.refine_transitions``; ``test_a_sigma_rule_refines_a_step_the_nominal_table_does_not_have``
   * - V13
     - OpenSTA times an arc without ``ocv_sigma`` groups with no variation and no message.
     - serious
     - The LVF is a library of its own per corner (``CORNER_lvf.lib``), written from the
       committed statistics of the cells listed in it, so a cell not listed fails to link; the
       NLDM files carry no sigma. Which cells it may list is decided by the unseen-point checks
       (``ogive:build:lvf-checks``).
     - ``test_stats_round_trip_and_rebuild_byte_for_byte``
   * - V14
     - Swapped ``when``-group sigmas leave the unconditional group and the shipped check
       unchanged.
     - serious
     - Carried by the ``ogive:build:lvf-checks`` and ``ogive:build:lvf`` rows: every ``when``
       group of a listed pin is checked against a reference of its own state.
     - ``signoff/pending``
   * - W1
     - The architecture planned die and shift decks at 4 times the NLDM step from a first run
       on A to Y rise. With every edge of nand3_1, factor 2 moved a die of the transition
       111->100 by 0.58% and the slew sigma_lin of 111->000 by 2.09% at 2507.4 ps and 1 fF,
       where the output edge is far faster than the step that the input slew sets, so no one
       coarser step passes.
     - serious
     - Each edge is a transient of its own, so each kind of edge takes the coarsest factor that
       passes on every edge of its kind at the study's points: single-input arc states 2,
       zero-skew transitions 1 (``[decks]`` in spec/variation.toml). The release costs more
       than planned; a step that follows the output edge is the ``ogive:build:fast-output-step``
       row.
     - ``make step-study`` (doc/results/step_study_typ_1p20V_25C.md)
   * - W2
     - A step study whose decks all come from the run cache measured no CPU and printed 0 s.
     - minor
     - A factor read whole from the cache prints nan and says that nothing was measured.
     - doc/results/step_study_typ_1p20V_25C.md
   * - W3
     - A 3% rule alone on sigma_lin chases numerical noise: where the output edge is fast
       against the step, a central difference carries about 0.01 ps of noise, and 111->000's
       slew sigma_lin ran 0.180, 0.177 and 0.194 ps at 1, 1.25 and 1.5 fF and 18.6 ps, so a
       trial refinement from a small grid kept adding points.
     - serious
     - The sigma_lin rule is 3% or 0.03 ps, three times the noise, whichever is larger; below
       1 ps the floor governs. This departs from the architecture's plain 3% rule, and a fresh
       review judged it serious: where sigma_lin is 0.18 ps the floor allows 17%, and a fixed
       floor cannot tell curvature from noise. A rule that measures each midpoint's own noise
       (from a rerun at half the step) would replace it, and the ``ogive:build:sigma-lin-noise``
       row carries that. The unseen-point checks, with their 12% bound and no floor, judge the
       written sigma itself. A table that still misses after the last round fails the release
       by name, and no LVF library is written.
     - ``lvf.SIGMA_RULE``; ``test_a_sigma_rule_refines_a_step_the_nominal_table_does_not_have``
   * - W4
     - The arc factor of 2 was shown at nand3_1's five study points only. A cell whose output
       edge comes from a last stage of its own (buf_1, mux2_1) can have a fast output behind a
       slow input, as nand3_1's transitions do, so the factor does not carry over to it.
     - serious
     - The factors in ``[decks]`` serve nand3_1, the only cell released. Each further cell
       takes its own step study before its release, which the ``ogive:build:lvf`` row
       carries.
     - doc/results/step_study_typ_1p20V_25C.md
   * - W5
     - The study compares against factor 1, not against a converged step. At 2507.4 ps and
       1 fF factor 2 moved the slew sigma_lin of 111->000 by 2.09%, so factor 1 itself may sit
       about 1% to 2% off there.
     - serious
     - None yet. A step that follows the output edge is the ``ogive:build:fast-output-step``
       row, which now names the transitions' figures too.
     - ``signoff/pending``
   * - W6
     - k's form was to be chosen by the least held-back RMS error with a tie band of 0.1
       points, below the RMS's own standard error of about 0.4 points over 96 held-back
       points, so a quadratic could win on noise.
     - serious
     - The simplest form within one standard error (rms / sqrt(2n)) of the least is chosen.
       The lack of fit that must stay within 4% already takes out the held-back points'
       sampling and the fit's own noise.
     - ``dense.choose_k``; ``make fit-form``
   * - W7
     - The LVF library leaves out the fitted mean shifts, so a tool takes the nominal as the
       mean.
     - minor
     - None needed now: the mean is checked against the fresh Monte Carlo by the regression
       mean check, and the shifts stay in the stats file. Writing ``ocv_mean_shift`` groups
       would need a shipped check of their own.
     - doc/results/lvf_typ_1p20V_25C.md
   * - W8
     - The release of one cell costs more than the session it started in. With arc states at
       factor 2 and transitions at 1, sigma_lin costs 44 s to 53 s of CPU a point for
       nand3_1's six arc states and 84 s to 133 s for its eight transitions, and the arcs' first
       refinement round alone took 725 points and 61 minutes on 8 cores. On the committed index
       the slew sigma_lin tables missed the 3% rule by up to 6.4 times (3.63 ps against 4.33 ps
       interpolated at 796.4 ps and 31.2 fF), so the second round asked 1,390 more points.
       In the next session the arcs reached the 24 by 24 cap (2,209 points, about 55,000
       shift decks) and the transitions, whose grid starts from the 8 by 4 training grid with
       misses of up to 18.8 times the rule, had run their third round of 798 points (19,950
       decks at factor 1) and asked 940 points in their fourth; a transitions' grid that also reaches 24 by 24 would take about as
       many decks as the arcs at about twice the CPU a deck.
     - serious
     - None yet. The run cache keeps every finished deck, so ``make release-lvf`` goes on from
       there. A step that follows the output edge (``ogive:build:fast-output-step``) would let
       more decks take a coarser step; the ``ogive:build:lvf`` row carries the release.
     - ``python -m ogive.variation.cost --shifts``; the release's printed cost
   * - W9
     - The agreement run's dies printed their drawn L and delvto, but only the training, dense
       and release runs checked those draws against the model, so a wrapper fault that changed
       the agreement dies' spread would have shown only as a sigma error.
     - minor
     - ``ogive agreement`` checks its dies' drawn spreads with the chi-square limits of the
       other runs before any reference deck runs, fails naming the device, and lists the
       spreads in its report.
     - ``tests/test_training.py`` (a device 1% past its limit fails the run first)
   * - W10
     - At the architecture's cap of 24 points per axis the arcs' shared index does not bring
       nand3_1's slew sigma_lin tables within their 3% rule. Its rounds went from the committed
       15 by 13 index to 24 by 23 and then 24 by 24, where both axes are full. There the
       nominal tables (worst 0.48 of their rule) and the delay sigma_lin tables (worst 0.71)
       pass, but every arc state's slew sigma_lin misses at 13 to 79 of its 1,633 midpoints
       and centres, worst B to Y fall at 2.77 times the rule (11.14 ps
       against 12.07 ps interpolated at 2196.0 ps and 75.6 fF) and A to Y rise at 1.67 times
       (1.493 ps against 1.568 ps at 116.0 ps and 4.86 fF). The slew sigma bends along the
       diagonal where the input slew meets the cell's own output time, and a diagonal ridge
       costs points on both axes of a tensor index.
     - serious
     - None yet. By the architecture's own rule the cell stays out of the LVF library and
       ``ogive lvf`` fails naming these tables; the rule and the cap stay as they are. Which
       change serves (the sigma tables on an index of their own, or a higher cap for them) is
       an architecture change that needs its own review; the ``ogive:build:lvf`` row carries
       the miss. OpenSTA does read a sigma table on an index of its own: with pin A's
       ``ocv_sigma_cell_rise`` of the test library in ``tests/test_liberty_lvf.py`` given a
       3 by 4 index beside its 2 by 3 ``cell_rise``, it reported 3.130 ps at 0.11 ns and
       0.05 pF, the bilinear value on the sigma table's own index, with no warning (a one-off
       script, not committed).
     - ``make release-lvf`` (its refinement record); the figures here were read again from
       the run cache by ``lvf.refine_arcs`` with a cache-only runner
   * - P1
     - A path through heavy fanout reads 15.1% to 19.1% early in OpenSTA at all six corners
       (``tests/cases/fanout/fanout.v``: nine stages whose nets feed 4 inv_8 A, 4 mux2_1 S,
       6 inv_8 A and other pins, each fanout gate into 2 fF, 30 fF at the end). The load
       gates draw their gate-to-drain charge after their input's 50% crossing, which holds
       the net near its middle and delays the path's next gate. At typ_1p20V_25C with a
       rising input, o21ai_1 B1 after nand3_1 B into 4 inv_8 A takes 502.4 ps in ngspice and
       325.8 ps in OpenSTA, and inv_8 A after buf_1 A into 6 inv_8 A 129.4 ps against 66.0 ps.
     - serious
     - None found within one pin capacitance. Copies of the committed library with other
       rise and fall capacitances were timed in OpenSTA against the same ngspice runs of the
       four chains, this path and gcd's true paths: at typ_1p20V_25C the charge up to the
       input's 50% or 80% crossing at each of the kit's 49 index points, and up to the 90%
       crossing, over the 20% to 80% window, to the end of the edge and over the whole edge
       at the middle point; at all six corners six rules besides the written one. The
       55% to 70% crossings at every index point, and points at the slew that a reference
       driver gives copies of the pin, were judged at all six corners from each cell's
       measured sensitivity (its figures raised 20% in turn), which came within 0.2 points of
       the direct trials. The best rule leaves some path 12.4% off. A figure large enough
       for the slow nets of this path makes the chains that end on inv_8 A and gcd's nor2_2,
       a21oi_1 and o21ai_1 stages read slow, most at the fast corners. The kit's own figures on our tables read gcd +12.1% at typ_1p20V_25C. Only
       factors fitted to these very paths per cell (inv_8 1.22, mux2_1 1.25, buf_1 1.45,
       a21oi_1 1.05 times the written figure) bring all within 7.9%, which is a fit and not a
       measured definition. The effect is the shape of the receiving gate's input, which
       NLDM cannot carry, so the written definition stays and the path is not among the gated
       chains.
     - ``ogive paths --chains tests/cases/fanout/fanout.v --hand-sum fanout --corner CORNER``
       (doc/results/paths_fanout_CORNER.md); ``tests/test_paths.py`` (its fanout and loads
       reach OpenSTA and the deck, and the path is a listed miss);
       the trials were one-off scripts on the run cache, not committed
