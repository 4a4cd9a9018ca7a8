Design review
=============

Before any design work, reviewers who had no part in the plan got only the
requirements and the plan, and worked concrete cases through it to break it.
Later changes to the architecture go through the same step.

Findings of the first review
----------------------------

The reviewers worked each case by reading the plan, with no simulation. Each
fix below is now part of the architecture plan. Where the part that covers a
finding does not exist yet, the finding is listed on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Method b, setup rise of dfxtp_1 at tt. Push-out falls convexly with s,
       so each regula falsi chord lands on the passing side and the failing
       end never moves. On a model curve it was still at 60.0 ps after 20
       steps, with the root at 71.5 ps.
     - serious
     - Illinois search (modified regula falsi), with bisection where an end
       does not settle. It closes the same curve to 0.1 ps in 7 steps.
     - tests/test_search.py. Illinois closes a convex push-out curve to
       0.1 ps within its step count, plain regula falsi on the same curve does
       not, and a search that runs out of steps fails.
   * - 2
     - dlxtp_1 setup_falling. At the far setup, Q follows D about 290 ps after
       the D edge and before GATE falls. The rule of one Q crossing after the
       clock edge then fails and no bracket forms. Hold tables need no
       crossing at all.
     - serious
     - Outcomes are derived from the cell function. Latch setup is measured
       from the D edge and hold is a stay outcome.
     - The latch's setup is timed from the D edge, with that edge held at a
       fixed time after the gate opens, and its hold is a stay outcome
       (ulholdcontour/states.py, ulholdcontour/bench.py).
       tests/test_benches_sim.py runs every dlxtp_1 table at one entry in
       ngspice, and tests/test_states.py checks the outcomes.
   * - 3
     - edfxtp_1 DE fall_constraint with D=0 and Q=1. DE falling in time keeps
       Q at 1, so the expected falling Q edge shows up only on a violation.
       The SCE arcs of sdfxtp_2 have the same trap.
     - serious
     - Expected Q comes from next_state in each side state. Stay outcomes are
       judged by a 10% no-glitch limit.
     - Side states and expected Q are derived from the kit's next_state in
       ulholdcontour/states.py. tests/test_states.py checks the derivation for
       every cell and the outcomes worked by hand, and
       tests/test_benches_sim.py runs every DE and SCE table in every side
       state at one entry in ngspice.
   * - 4
     - dfxtp_1 at tt. The extra setup needed at method b's hold h_b meets the
       contour only at infinite setup. The figure is then set by the search
       tolerance and the worst pair lands at the largest slews.
     - serious
     - Optimism is the length of the 45 degree ray from (s_b, h_b) to the
       contour.
     - ulholdcontour/contour.py. tests/test_contour.py checks the optimism
       and knee on a hyperbolic contour against the hand figures (sqrt(2k)
       and sqrt(k) on each axis), and picks the worst pair with unequal
       values in both orders. The contour plots of the report are not built
       yet (signoff/pending).
   * - 5
     - study.toml listed five corners and five cells while CI built two
       corners of dfxtp_1, so signoff failed on missing files in each run.
     - serious
     - signoff/ci.toml names the CI sample, study.toml serves full runs and
       faults.toml holds the faults.
     - signoff/ci.toml, which names exactly the CI sample, and CI itself.
   * - 6
     - The feedback fault changes the netlist bytes, so a fault copy
       characterised all of dfxtp_1 again in each of three signoff runs. With
       replay and slow-corner windows the sample took 74 minutes or more on 2
       cores, against a 60 minute limit.
     - serious
     - Each fault rebuilds only the item that catches it and faults run once.
       The window is max(2 ns, 4 x delay). The sample is tt_025C_1v80 plus
       method b at ss_125C_1v60, timed on two cores.
     - The measured ``taskset -c 0,1 .ci/run`` on a fresh clone, with its
       wall time and timeline in reports/runs.md. signoff/faults.toml runs
       once in CI, and each fault's build rewrites only method a's library
       (the feedback fault characterises one setup entry again). Every pool
       inside a job takes its slots from make's jobserver
       (tests/test_slots.py). Method b's dfxtp_1 at ss_125C_1v60 is in the
       sample, with signoff/ci-hot.toml of its own.
   * - 7
     - A contour needs 13 root solves rather than 5, and the kit's 3 by 3
       tables miss the 5 ps bound at cell centres by 15 to 20 ps, so grids
       grow to 41 points. The per-unit budget was 2.2 times too low.
     - serious
     - 5 by 5 start grid and a knee from a parabola over three rays. The full
       study is budgeted again at about 60 core-hours.
     - The 5 by 5 start grid is built. Simulations and runs per entry are
       given in reports/summary.md, and method c's runs per contour with
       them. A contour took 28.5 runs (capturing a 1) and 36.1 (capturing a
       0) on dfxtp_1 in a trial of 2026-12-20, against the 60 of the plan,
       and its tables grew to 9 by 7 and 9 by 8 points.
   * - 8
     - A refined table may sit 4.9 ps from the truth at a cell centre. A 1 ps
       replay there fails an arc that meets its 5 ps bound.
     - serious
     - Replay on grid and contour points only. Between points the
       unseen-point bound applies alone.
     - ulholdcontour/replay.py replays grid values and contour points only.
       tests/test_replay.py runs a table whose values sit 3 ps off the
       truth, and between grid points the unseen-point gate
       (tests/test_unseen.py) is the bound.
   * - 9
     - At ss_n40C_1v60 the kit's constraint index runs to 5 ns. Against a
       1.5 ns grid, 8 of 9 kit comparison points would be extrapolated.
     - serious
     - The grids of each corner span its kit range. The 125 C corners take
       the -40 C range of the same process.
     - Grids span the kit range of each corner as read by
       ulholdcontour/kit.py. tests/test_kitcompare.py fails a kit point
       outside our grid rather than extrapolating. tests/test_kit.py holds a
       125 C corner to the ranges of its -40 C source and fails one whose
       source is missing.
   * - 10
     - A missed dfxtp_1 setup arc that is left out removes the setup check at
       its endpoints, and the study's WNS improves by the whole setup time.
     - serious
     - No slack figure is given for a corner and method with a left-out arc
       that the design uses.
     - The slack study is not built yet (signoff/pending).
   * - 11
     - At ss_n40C_1v60, 19 of 36 dfxtp_1 constraint entries are negative,
       down to -2.41 ns. Their signed values fall below 20 ps and take the
       absolute limit for small values, so a 2% error there (28 ps) scored
       70%.
     - minor
     - The magnitude of the kit value is compared with 20 ps.
     - tests/test_kitcompare.py, with negative kit values on both sides of
       20 ps.
   * - 12
     - o21ai_1 cell_fall at 1.5 ns and 13 fF is about 6 ps off linear where
       2 ps is allowed. With 7-point grids, 23 of 100 delay tables at
       ff_n40C_1v95 miss somewhere between points.
     - minor
     - 8 by 8 delay grids, with a build-step split where a centre is off
       linear interpolation by more than 4% or 1.5 ps.
     - ulholdcontour/delay.py builds the grids, and signoff checks the arcs
       between points.
   * - 13
     - One cache file per run gave 0.3 to 0.7 million files per study, and
       they were copied into each fault copy.
     - minor
     - One JSON-lines file per job.
     - ulholdcontour/cache.py. tests/test_cache.py resumes from a file whose
       last line is cut off.
   * - 14
     - The feedback fault's +7.3 ps shift was measured at 20 ps slews and
       2 fF, not at the load and grid of our testbench.
     - serious
     - The shift is measured on our testbench at tt_025C_1v80 before the
       fault is listed.
     - Measured on our own bench at the 5 by 5 start grid (probe of
       2026-12-20 at 2deba21): method a's setup fall moved by +3.8 to
       +5.5 ps, its setup rise by under 1 ps, so the fault re-characterises
       setup fall at (1.5, 1.5) ns. The fault run in CI catches it.

