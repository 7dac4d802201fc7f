Design
======

ogive characterises sg13g2_stdcell cells with ngspice and writes NLDM Liberty. Data flows one
way, from the kit to the library: the kit's corners and shipped Liberty headers, cell
descriptions, decks rendered from templates, ngspice runs, measurements, refined tables, and
the Liberty files that signoff judges. No table is read from a shipped Liberty file. Only its
header (thresholds, units, operating conditions and the template index) and each cell's
``function`` are read, and the area comes from the kit LEF.

Kit and corners
---------------

A corner is one of the six shipped Liberty files of sg13g2_stdcell. Its process word selects
the cornerMOSlv section (``typ`` is ``mos_tt``, ``slow`` is ``mos_ss``, ``fast`` is
``mos_ff``), and its ``operating_conditions`` give VDD and temperature. Every deck sets
``.temp`` to that temperature, because ngspice defaults to 27 C. Every deck instantiates the
kit's plain cell netlist, so the tables and their agreement figures hold for the cells without
layout parasitics. A kit name other than ``ihp-sg13g2``, an unknown corner or a missing kit
file is an error.

``make release`` characterises every cell at all six corners, one corner after another, and
each corner refines its own index from the kit's template index. ``make release-CORNER`` runs
one corner. The per-corner results are in doc/results/nldm_CORNER.md.

Measurements
------------

Each single-input arc is measured in two transients per table point, one for the rising and
one for the falling input edge. Each transient starts from the DC operating point of its start
state, with the input at its start level and the side inputs at a sensitising state, and holds
no earlier edge. A weakly driven stack node otherwise keeps the charge of the edge before. In
nor2_2 with B low, the node between the two PMOS sits at 0.19 V at DC with A high, but at
0.43 V 0.5 ns after A rises and still at 0.29 V after 50 ns (``tests/test_review_cases.py``).
The first release measured the falling A edge after the rising one in the same transient, and
its A to Y rise read 65.93 ps at 174 ps and 1 fF against 70.09 ps from DC (-5.9%, the nor2
case of ``tests/test_second_deck.py`` run on that deck). The pin capacitance, ``ogive drive`` and
``ogive waveform`` follow the same rule. Side inputs are DC sources, and the load is a
capacitor to ground.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Delay
     - input 50% crossing to output 50% crossing (the header's thresholds)
   * - Output slew
     - output 20% to 80% time, not derated
   * - Pin capacitance
     - charge drawn from the input source from the start of the edge to the input's 50%
       crossing, divided by half of VDD, for the rising and the falling input edge
   * - Start and settled output
     - at time zero the output must lie within 1% of VDD of its start rail, and at the end
       of the window within 1% of VDD of the other rail

At the fast corners a slow input into a light load moves the output past 50% before the
input gets there, so the delay is negative. nand3_1 A to Y rise at fast_1p65V_m40C, 2507.4 ps
and 1 fF, read -20.83 ps, and the first release run of that corner (``make release`` at
commit 9cf5cda) stopped on it. A delay is
refused only when the output crosses before the input edge starts (minus the time from the
start of the edge to its 50% crossing), and slews and capacitances must be positive.

A driver's delay to its own 50% crossing sees only the charge that its load pins draw until
then. The gate-to-drain charge of a load gate mostly follows later, when that gate's own
output moves, so the charge over the whole edge overstates the load. With the whole-edge
figure (inv_8 A 24.5 fF) every timed path read 10.1% to 15.4% slow in OpenSTA (``ogive
paths`` at commit 993edc3), although each arc matched ngspice within 0.2 ps into a capacitor.
Up to the 50% crossing, inv_8 A draws the equivalent of 16.13 fF to 20.20 fF at the corners
of the study's slews (18.6 ps to 640.8 ps) and loads (1 fF to 108 fF), against 18.90 fF and
18.06 fF written (``test_half_swing_capacitance_spread_of_inv_8``). We measure it at the middle point of the kit's index (329.4 ps and 64.8 fF), in a deck
of its own with one transient per edge from DC, and take the larger value over a pin's side
states. In the committed library the figures are 1.21 to 1.41 times below the whole-edge
charge (``make release``, doc/results/nldm_typ_1p20V_25C.md), which is still
measured and kept in the model as ``capacitance_full_swing``. Signoff compares pin
capacitance with the whole-edge charge, so ``[models] differs`` names the definition and the
measured ratios, and ``tests/test_second_deck.py`` holds our figure within 2% of a deck
written apart from the templates.

A window is the input edge plus six time constants of an upper estimate of the drive (12 kohm
into the load and 5 fF). A crossing that is not found or an output that has not settled raises
an error, and the deck runs once more with windows four times longer. An output that does
not start at its rail is an error with no retry, because a longer window cannot mend it.

The transient step, which ngspice also takes as its largest step, is 1/25 of the larger of 5%
of the input slew and 500 ohm into the load, an estimate of the shortest output edge at that
point. The input crossing is exact at any step, because the source is linear between its
breakpoints. ``tests/test_step.py`` holds every delay and slew of nand3_1 A at the two extreme
corners of the index within 0.2% or 0.25 ps of a step four times finer. ngspice runs at
reltol=1e-4 and abstol=1e-14 with the trapezoidal rule. It can stop a transient with
"timestep too small" at a breakpoint of the input edge (nand3_1 at 485 ps and 180 fF did in
some decks under either method), so a deck whose transient aborts runs once more with Gear's
method and windows four times longer. Each such retry runs at most once, and the summary of a
release counts them.

Library waveform
----------------

Every input edge follows the library waveform in ``spec/waveform.toml``. It is the output of
the third of five sg13g2_inv_1 stages, each loaded by four sg13g2_inv_1 inputs, measured at
31 levels. The rising and falling edges are each normalised to their 20% to 80% time and
averaged level by level. ``ogive waveform`` remakes the file, and replaces it only when the
new shape has finite values, rising times, levels that do not fall and a 20% to 80% time of
exactly 1. Signoff reads the same shape
through ``[models] waveform``. The comparison of a gate-driven input with the library
waveform and with a straight ramp is in doc/results/waveform_typ_1p20V_25C.md.

Signoff takes one waveform for every corner, so the typ shape drives all six. ``make
waveform-corners`` measures the same inverter edge at the other five corners and drives
nand3_1 A (B and C high) at each corner's middle kit point with both shapes. The typ shape
serves a corner where both delays move by less than 2%. At four corners they move by 1.24% or
less. At fast_1p65V_m40C the corner's own edge has a longer tail (99.5% comes 0.315 of a 20% to
80% time later) and moves cell_rise by +3.94%, so a waveform of that corner's own stands open in
``signoff/pending`` (doc/results/waveform_corners.md).