Cases from the second review
----------------------------

A second pass over the plan found five more cases, again by reading alone.
We then ran the shortest simulation that shows each case where its part exists
(probe runs of 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Case
     - Status
   * - 1
     - Method c's data pulse cannot be built at large data slews because its
       two full ramps overlap. At 1.5 ns slew a full ramp lasts 2.5 ns, and
       s = 100 ps with h = 0 puts the PWL times out of order.
     - Fixed in the testbench. A high pulse is the lower of the two full ramps
       at each instant (a low pulse the upper), and the PWL points are
       computed from their crossing. This works for any width down to none
       (ulholdcontour/waveform.py, tests/test_waveform.py). In the probe run
       at 1.5 ns slews, s = 100 ps and h = 0 gave a pulse that tops out at
       52% of the swing, its PWL points in order, and a converged run. Method c and the
       replay deck are not built yet, and the replay deck must compute the
       pulse in the same way.
   * - 2
     - The planned cold hold corner ff_n40C_1v95 already misses the 10% kit
       median on the clock-to-Q rise arcs of dfxtp_1 (about 22%, measured
       outside the project). Hold slack at -40 C could not be delivered.
     - Still open and listed on signoff/pending. In the probe run our own
       dfxtp_1 delay and slew tables at ff_n40C_1v95 were 16.9% from the
       kit's at the median (signoff's reference check), and the other -40 C
       ff kit libraries did no better (ff_n40C_1v56 19.4%, ff_n40C_1v65
       18.5%, ff_n40C_1v76 17.8%). The cause must be found before the hold
       study starts.
   * - 3
     - Hold WNS and TNS read zero for each method, because OpenSTA reports
       WNS as 0 when timing is met and TNS sums only negative slack. In a
       shift register with 200 ps clock-to-Q, a hold of -40 ps (method b) and
       +10 ps (method c) give slacks of +240 and +190 ps. Method c costs
       50 ps, yet the table shows 0 and 0.
     - A rule for the slack study, which is not built yet. Methods are
       compared by signed worst slack from ``report_worst_slack -min`` and
       ``-max`` at the same endpoint, with WNS and TNS as extra figures only.
       Listed on signoff/pending.
   * - 4
     - Replay rejects correct method c pairs when setup and hold come from
       different side states. For the SCE arcs of sdfxtp_2 the knees are
       (120, -40) and (100, -10) ps, and the written pair (120, -10) lies on
       neither contour.
     - Superseded by finding 16 below. Method c traces the envelope contour
       of the states and writes its knee.
   * - 5
     - The kit constraint check applied the plain-netlist bound (25%) to
       extracted netlists. With the kit at 100 ps and ours at 118 ps at each
       entry, an 18% median passed where 10% is required.
     - Fixed. The bound is 10% for constraints from extracted netlists, and
       the 10 ps absolute limit for small kit values is scaled so that 10 ps
       scores the bound itself (ulholdcontour/kitcompare.py,
       tests/test_kitcompare.py).