Table index
-----------

The first index is the kit's template index (7 slews from 18.6 ps to 2507.4 ps, 7 loads from
1 fF to 300 fF) with two log-spaced points added in the first interval of each axis. After the
grid is measured, the midpoint of every interval on each axis and the centre of every cell are
simulated. A midpoint that bilinear interpolation misses by more than 2% or 1 ps, whichever is
larger, adds that midpoint to its own axis. A centre that misses adds the axis whose own
midpoints at that cell miss more. The step repeats for at most six rounds and 24 points per
axis, and one more round checks the last index. One index serves every arc of a cell, and the
unconditional tables of a pin with several side states are refined with the conditional ones.
The result of each release is in doc/results/nldm_CORNER.md.

The main job and CI do not refine. They read the index of each committed Liberty file and
measure only those points (``ogive characterize --index-from``), which is what the committed
tables hold. Their sample is every cell at typ_1p20V_25C and nand3_1 at slow_1p08V_125C
(``tests/cases/ci_scope.toml``), and signoff's ``[[rebuilt]]`` pairs exactly those eight files
with their committed copies. ``tests/test_main_job.py`` reads the files that ``make -n`` and
``make -n ci-rebuild`` would characterise and holds them equal to the ``[[rebuilt]]`` list.
Refinement runs in ``make release``, and signoff checks the tables between grid points.

Liberty
-------

One file is written per cell and corner, each with the full header so that OpenSTA and
signoff read it alone. ``lib/combined/CORNER.lib`` holds every cell of the corner in one file
for Yosys, because ABC refuses a library with one cell class and crashes without a buffer.
Each cell has its own ``lu_table_template`` with its refined index, because ABC stops on a
table whose index differs in size from its template's. For every input pin with more than one sensitising side state, one
conditional ``timing`` group is written per state, with ``when`` and ``sdf_cond``. One
unconditional group per pin follows. Each of its four tables is, point by point, the largest
value of that table over the pin's side states, so the delay and the slew at one point may come
from different states. Its ``timing_sense`` is taken over all states.

We take each table on its own because the side states can cross. On mux2_1 S at
typ_1p20V_25C, at 2507.4 ps and 1 fF, A0 high and A1 low gives the slower falling output
(383.0 ps against 369.2 ps) with less than half the slew (25.2 ps against 56.3 ps), and at
300 fF the order of the delays turns over (1062.4 ps against 1098.2 ps, ``make release`` at
commit d605543). The maximum of continuous tables is continuous, with a bend where the states cross, so the index
can follow it, and the arc is pessimistic for setup in both delay and slew. Between grid points the
interpolated maximum is never below the largest of the states' own interpolated values,
because bilinear weights are positive. For hold
the unconditional arc is optimistic, as any single late table is, so a hold check should hold
the side inputs and time from the conditional groups. Taking delay and
slew together from the slowest state made the slew table step wherever that state changed,
and no index spacing interpolates a step. That rule left 23 unconditional arcs out of the
releases at commits d605543 (typ_1p20V_25C) and 1c71ceb (the other corners): mux2_1 A0, A1
and S at every corner, a21oi_1 B1 at four corners and o21ai_1 B1 at fast_1p65V_m40C. Signoff's arcs check holds an unconditional delay to the
slowest state and its slew to the range over the states, so the maximum of each table passes
it. With this rule ``make release`` at commit aadd151 wrote every unconditional arc at all six
corners, mux2_1 on indices of 99 to 120 points (11 by 9 to 12 by 10) after two rounds, and
signoff's arcs check passed 1344 of 1344 items on that library (commit 4587fb9).

An unconditional table that still misses after the last round is left out of the file, its pin
keeps its conditional arcs, and ``signoff/pending`` lists it with its miss. The written tables
are then refined again from the first index without it, so the arc left out does not grow the
index. That pass can leave out another pin's unconditional arc, so it repeats until every
written table passes. A cell with a conditional table that still misses is not written at
all, and ``ogive characterize`` stops with the misses. OpenSTA times a pin with ``when`` groups from those groups. The writer checks each file
it writes, and ``tests/test_library.py`` checks every committed file, that every unconditional
point equals the largest value of its table over the conditional groups.
``tests/test_unconditional_second_deck.py`` runs a deck written apart from the templates at
the mux2_1 S point above and holds the written unconditional tables to the larger state's
delay and slew within 1%.

Runs and cache
--------------

A deck holds up to ten points, in one ngspice session, with ``set num_threads=1``. The points
of a deck are strided through the index, so decks take about the same time. The pool starts
one worker per core (``-j`` changes it), each in its own run folder under ``build/run``, and
hands out one deck at a time. After a deck fails no new deck starts, the running ones finish,
and the run fails with the first failure and the count of decks left unstarted. The cache key
is the SHA-256 of the deck, a kit fingerprint (the ``.spiceinit``, every model file, every
OSDI binary that ``.spiceinit`` loads, the cell SPICE), the ``ngspice -v`` banner, a
version string of the measurement code and the settle checks. A run that exits with an error,
logs an error line, aborts its transient or misses a measurement raises an error naming the
deck, and is never cached.

A rebuild on the committed index knows all its decks before it starts. It runs every deck of
every cell and corner in one pool, longest first by their time steps (the stop time over the
step, summed over the points), so that no cell's last decks run while other workers wait for
the next cell. The cell passes that write the Liberty then read every result from the cache.
A cell pass that still has to simulate a deck fails, because the rebuild's plan and the cell
passes would then differ. The step estimate has not been compared with the time of each deck.

Propagation rules
-----------------

A vector transition v0 -> v1 is a pair of input states whose outputs differ. States are
written as one bit per input in the cell's pin order, so ``001->111`` of nand3_1 has A and B
rising with C high. nand3_1 has 14 such transitions (8 with two or more switching inputs) and
nor2_2 has 6 (2). ``ogive/cells.py`` lists them, and for an arrival order it gives the prefix
states s_0 = v0 to s_n = v1 and k*, the first prefix from which the output keeps its final
value.

``ogive/rules.py`` holds the three rules of the architecture and a fourth column. STA adds to
each switching input the worst delay of any transition with the same output edge in which that
input switches. Naive adds D(v0 -> v1) to the last arrival. The transition-aware rule takes
A_late over the inputs up to k* and, when inputs follow k*, the MIN of A_late and A_early. A
late candidate whose start state already shows the final output is skipped. One change from
the second review of the architecture is built in. Each early candidate j after k* takes the MAX of
its own term AT_j + D(s_(k*-1) -> s_j) and of AT_i + D(s_(i-1) -> s_j) for every input i
before k*. NAND and NOR outputs have no input both before k* and after it, so the change
leaves them as the slides have them.

Inputs whose arrivals lie within 0.1 ps of each other switch together in the circuit, so the
transition-aware rule takes them as one step, with the measured table of that step. The
prefix states are taken at the ends of these groups, a group arrives with its latest input,
and k* counts groups. A group is anchored at its first input, so arrivals at 0, 0.09 and
0.19 ps make two groups. With all inputs tied the rule gives D(v0 -> v1) in every order. Taken
one after another in an arbitrary order, tied inputs that switch in both directions gave a
result that depended on the order (a21oi_1 010->101 at 174 ps and 39 fF gave 157.0 ps or
197.1 ps, 36 of 48 tie orders on a21oi_1 and o21ai_1 missing). The band lies below the
study's smallest nonzero skew (0.8 ps), so only true ties group. Just outside it the rule
takes the inputs one after another again, and on those transitions it still jumps (a21oi_1
011->100 with A2, B1 and A1 0.2 ps apart gives 281.8 ps against 359.9 ps tied). That stays
open in ``signoff/pending``. ``tests/test_tie_orders.py`` holds all six orders of every
three-input transition of both cells, tied and 0.2 ps apart (the latter listed misses where
inputs switch both ways), and two inputs tied with the third 200 ps before or after.

Liberty STA adds each input's arc from our written Liberty, which is what OpenSTA does with
per-arc tables. For the late arrival it takes the largest of the pin's groups and for the early
arrival (hold) the least input arrival plus the smallest group, unconditional and ``when``
groups alike, as OpenSTA does when no side input is held. ``tests/test_liberty_sta_opensta.py``
runs OpenSTA on one nand3_1 and one a21oi_1 with ``set_input_delay`` per switching input and
a false path from a still one (case analysis would disable ``when`` groups), and compares its
max and min arrivals with the Python figures within 0.01 ps. A missing table entry, arc
or arrival is an error. The example of On the Improvement of Statistical Timing Analysis
(slides 12 to 15) is a unit test, with the falling and the rising NAND2 output in separate
tests, and the planted fault ``tests/faults/rising_min_to_max.patch`` turns the rising
60.5 ps into 65.5 ps.

Multiple-input switching study
------------------------------

``ogive mis`` measures each of the five study cells at three slews and three loads of its refined index (the kit
index points 18.6, 174 and 640.8 ps, and 1, 39 and 108 fF). Every transition gets one deck
with a transient per point, all switching inputs crossing 50% at the same instant, and its
delay is the last 50% crossing of the output in its final direction minus that instant. Each
single-input transition must agree with the delay and slew of our Liberty arc of the same side
state within 1%, or the study stops. The two are separate decks of the same measurement, so a
swapped edge or a wrong state shows there.