Findings of the review of the plan change
-----------------------------------------

After the first slice, the plan changed its corners, the kit capture figure,
the slack comparison and the CI sample. One reviewer who had no part in it
read the requirements, the whole plan and the change, in one round by reading.
The numbers follow the plan's own list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Adding dlxtp_1 and edfxtp_1 (three units) to the CI sample at the
       measured 29 core-minutes per unit for methods a and b, plus method c,
       gives 270 to 430 core-minutes, or 135 to 215 minutes on two cores
       against 45.
     - serious
     - The CI sample stays dfxtp_1. The other cells get testbench tests at one
       entry of every table in every side state, and the study runs outside
       CI.
     - tests/test_benches_sim.py, and the two-core CI time in
       reports/runs.md.
   * - 16
     - edfxtp_1 DE with knees (150, -40) and (147, -36) ps on hyperbolic
       contours. The greatest of each coordinate, (150, -36), still passes in
       both states 1 ps short along the 45 degree ray, so the replay fails a
       correct arc.
     - serious
     - Method c traces the envelope contour of the states and writes its
       knee. Replay requires a pass in every state 1 ps beyond and a miss in
       at least one state 1 ps short.
     - tests/test_contour.py traces these two contours in both orders of the
       states. Every envelope root passes in both states and fails in one
       just short, the greatest of each coordinate of the own knees passes
       1 ps short in both, and the envelope's knee fails in one.
       tests/test_replay.py holds the replay rule to the same case.
   * - 17
     - signoff forbids a missed median on its pending list, and a
       configuration that drops ff_n40C_1v95 measures nothing, so the row
       would carry only a probe's figure and could never be shown to pass.
     - serious
     - The ff library gets a configuration of its own, run in the study with
       ``--only reference``, and the pending guard reads the median from its
       report.json.
     - Not built yet. The corner stands on signoff/pending.
   * - 18
     - At ss_125C_1v60 method c's worst endpoint is the adder's MSB and
       method a's the LFSR, so the difference of the two worst slacks (25 ps)
       is neither endpoint's (70 and 15 ps).
     - serious
     - Endpoints are taken from method c, and every method's slack is
       reported at those pins.
     - The slack study is not built yet (signoff/pending).
   * - 19
     - The latch added at tt only, in a configuration that also lists
       ss_125C_1v60 for method b, makes signoff look for it there and fail
       on every landing.
     - minor
     - One configuration per set of cells and corners.
     - signoff/ci.toml builds dfxtp_1 at tt_025C_1v80, signoff/ci-hot.toml
       method b's dfxtp_1 at ss_125C_1v60, and signoff/study.toml the five
       cells at tt_025C_1v80. Each names only what its build writes, so CI
       and the study run cover it.


Findings of the review after the study at tt
--------------------------------------------

One reviewer read the requirements, the whole plan and its change after the
study of methods a, b and c at tt, by reading only. The figures in findings 20
to 22 are the reviewer's arithmetic on model contours.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - sdfxtp_2 SCE has four side states. An envelope root must pass in all
       four and fail in one, so a contour needs at least 34 runs against one
       target of 20.
     - serious
     - Target of 20 runs per contour for one state and 6 more for each
       further state (26 for two, 38 for four).
     - The runs per contour of the CI build and of the speed list in
       reports/runs.md; for four states, a probe of sdfxtp_2 SCE.
   * - 21
     - edfxtp_1 DE on model hyperbolas with corners (130, -60) and
       (120, -55) ps. From each state's own corner the worst optimism reads
       25.0 ps, but no library writes either corner; the written pair is
       (130, -55).
     - serious
     - Each state's optimism is the 45 degree ray from method b's written
       pair to its own contour, and the envelope's 45 degree root is the
       greatest of them. Own contours are traced only where the report plots
       them.
     - tests/test_contour.py checks both states' figures against the hand
       solution in both orders, and that own contours appear only at the
       least slews and the worst pair's entry.
   * - 22
     - dlxtp_1 capturing a 0, s + h at 15 to 60 degrees of (F+30, F, F+0.05,
       F+1) and (F+30, F, F-0.05, F+1) ps. Parabolas through different rays
       put the pair at 41.3 and 45 degrees, about 8 ps apart.
     - serious
     - One natural cubic spline through s + h at all five rays; the stated
       point is the angle nearest 45 degrees in the band where the spline is
       within 1 ps of its own least. Every table was capped at three rounds
       (six since finding 40), and a failing cell whose corners were set by more than one state is
       split along both axes.
     - Replaced by finding 26: the written pair is now the 45 degree point.
       tests/test_contour.py: the two entries, traced on model contours,
       give written pairs within 0.2 ps. tests/test_methods.py: a crease
       between two states passes within three rounds, and the same table
       split along one axis misses.
   * - 23
     - dfxtp_1 capturing a 1: setup rise misses at a centre while hold fall
       passes, so only one table would gain the new point and the replay
       would find no hold partner.
     - serious
     - The two tables of a contour share one grid, and a split that either
       asks for is made in both.
     - contour.characterise splits both tables of a pair together, and
       tests/test_replay.py checks that a pair whose partner is missing
       fails the replay.
   * - 24
     - If the netlist helper gave the replay the committed netlist, the
       feedback fault would move both the value and its replay and go
       uncaught.
     - minor
     - The helper in config.py takes the netlist's folder as a required
       argument. The replay imports nothing of the characteriser.
     - tests/test_config.py (no default folder), tests/test_replay.py (the
       deck includes the extracted folder; importing the replay loads no
       characteriser module), and the feedback fault in CI.
   * - 25
     - A second speed run, or one after `make test`, counts cache hits, and
       a change of the prior-state start changes every key.
     - minor
     - The speed list runs from an empty cache folder of its own.
     - tests/test_speed.py fills that folder first and finds it empty when
       the list starts.