Every transition with two or more switching inputs then gets one deck per slew and load. Two
switching inputs take 21 skews from -1.5 to +1.5 times (slew / 0.6 + the larger single-input
delay), spaced as the square of an even step so that they are denser near zero. Three take a
9 by 9 grid of the same skews for the second and third input. Every skew point is a transient
of its own from the DC state of v0, and the input crossings are measured, not assumed. The
four rules use the transition table at the same slew and load, so no table is interpolated.
An error is the prediction minus ngspice, in ps and in percent of the ngspice delay from the
deciding step k* (its latest input). ``tests/test_mis_second_deck.py`` compares one skew
point with a deck written apart from the template.

The summary picks each extreme by ps and gives the range in percent beside it. It reads every
rule for setup, where an early prediction is optimistic, and Liberty STA's earliest arrival and
the transition-aware rule also for hold, where a late one is. Hazard transitions are left out
of the hold figures, because the sweep measures their last output crossing and a hold check
would need the first.

Inputs overlap where some step crosses 50% before the output settles from the step before
it. From the state that a step leaves, the output settles at the step's arrival plus the
delay of the first transition from that state to a later prefix state with another output,
plus the part of that transition's output slew from the delay threshold to the far slew
threshold (half of it with the kit's thresholds). On nand3_1 falling with A at 0, B at 300 ps and C at 302 ps, B and C
overlap although A is long settled. The summary gives the transition-aware errors over
overlapping points beside those over every skew, because at most skews of a sweep the inputs
no longer interact and the rule is exact there. Points with every input tied are left out of
the overlap figures, since there naive and the transition-aware rule equal ngspice by
construction (D(v0 -> v1) comes from an identical transient), and the tables say so where
such a +0.00 appears.

A transition whose output ends where it started is no delay. The study counts these per cell
and, for each with a single switching input (a static hazard, such as mux2_1 S switching while
A0 equals A1), measures the largest excursion of the output from its held level at the
fastest slew and the smallest load of the study, in a deck of its own (``held.sp``).

Tables go to ``build/study/CORNER/CELL.json`` and every sweep's plot to ``build/report/mis/``.
``make study`` writes the summary to ``doc/results/`` with two error histograms (one per output
edge) and, per cell, the plot of the sweep with the largest Liberty STA optimism, all
generated files. CI runs one two-input and one three-input transition of nand3_1 and one
three-input transition of a21oi_1, each at 174 ps and 39 fF (``tests/cases/ci_scope.toml``).

Timed paths and Yosys
---------------------

``ogive paths`` times four chains of ``tests/cases/paths/`` in OpenSTA with the per-cell
Liberty, with ``set_input_transition`` at the driver input and no wire parasitics, and
simulates the same Verilog expanded into kit subcircuits in ngspice, with the library input
edge at the same slew and one transient per edge from DC. Every chain is driven and loaded by
sg13g2_inv_8, holds its side inputs at sensitising constants, and passes at least three
study cells. ``all_five`` passes all five. OpenSTA takes, for a pin with ``when`` groups,
the group that the constants make true. Every path, rise and fall, must lie within 10% of
ngspice, and ``ogive paths`` fails otherwise. One path is also summed stage by stage from our
tables with ``ogive.grid.bilinear`` and must agree with OpenSTA within 1%. ``make paths``
times every corner. At 18.6 ps and 174 ps input slew all 16 paths of a corner lie within 2.3%
of ngspice at each of the six corners, the largest being +2.26% at fast_1p65V_m40C
(doc/results/paths_CORNER.md), so the typ library waveform serves the paths there too. CI
times the chains at typ_1p20V_25C and at fast_1p65V_m40C (``make ci-chains``), and
``make paths`` the other four corners too.

A chain's nets may also feed pins off the path, and a TOML file beside its Verilog can give
loads of its own in fF (``output_load`` at the timed node, ``unread_load`` at every net that
drives no pin), which OpenSTA takes by ``set_load`` and ngspice as capacitors to ground.
``tests/cases/fanout/fanout.v`` uses both: nine stages whose nets feed 4 inv_8 A, 4 mux2_1 S,
6 inv_8 A and other inputs, each fanout gate driving 2 fF. OpenSTA reads it 15.1% to 19.1%
early at every corner, because the load gates' gate-to-drain charge holds each slow net near
its middle after the 50% crossing, and no single pin capacitance keeps it and the gated paths
within 10% together (design review P1, doc/results/paths_fanout_CORNER.md). It is
therefore not among the chains of ``tests/cases/paths/``, which ``make chains`` and CI time,
and ``tests/test_paths.py`` lists it as a miss against its typ_1p20V_25C report.

The chains drive little beside their next stage. ``ogive truepaths`` times a design that
nobody here wrote, the flow's gcd (``tests/fixtures/gcd/``, origin and licence in its
``ORIGIN.md``). ``synth/gcd.tcl`` maps it with Yosys onto our combined library and, by
``dfflibmap``, onto the kit's sg13g2_dfrbpq_1, written at run time into ``build/`` from the
kit's Liberty as a header and that one cell (342 gates and 35 flip-flops at
typ_1p20V_25C). A logic simulation of the mapped netlist (``ogive/gatelevel.py``) draws 2,000
states of the other sources for each flip-flop output (seed 1), ranks them by the latest
capture with a per-cell delay from our Liberty, and keeps the five longest distinct
flip-flop to flip-flop paths. Each path and launch edge is then one transient of the whole
combinational netlist at transistor level (``ogive/design_deck.py``): every gate is present
with its real fanout, flip-flop outputs and primary inputs are DC sources at the drawn state,
the launch makes the library edge at the slew that OpenSTA gives its Q pin, and every D pin
is loaded by a kit flip-flop with its clock low. The path that switched is read back from
the last crossing of every toggling net (at each gate the latest switching input before the
output decides), and OpenSTA times that same path with ``report_checks`` through each of its
pins at the edge that the pin's net makes, so that it follows the transitions that ngspice
simulated, also through a non-unate mux2_1 S. Delays run from Q to D and must agree within
10% at typ_1p20V_25C, which CI gates (``make ci-truepaths``), and the run fails unless five
distinct paths switched for each launch edge. ``make truepaths`` reports every corner
(doc/results/truepaths_CORNER.md). The paths are the longest that the draws found, ranked by
one delay per cell, and not proved the longest of the design. At each of the six corners all
ten runs switched the ranked path, and they lie from -3.08% to +6.76% of ngspice, the worst
+5.88% at typ_1p20V_25C and +6.76% at typ_1p50V_25C (``make truepaths`` at commit 4ea0572).