Findings of the review after the whole study at tt
--------------------------------------------------

The whole tt study at c81ea5c ran to its libraries with the tie band. Every
table of methods a and b met the unseen-point bound, but method c still
missed, so the written pair became the 45 degree point of the contour. One
reviewer who had no part in the change read the requirements, the whole plan
and the change, by reading only. Finding 26 is the study's own measurement,
and findings 27 to 31 are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - dlxtp_1 capturing a 0: s + h lies within 2% from 30 to 75 degrees,
       the band's angle nearest 45 degrees jumps between 45 and 66 to 73
       degrees across neighbouring entries, and the tables miss the
       unseen-point bound by 96 ps (study at c81ea5c).
     - serious
     - The written pair is the 45 degree point, a root along one fixed ray,
       which moves with the contour. The knee is a study figure at the
       plotted entries.
     - tests/test_contour.py: a straightening family whose knee moves by more
       than 20 ps between members while the written pair moves by under
       2 ps, and the two-dip curve at depths of -0.1 and +0.1 ps, whose
       written pairs agree within 0.2 ps while the knee goes from one dip
       to the other.
   * - 27
     - edfxtp_1 DE across one grid cell: one state sets s_b at two corners
       and another at the other two along the diagonal, while the first sets
       the root at all four, so the cell reads as unmixed and is split along
       one axis only.
     - serious
     - Each entry records the states that set s_b, h_b and the root, and a
       failing cell is split along both axes when any of the three differs
       among its corners.
     - tests/test_contour.py: a model table whose s_b setter changes along a
       diagonal passes within three rounds in both orders of the states, and
       misses after three when only the root's setter is looked at.
   * - 28
     - The committed capture-1 sample had rows that method b's hold fall
       table lacks, so 14 of 63 entries searched s_b and h_b afresh, runs
       that the contour's count left out.
     - serious
     - Method c starts from the union of the index points of the two method
       b tables of its pair, and method b's searches at its own entries count
       in its runs per contour.
     - The contour job's start grid (cli.start_grid) and its runs per contour
       with those searches, in reports/summary.md and the closing note.
   * - 29
     - If method c's dfxtp_1 setup arcs missed at ss_125C_1v60, no endpoints
       could be taken, and methods a and b would lose their slack figures too.
     - serious
     - Endpoints are the union of the worst endpoints of every method whose
       library is complete at that corner, and differences are taken against
       method c where it is complete, else against the most pessimistic
       complete method.
     - Not built yet: the slack study stands on signoff/pending.
   * - 30
     - At the least slews capturing a 1 the knee lies at 82.5 degrees, beyond
       the 75 degree ray, so a spline over 15 to 75 degrees would report its
       end value as the least.
     - serious
     - Where the least lies on an outer ray, rays at 7.5 and 3.75 degrees (or
       82.5 and 86.25) are solved in turn, and a knee still on the last ray is
       reported as a bound.
     - tests/test_contour.py: a model contour whose least lies at 80 degrees
       is found inside after the 82.5 degree ray, and one that falls to the
       axis is reported as a bound at 3.75 and at 86.25 degrees.
   * - 31
     - The 45 degree root of 45.6 ps at the least slews moves the written
       setup and hold by 32.2 ps each, and the slack study would show 32.2 ps,
       not 45.6.
     - serious
     - The optimism is the margin r/√2 added to both setup and hold, and the
       ray length stays in the JSON.
     - tests/test_contour.py: the margin on a hyperbola by hand, equal on
       both axes; tests/test_second_simulation.py: at dfxtp_1's least slews
       the written pair against a hand-written deck, and its difference from
       method b's pair against the reported optimism.
   * - 32
     - The plan said CI runs ci.toml for all three methods, which would carry
       method c's `[models] differs` to methods a and b, and that one set of
       roots gives every state's optimism.
     - minor
     - The plan names ci-c.toml and study-c.toml, and each state's own root
       is solved only at the plotted entries.
     - The signoff runs in CI; tests/test_contour.py: state roots and own
       contours only at the plotted entries.

Findings of the review of the gates, the small design and six rounds
--------------------------------------------------------------------