The whole netlist is some 4,000 devices. ngspice picks its own step under a print step of
5 ps; on one gcd transient every one of 72 delays lay within 0.38 ps of a 1 ps step, in 142 s
against 493 s.

OpenSTA's worst gcd path (3340 ps at typ_1p20V_25C) is false. At its third stage, a21oi_1
_424_, the path enters A2 while B1 carries the path's first gate output _127_. For A2 to
matter A1 must be high, and then the output is low before and after the edge, because B1
and A2 move the opposite ways. ``ogive truepaths`` proves such a stage false by enumerating
every value of the side inputs between the reconvergent net and the stage, before and after
the launch, and finding none in which the edge toggles each gate output and would be undone
by setting the path input back. The report names the stage and the gap to the latest true
path.

Read after the kit's whole Liberty, ours makes OpenSTA print Warning 1111 28 times at
typ_1p20V_25C, because the ``when`` groups of a21oi_1 B1, o21ai_1 B1 and mux2_1 A0 and A1
differ from the kit's, so OpenSTA cannot pair the timing groups of two cells of one name.
Each library alone reads clean, and a flow that adds our cells to the kit's should take ours
alone for these seven.

Pin capacitance keeps its definition (the charge up to the input's 50% crossing at 329.4 ps
and 64.8 fF). We measured the same charge at three other points and timed the four chains and
gcd's ten true-path runs at typ_1p20V_25C with each (scratch runs made before commit 4046817, not repeatable from make: ``ogive paths
--liberty`` on library copies that ``ogive.capacitance.relibrary`` rewrote with charges from
``capacitance_at``, and ``truepaths.library_errors`` on a scratch ``ogive truepaths`` run whose
ten figures equal those of ``make truepaths`` at 4ea0572).
The gcd figures reuse the ngspice runs of the library's point, whose launch slew is
OpenSTA's slew at Q with the library's capacitance, so they move the launch slew a little as
well as the loads:

.. list-table::
   :header-rows: 1

   * - Point of the measurement
     - Worst chain error (16 paths)
     - Worst gcd true-path error (10 runs)
   * - 329.4 ps, 64.8 fF (the library's)
     - -1.77%
     - +5.88%
   * - 96.6 ps, 2.86 fF (gcd's median net slew and load)
     - -2.86%
     - -6.29%
   * - 96.6 ps, 1 fF
     - -2.82%
     - -6.38%
   * - 32.2 ps, 2.86 fF (the chains' median)
     - -4.94%
     - -9.23%

At faster slews and lighter loads the input edge kicks the load gate's output the same way
through its gate-to-drain capacitance before the input reaches 50%, so the charge falls (inv_8
A at 18.6 ps draws 16.28 fF into 1 fF against 18.35 fF into 300 fF), and every other point
times both the chains and gcd faster. The library's point has the smallest worst error on
both.

The trial that opened this work bounded the true states by two cases, every off-path load
switching and every one held. ``ogive truepaths --bounds`` (in ``make truepaths``, not in CI)
simulates each true path and OpenSTA's worst path alone in those two cases
(``ogive/bounding.py``). The path's gates keep the side levels of the true state, every other
gate or flip-flop that reads a path net is present as a load, and each load gate drives a
capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. A load
gate's other inputs take the levels that let the path net move its output, or that hold it,
and of several such levels the one that most single flips of another pin leave in the same
case (a held nand3_1 gets both other inputs low). Inverters and buffers switch in both cases.
With the capacitance definition we keep, the true-state delay lies between the two cases on
all ten runs at every corner, and OpenSTA lies from ngspice by:

.. list-table::
   :header-rows: 1

   * - Corner
     - Every load switching
     - Every load held
   * - typ_1p20V_25C
     - -8.85% to +3.30%
     - +2.52% to +9.94%
   * - slow_1p08V_125C
     - -9.15% to +3.13%
     - +1.63% to +9.48%
   * - fast_1p32V_m40C
     - -7.74% to +3.84%
     - +4.90% to +11.41%
   * - typ_1p50V_25C
     - -6.95% to +4.09%
     - +6.07% to +11.30%
   * - slow_1p35V_125C
     - -7.76% to +3.88%
     - +4.04% to +10.02%
   * - fast_1p65V_m40C
     - -6.53% to +3.91%
     - +6.37% to +11.37%

The ranges take in OpenSTA's false worst path as well (-8.85% and +2.52% of the first row are
its rising launch). The true-state delay of each run lies 0.51 to 0.91 of the way from the
held case to the switching case, so gcd's real fanout switches more often than it holds, and
OpenSTA's error on the true paths lies between the two ranges.
The held case passes 10% at four corners, which is a finding about the bound and not a gate
(``make truepaths`` at commit c0ae0f4, doc/results/truepaths_CORNER.md).

``ogive mapping`` synthesises ``tests/cases/adder4.v`` with Yosys, maps it with
``abc -liberty`` onto the combined library alone, refuses any cell that is not ours, proves
the mapped netlist equal to the design with ``equiv_simple``, ``equiv_induct`` and
``equiv_status -assert``, and has OpenSTA read the combined library alone and time the mapped
netlist with no warning. ``make mapping`` does so at every corner (doc/results/mapping_CORNER.md).

Variation (Release 2)
---------------------

Device mismatch comes from the kit's own mismatch section of cornerMOSlv (``mos_tt_mismatch``,
``mos_ss_mismatch`` and ``mos_ff_mismatch``, chosen by the corner's process word), whose
instance lines draw ``l = agauss(l, dl_mm)`` and ``delvto = agauss(0, delvto_mm / sqrt(m l w
1e12))`` for every device. We override its sigmas per cell with local ``.param`` lines in a
wrapper subcircuit (``ogive_sg13g2_nand3_1`` around the unchanged ``sg13g2_nand3_1``). L takes
5% of the cell's drawn length, and ``delvto_mm`` is set so that the cell's most common device
of each polarity has a Vt sigma of exactly 13 mV (On the Improvement of Statistical Timing
Analysis, slide 18), the others following the kit's area law. W and mobility mismatch are off.
Where device sizes tie for most common (sg13g2_buf_1), the one of least area sets the
override. ``ogive.variation.model.check_kit`` fails unless the kit's ``agauss`` lines read as
assumed. All of nand3_1's devices share one size, so each has 6.5 nm and 13 mV
(doc/results/variation_sg13g2_nand3_1.md, ``make variation-report``).

A characteriser sample is one die: a deck of one wrapped cell with its own ``.option seed``
(``ogive/decks/sample.sp``), whose ``.control`` loop runs each chosen edge as a transient of
its own from its DC start state. The mismatch is drawn when the deck is parsed, so every edge
of a deck sees the same die, and a die does not depend on which edges its deck holds (the
A to Y rise of seed 0 is bit-identical in decks of 1, 2 and 14 edges). Seeds are first +
1000 x point + sample within ranges that never meet (training from 1, reference from 100001,
dense from 300001, chains from 600001). Each point also has a die at zero sigma, whose delay
matches the NLDM arc deck within 0.02%. A die that fails a measurement stops the run with its
seed and point, and a point with a sample short fails. Measured with ``python -m
ogive.variation.cost`` on the 32 training points (at commit 4e02adb's code, 68 decks), a die deck costs 0.33 s of CPU for the
models, 0.99 s with one edge and 9.05 s with all 14 edges of nand3_1 (0.62 s a transient), so
the release grid of nand3_1 (32 points, 100 dies and a nominal each, all 14 edges) projects to
29,252 s of CPU, about an hour on 8 cores.

The fresh Monte Carlo (``ogive/checks/montecarlo.py``, ``ogive/decks/reference.sp``) writes its
own wrapper from ``spec/variation.toml`` and the kit netlist, and puts 200 copies with their
own loads behind shared ideal sources in one deck, so a fault in the characteriser's writer
cannot move it. A unit test holds every device's L and Vt sigma from the two writers equal on
nand3_1, o21ai_1, mux2_1 and buf_1. A 200-copy deck of nand3_1 A costs 157 s to 186 s of CPU,
not the 45 s we had planned with, and a one-copy deck 0.65 s to 1.18 s at the same three
index points, so 200 copies in one deck cost about as much as 200 decks of one. These figures
come from a scratch script outside the project (six 200-copy decks and a few small ones, each
alone on one core, with the reference code of commit 4e02adb), and the 11,063 s that ``make
agreement`` estimates before its run rests on them.

The dense set, on which the fit form will be chosen, is nand3_1 A to Y rise at 16 slews by 8
loads with 100 dies each (``make dense``, doc/results/samples_dense_sg13g2_nand3_1_typ_1p20V_25C.md).
Its sigma over mean runs from 5.3% to 8.3% over the loads at 18.6 ps, and at 2507.4 ps from
26.0% at 1 fF down to 4.5% at 300 fF, so sigma grows with the input ramp where the load is
light. With the arcs' step factor of 2 and the shift decks of every point, the run simulated
16,000 one-edge decks (12,928 dies and 3,200 shift decks) in 6,872 s of CPU and 1,987 s of
wall time on 8 cores that other runs shared (``make dense`` at commit aecf184, whose
uncommitted changes touched no deck writer). Over its 12,800 dies every device's drawn L and
delvto spread within 0.9% of the model's sigma, inside the chi-square limits of 0.976
to 1.025.

``ogive agreement`` compares the two at the training grid's corners and its middle point
(633.4 ps and 44.81 fF, slews[4] and loads[2] of the even grid). The mean must lie within 5%
or 2 ps, whichever is larger, and the sigma within 12% with no floor, each at the worst point.
With no fit to average over, the counts are sized so that the chance that a correct model
misses any of the twelve comparisons stays below 5%, from the standard error of a mean and of
a sigma (sigma x sqrt((kurtosis - 1) / 4n)) on both sides, summed over the comparisons. At 600
dies against 1,600 copies the run prints 0.69%, and every comparison passes:

.. list-table::
   :header-rows: 1

   * - Output edge
     - Slew, load
     - Mean, dies against copies (ps)
     - Sigma, dies against copies (ps)
     - Sigma error
   * - rise
     - 18.6 ps, 1 fF
     - 27.50, 27.53
     - 1.595, 1.644
     - -2.99%
   * - rise
     - 633.4 ps, 44.81 fF
     - 427.61, 426.55
     - 26.177, 24.482
     - +6.92%
   * - rise
     - 2507.4 ps, 300 fF
     - 2138.24, 2138.67
     - 107.518, 111.023
     - -3.16%
   * - fall
     - 18.6 ps, 1 fF
     - 45.73, 45.83
     - 1.085, 1.041
     - +4.29%
   * - fall
     - 633.4 ps, 44.81 fF
     - 581.49, 582.04
     - 16.400, 15.694
     - +4.50%
   * - fall
     - 2507.4 ps, 300 fF
     - 3003.32, 3002.15
     - 72.730, 72.543
     - +0.26%

The means agree within 1.2 ps everywhere (``make agreement``,
doc/results/agreement_sg13g2_nand3_1_typ_1p20V_25C.md). CI runs the middle point's rise alone,
the first 300 dies against the first 800 copies of the same seeds (+9.19% in sigma, a
false-miss chance of 1.81%), because a cold run of all twelve comparisons takes about
11,000 s of CPU. With the L sigma doubled in the characteriser's writer, die 18118 of that point
starts with its output 0.40 V above ground in state 111 and its slew cannot be measured, so
the run stops there and names it. The other 299 patched dies give 51.5 ps against the
reference's 24.2 ps (read from the run cache by a one-off script after the patched
``ogive agreement`` of the CI scope at commit 5b71c94's code), so the sigma check alone would miss by 113%. Signoff runs each fault's
command on one core (it sets ``OMP_NUM_THREADS=1``, which ``nproc`` and so the Makefile's
worker count follow). The main job and CI run ``make ci-agreement`` before signoff, so the
fault's unpatched run reads every deck from the cache, and the patched dies stop at the first
failed die.

No direct fit of sigma over slew and load met its lack-of-fit target on the dense set (the
best delay form left 7.4% and the best slew form 19.9%, against a third of the 12% bound,
at commit d6eb9be), because sigma over mean dips along a valley where the slew rises with the
load. Sigma is therefore written as k_fit times sigma_lin (architecture, Variation and
statistics):

* ``ogive/variation/sensitivity.py`` runs, per point, a nominal deck and a deck per one-sigma
  shift of each device's Vt (``alter`` of the kit's own ``delvto``) and L (a copy of the cell
  with that L), all at zero mismatch and each holding every asked edge of the cell. The step
  sizes come from ``overrides()``, which the die wrapper reads too. The central difference of
  each pair is that parameter's part, and sigma_lin is the root of the sum of their squares, for
  delay and output slew. On nand3_1 A to Y rise at 371.3 ps and 58.8 fF it gives 19.208 ps and
  13.536 ps, as the run across the valley did, and a deck of 25 shifted copies written apart
  from the product in ``tests/test_sensitivity.py`` agrees within 0.001 ps.
* Every die deck prints each device's drawn L and delvto (``let d0_l = @n.xdut.xcell.xp0...``),
  and ``ogive/variation/draws.py`` holds the spread of each over a run's dies to the model's
  sigma within two-sided chi-square limits at a false-alarm chance of 0.1% for the whole run.
  The same draws give k's model part: sigma_MC over the spread of each die's first-order value
  at its own drawn parameters, which takes the draws' own sampling out of k.
* ``ogive/variation/dense.py`` (``make fit-form``) chooses k's form (constant, plane or
  quadratic in log slew and log load, weighted by each point's sampling error of k) on the
  whole dense set: among the forms whose lack of fit lies within 4%, the simplest within one
  standard error of the least held-back RMS error. That lack of fit is the model error that
  the checks' false-miss sizing takes. On nand3_1 A to Y rise k sits near 1 over the whole
  plane (at the four corners 1.02, 0.91, 1.10 and 0.89 for delay, each with a sampling error
  of 0.05 to 0.12), and k's model part, with the draws' sampling taken out, runs 0.98 to 1.08
  for delay and 0.95 to 1.12 for slew. The delay takes a constant k (lack of fit 4.0%) and the
  slew a quadratic one (3.9%), since the slew's constant and plane leave 4.5% and 4.2%. A mean
  is the nominal plus a fitted shift.
* ``ogive/variation/lvf.py`` (``make release-lvf CELL=...``) runs the training dies and
  sigma_lin at the training points, fits k per edge and quantity, refines the arcs' NLDM index
  from the committed one until the nominal tables meet their 2% or 1 ps rule and every arc
  state's sigma_lin its rule of 3% or 0.03 ps at every midpoint (the floor three times the
  numerical noise of about 0.01 ps that a central difference carries on fast output edges),
  and gives the zero-skew transitions a grid of
  their own from the training grid, refined by the same two rules, whose zero-mismatch runs are
  their nominal tables. It writes everything the LVF needs into
  ``lib/CORNER/CELL.stats.json``, and the corner's LVF library (``CORNER_lvf.lib``, NLDM and LVF
  together, sigma = k_fit x sigma_lin at every index point, an unconditional arc the largest
  over its states) is written from those files alone. A cell with a table that still misses
  its rule after the last round is left out of that library whole, its section of the report
  lists each miss, and the command fails naming them; ``make release-lvf`` still copies the
  cell's stats and report, which hold the measured misses.