The plan gained the design's nine gates, a small design timed by OpenSTA
with its worst paths rebuilt at transistor level, and six refinement rounds
in place of three, because dfxtp_1's hold rise at ss_n40C_1v60 has a
diagonal valley that three rounds did not follow. One reviewer read the
change against the requirements and the project as built, by reading only.
The cover column names what covers each finding today. Where that part is
not built yet, it says so, and its row stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Two buf_1 on the shift register's capture clock, timed with an ideal
       clock: OpenSTA ignores them, and every method's hold slack is
       dfxtp_1's whole clock to Q less its hold.
     - serious
     - The clock is propagated, each stage of the shift register takes one
       more buf_1 chain than the stage before, and the path deck drives
       every flip-flop's clock through its real chain.
     - The slack table's hold rows in reports/slack.md (make slack): the
       shift register's hold checks carry one chain's delay as skew, and
       method a's hold slack there at ff_125C_1v95 is +21.3 ps with chains
       of three buf_1. The timed hold path at each corner drives both
       flip-flops' clocks through their real chains, and its clock arrival
       at the capture flip-flop is held to OpenSTA's (reports/slack.md).
   * - 34
     - Six rounds on method b also grow method c's start grid, the union of
       its pair's method b tables, by some 7,700 runs at ss_n40C_1v60.
     - serious
     - The plan states the cost and keeps the union, and the cold run
       measures method c's runs per contour against the corner's budget.
     - The cold run of 2026-12-23 (make cold, tables from fa2b5e2 and
       0dd6735, reports/runs.md and reports/cold.md): on dfxtp_1 method c
       took 12.5 runs a contour capturing a 1 and 18.5 capturing a 0, on 16
       by 15 and 14 by 12 points, against 12.6 and 20.8 in the cold run of
       2026-12-22. Method b's hold rise there needed five rounds (14 by 11),
       but its pair's union grid stayed about the size it was. dlxtp_1's
       setup fall needed six rounds (29 by 28) and its contour from that
       union grid did not converge (stopped in round 2 on 33 by 42 points),
       and edfxtp_1's DE tables grew to 39 by 22 by round 4, so the corner
       did not fit the plan's two hours on eight cores; what is missing
       stands on the ss_n40C_1v60 row of signoff/pending.
   * - 35
     - 33 min 1 s of two-core CI at 146848c plus about 10 min of gates at two
       corners leaves 2 min for ci-gates, the maps, the timing and the path
       decks.
     - serious
     - The gates' cost is measured at one corner before they enter CI, and
       CI builds them at tt_025C_1v80 alone where both corners would pass
       45 minutes.
     - The gates' run in reports/gates.md (cost per corner) and the two-core
       CI run with its timeline in reports/runs.md.
   * - 36
     - signoff gives one median a corner over every cell of a configuration,
       so the gates' entries at ff_n40C_1v95 would bury dfxtp_1's 256.
     - serious
     - The gates get their own ff_n40C_1v95 configuration, record and
       pending row.
     - signoff/gates-ff-reference.toml, reports/ff_n40C_1v95.gates.reference.json
       and the row ulhc:gates:ff_n40C_1v95; tests/test_pending.py holds each
       ff row to its own record, in both orders.
   * - 37
     - A path net drives nand2_1 A with B tied low, so A takes no Miller
       charge, while the library measured A's capacitance with the output
       switching.
     - serious
     - Each fanout cell's other inputs are held in the state in which that
       pin's capacitance was measured.
     - The state is recorded per pin (capacitance_sides in each gate's
       results, the first state of the pin's first timing group,
       tests/test_gates.py), and the path deck ties each fanout copy's other
       inputs to it; tests/test_paths.py shows that another state changes the
       arrival and that the deck uses the measured one.
   * - 38
     - Yosys maps only against tt_025C_1v80's gates, so the gates library
       written at ss_125C_1v60 is never mapped.
     - minor
     - Every gates library that a build writes also maps the design with
       `abc`.
     - CI maps the design with abc against every gates library that it
       writes (ss_125C_1v60's among them), and make slack against each of
       the four signed corners'.
   * - 39
     - A hold path through a21oi_1 B1 takes the slowest of its three states,
       as the table holds, so it is optimistic by their spread.
     - minor
     - The report gives each multi-state group's spread and names the hold
       paths through one.
     - The spread of each group with several states, per corner, in
       reports/gates.md and reports/slack.md, which also names the hold
       paths that pass one (the LFSR's load muxes at every corner).
   * - 40
     - The round ratios were 2.05, 1.15 and 2.24, and one more 1.15 among
       the next three rounds leaves about 6 ps, not 3.
     - minor
     - The plan gives the ratios and lets the cold run decide, with a miss
       listed after six rounds.
     - The cold run of 2026-12-23 (reports/cold.md): tables passed in
       rounds 3 to 6, dlxtp_1's setup fall by methods a and b in round 6,
       and edfxtp_1's D hold rise by method a still missed after round 6
       (+5.10 ps on 20 by 23 points; the cell is not built at this corner).
       dfxtp_1's hold rise by method a met the bound in round 3 with the far
       margin at 2 ns, where with 1 ns it stood at +16.80 ps after round 3;
       the far margin is the only change to that table's decks between the
       two runs. tests/test_methods.py: a model valley passes in round 5 and
       a steeper one misses in round 6 and is listed.
   * - 41
     - The sign-off section named CI's runs without ci-hot and ci-gates, and
       the layout left out cold-c and hot-c.
     - minor
     - Both lists were updated in the plan.
     - None needed.

Findings of the review of the report and the remaining corners
--------------------------------------------------------------

The plan gained the study's report (contour plots, error histograms and the
worst pair for each cell and corner), the order of the remaining corner runs,
dfrtp_4's cause at ss_n40C_1v60 and the diverging latch contour there. One
reviewer read the change against the requirements, the whole plan and the
project as built, by reading only. Where the part that covers a finding is
not built yet, the cover column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The CI sample builds dfxtp_1 at tt_025C_1v80 and ss_125C_1v60 and
       would write its figure files over the study's in reports/figures/, so
       that they name the CI run while the study sample names another, and
       `make report` fails on every landing.
     - serious
     - The CI sample writes its figure files to build/figures/ and draws them
       into build/report/ci/; only a study run writes reports/figures/, in
       the step that writes its samples (`make study-samples`).
     - `make test` takes the digests of reports/figures/,
       lib/samples/study/ and reports/report.md before its run and fails when
       any changed after it; tests/test_samples.py runs study-samples in a
       copy of the checkout.
   * - 43
     - One run name a corner sample, while runs add cells and methods in
       parts: a run of the cells that a corner lacks would drop dfxtp_1 from
       the sample that `make slack` times.
     - serious
     - Each cell group of a sample carries its own run comment,
       study-samples replaces only the cells that its run rebuilt, and a
       figure file names each method's run.
     - tests/test_samples.py (a cell added to a sample, the others kept with
       their runs; a rebuilt cell replaced in its place, in both orders) and
       tests/test_report.py (`make report` fails on a figure file that names
       another run than its cell's group in the sample).
   * - 44
     - dfrtp_4 stays left out at ss_n40C_1v60, so a design with a dfrtp_4
       register would leave no method complete at the only signed cold
       corner.
     - serious
     - A cell joins the design once methods a and c write it at every signed
       corner; a cell that can't be written at a corner stays out and the
       slack table says why.
     - Not built: the design still has dfxtp_1 registers alone, and the
       change that adds a cell goes through its own review.
   * - 45
     - From the tt study's 248,975 transients and dfxtp_1's factor of 3.1
       over tt at ss_125C_1v60, four cells need about 27 core-hours there,
       two to three times the plan's budget.
     - serious
     - The budget is restated from these factors; dfrtp_4, edfxtp_1 and
       dlxtp_1 go first within 3 h, sdfxtp_2 runs on its own, and each run
       reports its share of slot time.
     - Not measured yet: the next corner run's record gives its share of
       slot time.
   * - 46
     - The written pair is (s_b + m, h_b + m), but the latch contour's
       worst errors of -143.20 and +141.06 ps (make cold of 2026-12-23) are
       each table's own worst and may lie at two centres, where the root
       alone can give both signs.
     - serious
     - Method c's unseen check records its error's three parts (s_b, h_b,
       root) and the centre of each table's worst, and the diagnosis starts
       at both.
     - Not built: the report draws each unseen centre's whole error, and
       the parts and the test cases at both worst centres belong to the
       cold corner's run of the cells left.
   * - 47
     - sdfxtp_2 has about 460 contour points at its plotted entries, about
       50 kB as indented JSON, over the 32 kB limit of a figure file.
     - minor
     - Compact JSON in columns, with a size test on that cell.
     - tests/test_report.py: an sdfxtp_2-shaped figure file of 462 points
       is written in 29,022 of the 32,768 bytes, and one with more points
       fails the limit.
   * - 48
     - make starts the next cell's jobs whenever a slot frees, so
       `cells-ordered` does not leave whole cells: the cold run stopped with
       edfxtp_1's DE tables and dlxtp_1's contour both partial.
     - minor
     - The plan says so, and a stopped run lists each partial cell with what
       it measured.
     - The next corner run's record.
   * - 49
     - The kit histogram's 10% line reads as a bound on each entry, while it
       bounds the median and method c's entries reach 192.6%.
     - minor
     - The median is marked beside the bound.
     - tests/test_report.py (the kit histogram carries the median of the
       entries), and
       the kit histograms of dfxtp_1 at tt_025C_1v80 and ss_n40C_1v60, looked
       at as drawn (2026-12-23).
   * - 50
     - The worst entry lies on method c's grid, which is not method a's, so
       method a's pair there is interpolated.
     - minor
     - Method a's pair there is a lookup and is marked as looked up.
     - tests/test_report.py (the worst pair with two entries of unequal
       optimism in both orders; the lookup off the grid in both axes).
   * - 51
     - dlxtp_1 capturing a 0 at ss_n40C_1v60 has methods a and b written and
       no method c contour, and the report had no rule for it.
     - minor
     - A figure that a cell lacks is drawn as a labelled gap with its reason.
     - tests/test_report.py (a left-out table and a pair without a method c
       contour are labelled gaps with their reasons; a page of method b
       alone draws gaps for a and c).

Findings of the review of a proposed speed change for side states
-----------------------------------------------------------------

The plan proposed that methods a and b search only the state that set the
neighbouring entry and check every other state once at its value. One
reviewer read it against the requirements, the whole plan and the code, by
reading only. The change is not taken, and the plan names slot use as the
lever for corner runs instead.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - Method c reads every state's own s_b and h_b from method b, so a
       checked state with no value would be searched afresh at every entry
       (about 14,500 runs over sdfxtp_2 SCE's two contours), or, given the
       setter's value, read every tie as state 0.
     - serious
     - Not taken.
     - None needed.
   * - 53
     - SCE has four states and DE two, while the replay table's "states"
       column counts decks, so the saving was overstated.
     - serious
     - Not taken; the replay's column is named for what it counts.
     - The replay tables give the distinct states and the decks in columns
       of their own (ulholdcontour/summary.py), with
       tests/test_summary.py holding a row of two states over three decks.
   * - 54
     - Each state's round is one task on its own worker, and checks would
       wait for the setter's search at each entry, so SCE's method b table
       would take about 2.1 times as long on the wall.
     - serious
     - Not taken; slot use is the lever, with each corner run's share of
       slot time reported.
     - Not measured yet: the next corner run's record.
   * - 55
     - The speed list's three entries lie on the start grid's diagonal, two
       steps apart, never on a crease, so it could not measure the change.
     - minor
     - Not taken.
     - None needed.
   * - 56
     - Runs per entry divide by the states, so a checked state would halve
       the figure with no table faster.
     - minor
     - The records give search runs per entry over all states.
     - Not built: the records still give runs per entry and state; the next
       corner run's record adds runs per entry over all states beside it.
   * - 57
     - With state A at 100 ps, B failing there and searched to 110 ps, and C
       failing at 100 ps and searched to 105 ps, the proposal's rule would
       write 105 ps.
     - minor
     - Not taken.
     - None needed.
   * - 58
     - CI never runs side-state searches across a change of setter: it
       builds only dfxtp_1, and the bench tests run one entry per table and
       state.
     - minor
     - Stands as a gap.
     - The corner runs exercise it, and their replays hold every written
       point; CI does not.