The step of die and shift decks is set by a paired study (``make step-study``,
doc/results/step_study_typ_1p20V_25C.md): 50 dies and the shift decks at the three agreement
points and the dense plane's two light-load corners, at 1, 2, 4 and 8 times the NLDM step.
Each edge is a transient of its own, so each kind of edge takes the coarsest factor that keeps
every die of every edge of its kind within 0.2% of its delay and every sigma within 1%.
Single-input arc states pass at 2 (worst die 0.05%, worst sigma 0.69%, both at 2507.4 ps and
1 fF) and fail at 4 (a slew sigma_lin moved 2.57%); zero-skew transitions fail already at 2,
where a die of 111->100 moved 0.58% and the slew sigma_lin of 111->000 2.09% at 2507.4 ps and
1 fF, whose output edge is far faster than the step that the input slew sets. So arc states
take factor 2 and transitions 1. At factor 1 a 14-edge die deck cost 7.2 s of CPU and a
14-edge shift deck 7.2 s (0.51 s a transient), and at factor 2 for both kinds 4.2 s and 3.8 s
(the study's first run at commit 2dd5df0, 204 die decks and 100 shift decks a factor on 8
cores).

The Liberty writer already takes sigma tables per run and writes ``ocv_sigma_cell_rise``,
``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` with
``sigma_type : early_and_late`` at the nominal table's index, the unconditional group taking
the largest sigma over its states. Without sigmas every committed file is written again byte
for byte. OpenSTA reads such a file with no warning and, with ``sta_pocv_mode normal`` set
before the library is read, times max arrivals at the nominal plus three sigma. It ignores a
misspelled ``sigma_type`` value silently, so ``tests/test_liberty_lvf.py`` checks the sigmas
that OpenSTA reports and not only its silence. Yosys maps with such a library as without it.

Parts not built yet
-------------------

nand3_1's first release at typ_1p20V_25C (``make release-lvf``, started four times, the last
at commit cf02ccf, each reading the earlier starts' decks from the cache) ran its 3,232
training dies, with every device's drawn L and delvto inside the model's chi-square limits,
the 768 shift decks at the training points that the step study had not run, and the arcs'
refinement. On the committed 15 by 13 index (725 points with its midpoints and centres, 219
NLDM decks and 18,125 shift decks in 61 minutes on 8 cores) the nominal tables met their rule
(worst 0.99 of it) and so did every delay sigma_lin table (worst 0.93), but the slew sigma_lin
tables missed by up to 6.4 times the rule (B to Y fall's 3.63 ps at 796.4 ps and 31.2 fF
against 4.33 ps interpolated). The second round asked 1,390 points (417 NLDM and 34,750 shift
decks; the fourth start ran the last 28,345 of them in 100 minutes on 8 workers, with a
3-worker run of the transitions sharing the 8 cores) and grew the index to 24 by 23, and the
third 94 points, to 24 by 24, where both axes reach the architecture's cap of 24. There the
slew sigma_lin tables still miss at 13 to 79 of their 1,633 midpoints and centres, by up to
2.77 times the rule (design review W10), so by the architecture's rule nand3_1 stays out of
the LVF library. The figures of each round were read again from the run cache by
``lvf.refine_arcs`` with a cache-only runner.

The transitions' grid starts from the 8 by 4 training grid, where its tables miss by far more
than the arcs' did on their index: a slew sigma_lin by up to 18.8 times its rule (100->111,
3.83 ps at 1186.0 ps and 25.75 fF against 5.99 ps interpolated) and a nominal delay by 9.3
times (111->000, 160.7 ps at 2507.4 ps and 25.75 fF against 131.0 ps). Its first round (105
points, 2,625 shift decks at factor 1) ran in about an hour on 3 workers, its second asked 272
points (6,800 decks), its third 798 points (19,950 decks, run in 105 minutes on 8 workers that
two CI runs shared for 50 minutes) and its fourth 940 points (23,500 decks), which had started
when the session ended. The decks are in the run cache, from which a rerun reads them; no stats file is
committed yet.

The LVF checks at unseen points will hold the sigma to 12% with no 1 ps floor, and will also read the sigmas
of the committed Liberty at the fresh Monte Carlo points, with at least one point for each
output edge, so that swapped or stale sigmas cannot ship.

Every part not built yet has a row in ``signoff/pending``.
