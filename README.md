# ulholdcontour

ulholdcontour characterises the setup and hold constraints of sky130_fd_sc_hd flip-flops from
our own ngspice runs and writes a Liberty library for each way of defining them. Setup and hold
trade against each other, so a table made by bisecting each one alone is an optimistic pair. We
compare three definitions on one cell set and show what each costs in slack at -40 C and 125 C.

| method | criterion | search |
|---|---|---|
| a | pass/fail: Q ends within 10% of the swing of the stored rail | bisection of setup with hold far, and of hold with setup far |
| b | as a, and clock-to-Q at most 1.10 times its value at far setup and hold | Illinois on the distance from the limit, bisection where an end does not settle |
| c | as b, with setup and hold applied together; the Liberty pair is the contour's 45 degree point from method b's pair | the root along the 45 degree ray from method b's pair, started from the neighbouring entries' roots |

Methods a, b and c are built for five cells at tt_025C_1v80: sky130_fd_sc_hd__dfxtp_1, dfrtp_4,
sdfxtp_2, edfxtp_1 and dlxtp_1, for dfxtp_1 and (by methods a and b) dlxtp_1 at the cold corner
ss_n40C_1v60, and for dfxtp_1 at the hot corners ss_125C_1v60 and ff_125C_1v95. CI characterises dfxtp_1 at tt afresh by all three, and at
ss_125C_1v60 by method b, on every landing, replays every written value in plain ngspice and runs
the planted faults. The other four cells are characterised in the study run (`make study`), the
cold corner in `make cold` and the hot corners in `make hot`, all outside CI. Every required part that is not
built yet, and every measured miss, stands on `signoff/pending`.

## Set-up

The project needs the machine's ngspice 45 (with libngspice), OpenSTA (`sta`), Yosys, GNU make,
Python 3.13, the sky130A PDK in `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command
`signoff`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

```
make            # the main job on its default: dfxtp_1 at tt_025C_1v80 by methods a, b and c and at
                # ss_125C_1v60 by method b, and the design's gates at both corners, libraries in build/lib/
make test       # unit and testbench tests, the sample built afresh, signoff, the pending list
```

`make venv` builds `.venv` from `/usr/bin/python3.13` (InSpice 1.7 needs Python 3.12 or newer),
and both commands call it first. `.ci/run` installs what is missing and runs `make test`.
`JOBS` (default: the cores that `nproc` reports) sets make's job slots.
Spot checks of one table entry take slews in ns, as Liberty does:

```
.venv/bin/python -m ulholdcontour.cli entry --cell sky130_fd_sc_hd__edfxtp_1 --corner tt_025C_1v80 \
    --method b --pin DE --kind setup --edge fall --data-slew 0.01 --clock-slew 0.01
```

## How a table is made

Each constraint table of each method is a make job of its own, so `make -j` spreads them over the
cores. A job owns one libngspice session (through InSpice), which loads
`libs.tech/combined/sky130.lib.spice` and the cell's extracted netlist once and then runs every
transient by `alterparam`, `reset` and `tran`. A run counts only when ngspice reported no error,
reached its stop time and produced every vector that the bench reads. A run that fails is tried at
half the maximum step and then with `method=gear`; after that the table entry fails and the arc is
left out. Runs are cached in `build/cache/CELL/CORNER/JOB.jsonl` under a SHA-256 of the expanded
deck, the netlist, the models, the ngspice version and the run options. Every deck runs with
`reltol=1e-6` and `trtol=1`. At the default `trtol` of 7, the clock-to-Q delay of edfxtp_1 scattered
by about 0.1 ps from run to run, which is as large as the reference self-check's limit (probes of
2026-12-20 in `reports/runs.md`). At `reltol=1e-5` the speed list ran faster, but a hold value moved
by 0.35 ps (probe of 2026-12-21), so the tolerance stays.

A run ends a window of max(2 ns, 4 times the reference delay) after the later of the measured edge
and the end of the constrained pin's last edge. A data edge at the far value or beyond (a setup
run's return to the old level) is left out of that rule, because the reference self-check shows
that it can't move Q. At small slews it still falls inside the window, and at large slews the run
ends before it, which is an even farther value. Before eb21338 every run of an entry ended a window
after twice the far hold, whatever its own hold. Up to its new end a trimmed run takes the same
time points as before, so every value of the CI sample came out exactly as it did at 834b09b, with
0.90 of the time points (sample builds of 2026-12-21 in `reports/runs.md`).

The prior state is loaded once for each side state and clock slew, not in every run. One short
run plays the prior-state clock cycle (a latch: the gate opens) from the DC solution and stops at
the moment `ready`, when every pin has reached its start level. For a flip-flop `ready` lies
0.5 ns after the cycle's last edge, once the clock buffers have settled, so that the runs after it
start quiet. A latch keeps its old timing, because its D to Q delay drifts while the gate is open.
Every other run of the table then starts from those node voltages, given to ngspice as `.ic` on
each node inside the cell, with time 0 standing for `ready`. The `.ic` must hold every node, not
only the latches. The stacks of the master and slave latches have floating nodes that keep the
charge of the prior cycle for nanoseconds, and a DC solution steered only by `.nodeset` moved
clock-to-Q by 0.4 ps and method b's setup by 0.85 ps. With the `.ic` start, the values of the speed
list stayed within 0.042 ps of the clock-cycle runs (0.058 ps with the 0.5 ns settling), and an
edfxtp_1 stay outcome and dlxtp_1's setup and hold within 0.004 ps (probes of 2026-12-21). A
transient has about 500 time points instead of 830.

A search starts from its neighbours. Method a bisects from a first step that is the resolution
times a power of two, sized by how far the last six guesses of the same kind missed (a plane
through three neighbours, one neighbour, or the last round's table). Method b takes one Newton
step from its first run, with the slope of the entry before, aimed just past the estimate, and
then closes the bracket by Illinois, aiming each run 0.04 ps past its estimate away from the end
that moved last, so that two runs can close a good bracket.

| file | content |
|---|---|
| `decks/constraint.sp` | constraint testbench: every pin at its start level with the cell's nodes from the prior-state run (`.ic`), then the measured edge with a pulse on the constrained pin around it; the prior-state run itself plays a clock cycle (a latch: the gate opens) |
| `decks/delay.sp` | delay and slew of the clock, clear and latch arcs |
| `decks/capacitance.sp` | pin capacitance by charge over swing |
| `config/cells.toml`, `config/corners.toml`, `config/grids.toml` | cells with their constrained pins and delay arcs, corners, grids and search limits |
| `netlists/` | C-only extracted netlists, written by `make netlists` (`signoff extract`) |
| `decks/replay.sp` | the replay's own deck, a `.control` loop over one table's points |
| `signoff/ci.toml`, `signoff/ci-c.toml` | the sign-off configurations of the CI sample, methods a and b, and method c with `differs` for setup and hold |
| `signoff/faults.toml`, `tests/faults/` | the planted faults and their patches |
| `signoff/study.toml`, `signoff/study-c.toml` | the same for the study run |
| `signoff/ci-hot.toml` | the CI sample's method b library of dfxtp_1 at ss_125C_1v60 |
| `signoff/cold.toml`, `signoff/cold-c.toml` | the same for the cells that the cold run writes at ss_n40C_1v60 (`make cold`) |
| `signoff/hot.toml`, `signoff/hot-c.toml` | the same for the cells written at ss_125C_1v60 (`make hot`) |
| `signoff/hot-ff.toml`, `signoff/hot-ff-c.toml` | the same for the cells written at ff_125C_1v95 (`make hot`) |
| `signoff/ff-reference.toml` | dfxtp_1's delay, slew and capacitance at ff_n40C_1v95, for signoff's reference check alone (`make ff-reference`) |
| `signoff/pending` | every item not met or not built yet, with its reason |

Slews, delay thresholds, units and operating conditions come from the kit's Liberty header of the
corner. The reader fails on a missing or garbled attribute and never falls back to a typed-in
value. Every kit corner of `config/corners.toml` must have its Liberty file, and their headers
must agree on units and thresholds, so a corner is refused before any run when one file is missing
or disagrees. The 125 C corners take their units, thresholds and index ranges from the same
process at -40 C. Each edge is a straight ramp over the full swing, lasting the transition divided by the
span between the slew thresholds (20% and 80%), with its mid point at the stated time. Where the
two ramps of a short data pulse overlap, the pulse follows the lower of them (the upper for a low
pulse).

## Side states and outcomes

A side state is a level for every other input in which the constrained pin decides the stored
value, derived from the kit's `next_state` (or `data_in` for the latch) with clear and preset held
inactive. Where the pin selects or enables (SCE, DE), the prior Q is a side variable too, because
the value kept may equal either input. Each written value is the greatest over the pin's states,
and the table job records which state set each entry.

| cell | pin | side states |
|---|---|---|
| dfxtp_1 | D | none |
| dfrtp_4 | D | RESET_B=1 |
| sdfxtp_2 | D | SCE=0 with SCD 0 and 1 |
| sdfxtp_2 | SCD | SCE=1 with D 0 and 1 |
| sdfxtp_2 | SCE | D and SCD differ, with Q 0 and 1 |
| edfxtp_1 | D | DE=1 |
| edfxtp_1 | DE | D and Q differ |
| dlxtp_1 | D | none |

The expected Q of every test follows from the function in its state. When Q changes, the outcome
is an edge judged by its push-out. When Q must keep its value (DE falling in time, SCE where the
new selection equals Q, the latch's hold after GATE falls), the outcome is a stay, and Q must not
move by more than 10% of the swing. A flip-flop loads the prior Q on a first clock edge from an
input vector that sets it whatever Q was, and the inputs then move to their test levels. The
latch's setup is timed from the D edge (D to Q while GATE is high), with that edge at a fixed time
after the gate opens and GATE's falling edge moved instead, because the D to Q delay drifts by
about 0.15 ps for every ns that the gate has been open (probe of 2026-12-20). The reference delay is measured at far
setup and hold, and the entry fails when it moves by 0.1 ps or more with both far values doubled.
The far values are half of each edge's ramp plus a margin: 1 ns (`far_margin_ns` in
`config/grids.toml`), and 2 ns at ss_n40C_1v60 (`config/corners.toml`), where dfrtp_4's clock-to-Q
at the least slews is 909 ps and a far hold 1 ns after the clock met Q still moving (the reference
delay moved 0.109 ps on dfrtp_4 and 1.353 ps on edfxtp_1; with 2 ns it moved at most 0.05 ps on all
five cells, probe of 2026-12-23 in `reports/runs.md`). The replay takes the same far values from
the same configuration.
A stay outcome must also hold at the far values. Searches work to a 0.1 ps bracket within 12 steps to find a
bracket and 20 to close it, and a search that runs out of steps fails.

Constraint grids start at 5 by 5 transitions, geometric over the kit's range for the corner
(index_1 the constrained pin, index_2 the clock, as in "Timing abstraction of custom macros",
section 2.1). Every grid-cell centre is then characterised directly and compared with the bilinear
lookup of the table (section 2.3 of the same thesis). Where an error exceeds 5 ps, the intervals
around it are split, in at most six rounds (`refine_rounds` in `config/grids.toml`; three before
the cold run of 2026-12-23, see below). A cell is split along each axis whose own
curvature estimate is at least half the other's, and along both where its four corners were set
by more than one side state: the greatest over states creases along the line where the state that
sets it changes, and splits along one axis do not follow a diagonal crease (a model table in
`tests/test_methods.py` passes within three rounds so and misses after three without; a model
valley along a diagonal there passes in round five and a steeper one still misses in round six,
by 5.10 ps, and is left out and listed). Method b's tables are also compared with the kit's own tables
at the kit's index points, scored relative where the kit's value exceeds 20 ps in magnitude and as
absolute error over 10 ps otherwise, with a median bound of 10% because the netlists are extracted.
A table that misses either bound is left out of the library and listed on `signoff/pending` with
its measured error. The unseen-point comparison uses the worst over states at each centre, and a
state whose entry fails fails the whole table.

Delay tables are 8 by 8, and an interval is split where a cell centre is more than 4% or 1.5 ps
off linear interpolation. Each delay is that of the slowest side state, and its slew is that
state's own. The clear arc is split by the level of CLK, because Q's fall slew is a third longer
with CLK low while the two delays cross near 1.4 ns (probe of 2026-12-20), so the slowest state's
slew would jump between grid points.

| arc | timing_type, timing_sense | testbench |
|---|---|---|
| CLK to Q | rising_edge, non_unate | clear Q, then Q rises and falls on three clock edges, in every state where one input sets Q either way |
| RESET_B to Q (dfrtp_4) | clear, positive_unate, one arc for each CLK level (`when`) | Q loaded high, then RESET_B falls, with D at each level |
| GATE to Q (dlxtp_1) | rising_edge, non_unate | D moves while GATE is low, then GATE opens |
| D to Q (dlxtp_1) | combinational, positive_unate | GATE held high, D rises and falls |

## Method c

Method c starts from method b's pair (s_b, h_b) at each table entry and applies setup and hold
together. A flip-flop capturing a 1 pairs setup rise_constraint with hold fall_constraint (a high
pulse on D around the clock edge), and capturing a 0 pairs setup fall_constraint with hold
rise_constraint. The contour is the line of pairs (s, h) at which method b's criterion just holds,
and (s_b, h_b) is the corner of its asymptotes. At every entry we solve for the least passing
distance r along the 45 degree ray from the corner, to 0.1 ps, and write
(s_b + r/√2, h_b + r/√2). Setup and hold each gain the same margin r/√2 over method b's pair, and
that margin is the optimism of method b's pair at the entry. The ray length r stays in the JSON.
Because the pair is a root along one fixed ray, it moves continuously with the slews wherever the
contour does, which the knee (the point of least s + h) does not: where s + h is nearly flat along
the contour, as for dlxtp_1 capturing a 0, the knee jumps between neighbouring entries.

The search starts from a prediction out of the finished entries around it (a plane through three
neighbours, a line in log slew along a row, or the last round's table at a new grid point or
centre). Pass and fail are monotonic along the ray and the search never goes below the corner, so
a failing low end also says that the corner fails. The corner is run on its own only where the
predicted root is within 1 ps of it, and where it passes the contour has collapsed and the pair is
(s_b, h_b). One Newton step from the first run, with the slope last found, usually lands just
across the root, and Illinois closes the bracket as in method b.

Method c's start grid is the union of the index points of the two method b tables that its pair
joins. Method b's values at its own grid points and unseen centres are read from its table job,
and where method c needs (s_b, h_b) anywhere else, method b's searches run in the contour job and
count in its runs per contour. The two tables of a pair share one grid and go through the
unseen-point gate each on its own, and a split that either table asks for is made in both.

For a pin with side states the ray starts from the greatest s_b and the greatest h_b over the
states, and its root is the greatest of the states' roots along it (the envelope). The state that
set the root at the neighbouring entry is solved first, and each other state is run once at that
root plus 0.1 ps and searched only where it fails there. Each entry records the states that set
s_b, h_b and the root, because the written setup and hold crease where any of the three changes,
and a failing grid cell whose corners differ in any of them is split along both axes. Taking the
greatest setup and the greatest hold of the states' own pairs would give a pair that lies on no
contour when neither dominates, so we never do that. The latch's pair is timed from the D edge,
and Q must also keep its new value after GATE falls.

At the plotted entries (the least slews, the greatest slews and the worst pair's entry) the whole
contour is traced for the report: rays at 15, 30, 45, 60 and 75 degrees, each started from its
neighbour's root, and a natural cubic spline in the angle through s + h at the rays gives the
knee. Where the least lies on an outer ray, rays at 7.5 and 3.75 degrees (or 82.5 and 86.25) are
solved in turn, and a knee still on the last ray is reported as a bound. One more ray at the
knee's angle gives its pair. Each state's own 45 degree root from the written pair, and each
state's own contour and knee, are solved there too. The knee and its s + h against the written
pair's go into the run summary, and no knee is ever written to a library.

A contour job shares the rows and centres of each round among up to `ULHC_WORKERS` worker
processes, each with a session of its own (see Job slots below).

## Job slots

make's job slots are the one measure of parallelism, so that `make -j2` never runs more than two
ngspice processes at once. A job runs its first task on the slot that make gave it. A pool inside
the job (a contour job's worker processes, a table job's side states, the replay's `ngspice -b`
processes, the testbench tests' probe processes) reads one token from make's jobserver for every further task that it runs
at once, keeps it while tasks wait, and writes it back as soon as fewer tasks run
(`ulholdcontour/slots.py`). Outside make, or under a make without a jobserver, a pool is as large
as the setting that it is given: `ULHC_WORKERS` for a contour or table job, `--jobs` for the replay, and the
cores of the affinity mask for the tests. A count of zero, a garbled count and a jobserver that
MAKEFLAGS names but that can't be read or opened all fail the job before any run.

A pool that waits for a slot watches the jobserver as well as its running tasks, so it takes a
token as soon as an ended job or pool gives one back.

A method a or b table over several side states runs each round's states side by side, one task a
state (its grid, then its unseen centres from its own table), and each state's learnt misses,
slope and reference windows go with its task. So the table is the one that the serial run gives,
whichever process ran which state; `tests/test_methods.py` holds the two to each other, and holds
that a state which lost what it learnt would give another table.

`make test` is one make graph. Every test file is a job of its own, with its own temporary
folder, and `make pytest` adds up their results. The contours are the longest chain of the
graph, so the method b tables that they start from run first, behind a barrier, and the contours
start as soon as those are done (capturing a 0 first, because that contour is longer). The barrier
is needed because make queues a job whose prerequisites it had to build behind every job that was
ready before it. The setup tables run before the hold tables, so that on two cores a hold table
finds the far reference runs of its pair's setup table in the cache. signoff sizes its own
parallel work and not by make's slots (on two cores it ran two fault commands at once beside the
other jobs), so every signoff run comes last in the graph and runs alone.

## Speed list

`make speed` (or `.venv/bin/python -m ulholdcontour.cli speed --prior state|cycle`) runs a fixed
list on dfxtp_1 at tt_025C_1v80 from an empty cache folder of its own (`build/speed/MODE`): the
least, middle and greatest entry of the start grid for methods a and b on all four tables, and
method c's two contours at the least slews. It prints the value, search runs, transients, time
points and seconds per transient of each item, the transients by purpose (prior state, reference,
self-check, search), and how one run's time points split between the prior state, the lead-in,
the measured edge and the window after it. The counts are exact. The seconds depend on what else
the machine is doing, so a change in them is quoted only as a ratio of two lists measured in one
run. `--corner` may be given more than once, and the list then runs at each corner in turn, each
in a process of its own, and ends with seconds per transient against the first corner. Each table job also writes its transients by purpose and round into its JSON file.

## Replay

`ulholdcontour/replay.py` checks every written constraint value in a separate `ngspice -b`
process, from its own deck template (`decks/replay.sp`) and its own stimulus and measurement code,
on the netlist that signoff extracts afresh (`build/extracted`). It reads the values back from the
Liberty file. Each grid value must meet its method's criterion 1 ps beyond the value and miss it
1 ps short of it. Q is read where the characteriser reads it, a window of max(2 ns, 4 times the
reference delay) after the clock edge, or after the end of the data's last edge where that edge
comes nearer than the far value. Until 8c8eccd the replay read Q a far hold after the clock on
setup runs and without the data ramp on hold runs. At tt that made no difference, but at
ss_n40C_1v60 with 5 ns slews Q was still resolving 2 to 9 ns after the clock near method a's
limit, and 164 of 332 points of method a missed (replay of 2026-12-22 in `reports/runs.md`).
Method c's written pair is replayed along its 45 degree ray, once, from the library's
values, and each contour point of a plotted entry along its own ray. For a pin with side states a value must pass in every state 1 ps beyond and
fail in at least one state 1 ps short. Values between grid points are judged by the unseen-point
gate alone. A deck that can't run, or whose output lacks a point, fails the replay.
Each entry's far reference run plays the prior-state cycle from the DC solution, and the deck keeps
the cell's inner node voltages at the moment `ready` (by `meas ... find ... at`). The runs of that
entry's points then start from those voltages as `.ic`, with time 0 standing for `ready`, the
same idea as the characteriser's, written again in the replay's own deck and code. On the CI
build of 2026-12-21 at ed3f9d4 this took the replay of all three methods from 763 s to 416 s on
two cores, with every one of its 1,136 points held both ways.
With the characteriser it shares only `ulholdcontour/config.py` (the project settings, the kit
corner and the netlist lookup), and loading it brings in none of the characteriser's modules or
InSpice; `tests/test_replay.py` checks this in a fresh interpreter.

## Planted faults

`signoff/faults.toml` plants four faults in copies of the project, each a patch in `tests/faults`
on method a's CI library of dfxtp_1, which writes all four constraint arcs at tt. Each build
redoes only what its catching check reads.

| fault | what it plants | caught by |
|---|---|---|
| swap_rise_fall | the writer trades rise_constraint and fall_constraint on the setup arc | replay of the setup arc |
| flip_hold_sign | the writer negates every hold value | replay of the hold arc |
| setup_falling | the writer names the setup arc setup_falling | signoff's arcs check |
| feedback_length | the master latch's feedback nfet X6 at twice its length, with setup fall at (1.5, 1.5) ns characterised again | replay of the setup arc |

On our own bench the lengthened nfet moved method a's setup fall by +3.8 to +5.5 ps over the start
grid, most at (1.5, 1.5) ns, and its setup rise by under 1 ps (probe of 2026-12-20 at 2deba21), so
the fault re-characterises that setup fall entry.

## Results

`reports/summary.md` holds the figures of the CI sample, written by `make summary`, and
`reports/study.md` those of the study, written by `make study` together with
`reports/study.json`, the record of its misses that the pending guard reads in CI.
`reports/cold.md` and `reports/hot.md` hold the cold and hot corners, with their records.
`reports/runs.md` lists the runs that the documents quote.

The study's libraries are committed as samples in `lib/samples/study/METHOD/CORNER.lib`. A
corner can be built in parts, a few cells a run, so the first line inside every cell group names
the run that built it:

```
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    /* run: make cold of 2026-12-23 (tables from fa2b5e2 and 0dd6735) */
```

`make study-samples STUDY_RUN="DATE at REVISION"` puts every cell of each build library
(`build/lib/METHOD/CORNER.lib`) into its sample under the run `make STUDY_NAME of STUDY_RUN`. A
rebuilt cell keeps its place, a new one is added at the end, and the sample's other cells are kept
with their own runs. The build library's header must match the sample's apart from whitespace and
the table templates, which depend on the cells' grids and are joined by name as in a merged
library. `python -m ulholdcontour.samples runs SAMPLE` lists the cells of a sample with their
runs. The samples that were committed with one run in their first line were rewritten in this
form by `python -m ulholdcontour.samples convert`, which gave every cell that run.

The study run of 2026-12-20 at 9960a46 characterised all five cells at tt_025C_1v80 with methods a
and b (64 constraint tables, 91,372 transients) in 151 minutes on eight cores. Both signoff runs of
`signoff/study.toml` ended in SIGNOFF PASS, and the delay and slew tables were 4.77% from the kit's
at the median (signoff's reference check). Of the 64 tables, 54 met the 5 ps unseen-point bound.
The ten that missed are DE and SCE tables, where the greatest over side states creases along the
line at which the state that sets it changes, and two rounds of axis splits do not follow the
crease. Method b's tables were held to the kit at 10%, and 17 of its 27 tables that met the
unseen-point bound missed that median, from 10.0% to 29.0%. Every table that missed is left out
of its library and stands on `signoff/pending` with its figure. Methods a and b give the same
table wherever every state of a table is a stay outcome (the latch's hold, DE's setup fall and
hold rise), because Q flips as soon as either criterion fails.

Method c writes the 45 degree point of the contour since be0e9c2. On the two-core CI build of
2026-12-22 at dcc26a4 both of dfxtp_1's contours met the 5 ps unseen-point bound in their first
round, from the union of method b's grids: capturing a 1 on 8 by 8 points (worst -4.42 ps setup,
-2.02 ps hold) and capturing a 0 on 8 by 7 (+4.90 and -4.54 ps). Method b's pair is optimistic
everywhere on the grid, and no contour collapsed onto it. At the least slews, capturing a 1, method
b gives (73.3, -33.6) ps, and the written pair is (105.5, -1.4) ps, so setup and hold each gain
32.2 ps. The knee there is (79.5, 16.0) ps at 82.91 degrees, found after the rays at 82.5 and
86.25 degrees, and its s + h is 8.6 ps less than the written pair's. Capturing a 0 the written pair
is (164.4, 19.0) ps and the knee (169.5, 13.0) ps at 38.71 degrees, 0.9 ps less in s + h. The
greatest optimism is 265.8 ps at (1.5, 0.1225) ns capturing a 1 and 323.2 ps at (1.5, 1.5) ns
capturing a 0. A contour job took 243 and 297 s, and both ended 10.6 and 11.4 minutes into the run, where the
stated pair's ended 18.1 and 29.7 minutes into the run of 9435a05. They took 10.7 and 15.8 runs a contour (9.6 and 14.8 at the entries that are not plotted) with
method b's searches at method c's own entries counted in. That is still over the plan's target of
7 runs, and `signoff/pending` lists it. Every replayed point held, and a hand-written deck found
the same 45 degree root at the least slews within 0.02 ps (`tests/test_second_simulation.py`).

On 2026-12-22 `.ci/run` of 9b7a2ce, the first with method b at ss_125C_1v60 in the sample, took
33 min 44 s on two cores of an otherwise idle machine, with 588 tests, and that of ed1da37 28 min
14 s. Two-core CI is within the plan's 45 minutes. At dcc26a4 `.ci/run` took 37 min 10 s under
`taskset -c 0,1` on a fresh clone with an empty HOME, with the study's table jobs held to the
other six cores. Its timeline is in `reports/runs.md`. It had taken 54 min 41 s at 9435a05 with
the stated pair, whose contours needed a third refinement round and ended at 29.7 minutes.

The whole tt study at one revision ran on 2026-12-22 at 1adbf54 on eight cores, for all five
cells and methods a, b and c (`reports/study.md`, run log in `reports/runs.md`). The tables of
methods a and b were started from ef38434, whose code for them is the same, and the study's
checkout moved to 1adbf54 before any method c job began. Method c's contours were run by make,
target by target, beside the a and b tables, so that each could start as soon as its method b
tables were done. Every one of the 64 tables of methods a and b met the 5 ps unseen-point bound,
with the same figures as the study at c81ea5c. Method a's replay held 2,296 of 2,296 points and
method b's 950 of 950, and study-a and study-b ended in SIGNOFF PASS. Of method b's 32 tables, 19
were over the 10% kit median (10.0% to 29.0%), and they are left out of its library. The merged
libraries of all three methods are committed in `lib/samples/study`, where each cell group names
the run that made it.

All 16 of method c's contours met the bound, 15 in their first round and sdfxtp_2 SCE capturing
a 1 in its second (12 by 33 points over four states, +4.39 and +4.51 ps, after +8.33 and +9.91 ps
in the first). Capturing a 0, dlxtp_1's tables now meet the bound on 8 by 8 points (+4.74 and
+4.38 ps), where the stated pair missed by 96 ps at c81ea5c. The greatest optimism of a contour is
136.1 to 402.2 ps, and at the plotted entries the knee's s + h lies up to 30.4 ps below the
written pair's. A contour took 10.7 to 72.5 runs an entry, with method b's searches at method c's
own entries counted in. Those searches are most of the cost where the two method b tables of a
pair were refined apart and the pin has side states (sdfxtp_2 SCE, four states, 51.4 and 72.5
runs). Method c's replay held 2,143 of 2,143 points, and study-c ended in SIGNOFF PASS.
The study's constraint jobs took 248,975 transients and 79,391 cache hits.

That build is gone. For its report page dfxtp_1 was run again alone (`make study
STUDY_CELLS=sky130_fd_sc_hd__dfxtp_1` on 2026-12-23 at a28191c, 36,453 transients and 9,056 cache
hits, 4 min 49 s for the tables on four make slots), and its cell groups in all three samples
came out value for value as at 1adbf54, so `make study-samples` changed only their run comments.
The configurations of the study name all five cells, so that run's own study-a, study-b and
study-c failed on the cells it did not build; run on the composed samples
(`-D libs=lib/samples/study`) each ended in SIGNOFF PASS. The other four cells at tt_025C_1v80
are not drawn and stand on `signoff/pending` until the next study run at that corner.

## Report

The report lets a design team look at the contours and the errors rather than read tables. It is
drawn with Matplotlib's Agg backend into PNG files and Markdown pages, from figure files alone, so
it needs neither ngspice nor the build:

- `build/report/CORNER/CELL.md`, a page for each cell and corner: the contours at the plotted
  entries (method c's solved points on every ray, each side state's own contour and the envelope,
  the pairs of methods a and b, the written 45 degree pair, and the knee or its bound); a histogram
  of each method's unseen-point errors in 0.5 ps bins with both 5 ps bounds drawn; at the corners
  with a kit table, a histogram of method b's kit errors with its median marked beside the 10%
  bound, and methods a and c beside it as study figures (a 125 C page says that there is no kit
  table); the worst pair (b and c with the states that set them, a looked up at c's entry and
  marked so); each table's grid, rounds, unseen-point figures and whether it is written or left
  out; and the replay's held and missed points per table. A table left out or a contour not built is drawn as a labelled gap with its reason.
- `build/report/slack.md`: each method's slack at the union endpoints as grouped bars per corner
  and check, the reference method named, and a missing figure drawn as a labelled gap.
- `reports/report.md` (written by `make report-index` and by `make study-samples`, committed): for
  each cell, corner and method, whether it is written, left out with its miss, or not built with
  the reason, its run, the worst pair, and the count, median and worst of its unseen-point and kit
  errors; and each run's manifest (cells, corners, methods, grids, transients and cache hits,
  ngspice version, the PDK's own version string, git revision).

A figure file (`python -m ulholdcontour.figures`) is compact JSON in columns, at most 32 kB, that
names its generator and each method's run and holds the digest of each method's cell group in
the library it was drawn from. Only a study run writes `reports/figures/CORNER/CELL.json`, in the
`make study-samples` step that writes its samples and under the same run. The CI sample writes its
figure files to `build/figures/` and draws them into `build/report/ci/`. `make report` draws every
committed figure file into `build/report/` and fails on a figure file that is missing, garbled,
over 32 kB, or whose digest or run differs from its cell's group in the sample, on a sample cell
that has neither a figure file nor a `ulhc:report:CORNER/CELL` row on `signoff/pending` (a cell
not drawn, with the run that will draw it), and on a row for a cell that is drawn. It also writes
the index to `build/report/report.md` and fails when it differs from `reports/report.md`. `make
test` runs it, and fails when the run changed `reports/figures/`, `lib/samples/study/` or
`reports/report.md`.

The pages drawn today are dfxtp_1's at tt_025C_1v80, ss_n40C_1v60, ss_125C_1v60 and
ff_125C_1v95, from the re-runs of 2026-12-23 named under Results and Corners; their figure files
are 6,488 to 8,075 bytes. The CI sample's dfxtp_1 writes 7,966 bytes at tt_025C_1v80 and 1,395
at ss_125C_1v60, method b alone (the build of 2026-12-23 in `reports/runs.md`). The test of an
sdfxtp_2-shaped file (462 contour points over its side states, nine kit entries a table, each in
a bin of its own) writes 29,022 of the 32,768 bytes allowed.

## Corners

`make cold` characterises the five cells at ss_n40C_1v60 by all three methods, a cell at a time
in the order dfxtp_1, dfrtp_4, edfxtp_1, sdfxtp_2, dlxtp_1, on grids that span the kit's range at
that corner (0.01 to 5 ns) with up to six rounds of splits, replays every written value, runs
`signoff/cold.toml` for methods a and b and `signoff/cold-c.toml` for method c, and writes
`reports/cold.md` and the record `reports/cold.json`, which the pending guard reads in CI.

The run of 2026-12-23 (tables from fa2b5e2 and, after make was started again from the cache,
0dd6735, whose characterisation code is the same; `reports/runs.md`) did not fit in the plan's
time. It ran its tables for 2 h 19 min on eight make slots and was stopped then; the completed
jobs took 164,503 transients and 49,293 cache hits. What it wrote and left out:

| cell | a | b | c |
|---|---|---|---|
| dfxtp_1 | written, all four tables within the bound by round 3 | constraint tables left out: kit median 13.7%, 15.9%, 16.1%, 10.1% | written, rounds 0 and 1 |
| dlxtp_1 | written, setup fall in round 6 on 29 by 27 points | setup fall written (10.0%), three tables over the kit median (55.5%, 50.1%, 12.0%) | not built: one contour met the bound in round 2, the other was stopped in round 2 with -143.20 and +141.06 ps |
| dfrtp_4 | measured, left out | measured, left out | measured, left out |
| edfxtp_1 | D only: hold rise +5.10 ps after six rounds | D only | D only |
| sdfxtp_2 | not built | not built | not built |

dfrtp_4's delay and slew tables are 14.8% from the kit's at the median of its 868 entries in the
signoff reference check of the first cold-a run (2026-12-23), over the 10% bound, so the cell is
left out at this corner though each of its twelve constraint tables met the unseen-point bound by
round 5. edfxtp_1's four method b DE tables were stopped after rounds 3 and 4, on up to 39 by 22
points with +5.54 to +11.57 ps unseen worst, so its DE contours and method a's DE tables never ran.
sdfxtp_2 was left for last. `signoff/pending` holds all of this on the corner's row.

Six rounds were needed: dlxtp_1's setup fall_constraint passed in round 6 by methods a and b, and
dfxtp_1's hold rise_constraint by method b in round 5 (14 by 11 points, +4.06 ps). With the far
margin at 2 ns, method a's hold rise_constraint of dfxtp_1 met the bound in round 3 (13 by 10,
+4.80 ps), where the run of 2026-12-22 with a 1 ns margin stood at +16.80 ps after round 3; the far
margin is the only change to that table's decks between the two runs. Method c took 12.5 runs a
contour capturing a 1 and 18.5 capturing a 0 on dfxtp_1 (12.6 and 20.8 in the run of 2026-12-22),
and method b's pair is optimistic by up to 1,492.6 ps capturing a 1, at (5, 0.8489) ns, and
1,795.8 ps capturing a 0, at (5, 5) ns. `reports/cold.md` has every table, contour and replay
point. On the speed list of 2026-12-22 at fbccc48 a transient took 0.195 s at ss_n40C_1v60 against
0.172 s at tt_025C_1v80 (1.13 times), with 532 time points against 435.

The build of that run is gone, so dfxtp_1 was run again alone for its report page (`make cold` with
`COLD_CELLS=sky130_fd_sc_hd__dfxtp_1`, 2026-12-23 at c926d8d, 26,570 transients and 6,190 cache
hits, 22 minutes for the tables on three make slots). Its four cell groups came out value for value
as the run before wrote them, so `make study-samples` changed only their run comments, and
dlxtp_1's groups keep the run before. The signoff configurations of the corner name both cells,
so that run's own cold-a, cold-b and cold-c failed on the missing dlxtp_1 and on the netlists of
the other cells; run on the composed samples (`-D libs=lib/samples/study`, after the extraction of
all five cells) each ended in SIGNOFF PASS.

ff_n40C_1v95 is measured and left out. `make ff-reference` characterises dfxtp_1's delay, slew and
pin capacitance there, writes a library with no constraint arc, runs
`signoff run signoff/ff-reference.toml --only reference` and copies the median into
`reports/ff_n40C_1v95.reference.json`. The pending guard reads that record, and fails when it is
missing or garbled, when the ff row does not quote its median, or when the median meets the
bound. In the run of 2026-12-22 at 557a898 the median was 16.9% against the 10% bound.
`make ff-models-probe` builds the same delay tables with the older per-corner models of
libs.tech/ngspice in a build folder of its own and writes no library. Against the kit's tables at
the kit's own index points, those came within 5.98% at the median, and the combined models' tables
within 16.26%, so the kit's ff tables follow the older models.

`make hot` characterises the cells of `HOT_CELLS` (default dfxtp_1) at the corners of
`HOT_CORNERS` (default ss_125C_1v60 and ff_125C_1v95) by all three methods, a cell at a time,
replays every written value, runs `signoff/hot.toml` (ss_125C_1v60) and `signoff/hot-ff.toml`
(ff_125C_1v95) for methods a and b and their `-c` twins for method c, and writes `reports/hot.md`
and the record `reports/hot.json`, which the pending guard reads in CI. signoff judges each cell
at every corner of a configuration, so each corner has its own, naming the cells written there. A
run that adds cells to a corner whose samples hold others passes `STUDY_LIBS=lib/samples/study`
and `STUDY_RUN`: its cells go into the samples first (`make study-samples`), and signoff then signs
the samples, where every cell of the corner stands. The kit
ships no 125 C library, so the operating conditions come from `config/corners.toml`, and units,
thresholds and index ranges from the same process at -40 C (0.01 to 5 ns at ss, to 1.5 ns at ff).
A 125 C corner whose range source is missing, or has no kit library, is refused before any run.
There is no kit table to compare with, so these tables rest on the unseen-point gate, the replay
and signoff's own runs. The run of 2026-12-22 at 75af6fb (29,300 constraint transients and 6,795
cache hits, 10 minutes for the tables on six make slots) gave these tables, with the unseen worst
errors in ps.

| corner | table | a: grid, unseen | b: grid, unseen | c: grid, unseen |
|---|---|---|---|---|
| ss_125C_1v60 | setup rise | 11x8, +4.30 | 11x11, +4.15 | 13x12, -4.85 |
| ss_125C_1v60 | setup fall | 11x12, +4.20 | 11x11, +4.33 | 16x12, +4.08 |
| ss_125C_1v60 | hold rise | 11x8, -3.90 | 11x8, -3.95 | 16x12, -3.13 |
| ss_125C_1v60 | hold fall | 11x11, -4.20 | 11x11, +4.75 | 13x12, -3.83 |
| ff_125C_1v95 | setup rise | 6x6, +4.70 | 6x6, +4.88 | 8x6, +4.16 |
| ff_125C_1v95 | setup fall | 6x6, -4.70 | 6x6, -4.74 | 8x6, +3.87 |
| ff_125C_1v95 | hold rise | 6x5, -4.50 | 6x5, -4.39 | 8x6, -3.70 |
| ff_125C_1v95 | hold fall | 6x6, +4.90 | 6x6, -4.75 | 8x6, -3.97 |

`make hot` of 2026-12-23 at c926d8d, run again for the report because that build was gone, gave the
same tables value for value (28,540 transients and 7,472 cache hits, 22 minutes for the tables on
three make slots beside two other runs; hot-a, hot-b and hot-c SIGNOFF PASS); the samples at both
corners and `reports/hot.md` now come from it.

`make hot HOT_CELLS="sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1"
HOT_CORNERS=ss_125C_1v60` (2026-12-23 at a27825f, tables for 62 minutes on eight make slots) wrote
dfrtp_4 and dlxtp_1 by all three methods, each without one table: dfrtp_4's hold fall, whose
reference moved 0.101 ps with the far values doubled, and dlxtp_1's hold fall, whose far run moves
Q by 13% of the swing, so method c has no contour capturing a 1 for either. Every other table met
the 5 ps bound, and the replay held every written point. edfxtp_1 is not built: its reference
self-check fails on D's setup fall and hold rise and on DE's setup rise and hold fall tables with a
far margin of 1, 2 or 3 ns (0.101 to 0.783 ps), so the corner keeps 1 ns. The slots were busy 0.96
of the time until the last table but edfxtp_1's two DE tables ended (10:01), and 0.66 over the run
(the mean one-minute load over the eight slots, sampled every 30 s). `reports/hot.md` and
`signoff/pending` hold every figure.

For dfxtp_1 every table met the 5 ps bound and is written. Method a took 7.6 to 8.2 runs an entry and method b
4.5 to 6.5. Method c's contours took 11.5 runs capturing a 1 and 19.7 capturing a 0 at
ss_125C_1v60, and 12.4 and 17.6 at ff_125C_1v95. Method b's pair is optimistic by up to 771.1 ps
capturing a 1 (at (5, 0.432) ns) and 959.1 ps capturing a 0 (at (5, 5) ns) at ss_125C_1v60, and by
139.8 and 189.5 ps at ff_125C_1v95. The replay held 429 of 429 points of method a at ss_125C_1v60
and 138 of 138 at ff_125C_1v95, 451 and 138 of method b, and 375 and 122 of method c.
hot-a, hot-b and hot-c ended in SIGNOFF PASS. Their rebuilt, liberty, logic and arcs checks ran at
both corners (delay and slew against signoff's own ngspice runs, and each setup and hold at one grid
point), while the reference check had no kit table and reported N/A. On the speed list of
2026-12-22 at 75af6fb a transient took 0.129 s at ss_125C_1v60 and 0.130 s at ff_125C_1v95 against
0.145 s at tt_025C_1v80 in the same run (0.89 and 0.90 times).

`make kit-capture` simulates every constraint entry of dfxtp_1 in the kit's Liberty once, at the
kit's own value and index point, with method a's criterion and the other constraint held far, and
writes `reports/kit_capture.md`. It is a study figure, and no check reads it. In the run of
2026-12-22 at 1c1da32 the cell did not store the right value at 14 of 36 entries at tt_025C_1v80
(38.9%) and 13 of 36 at ss_n40C_1v60 (36.1%), most of them setup fall entries, and no hold fall
entry failed. A hand-written deck agrees with the product at one passing and one failing entry
(`tests/test_kitcapture.py`).

## Gates

The small design needs combinational cells, and the kit ships no 125 C library, so we
characterise nine kit gates ourselves: sky130_fd_sc_hd__inv_1, buf_1, nand2_1, nor2_1, xor2_1,
xnor2_1, a21oi_1, o21ai_1 and mux2_1 (`config/gates.toml`). They have no constraint, so one
library a corner, `build/lib/gates/CORNER.lib`, serves all three methods. Their netlists are
extracted like the flip-flops' and committed under `netlists/`.

The timing groups come from each gate's function, never from the kit's timing groups. For each
input, a state is a set of levels of the other inputs under which the output follows the input
(its Boolean difference is 1). The states of an input are grouped by sense into one combinational
group each, with no `when`, so o21ai_1's B1 has one negative_unate group over three states and
mux2_1's S has a positive_unate and a negative_unate group of one state each. A test derives the
groups of all nine gates and compares their related pins and senses with the kit's.

`ulhc gate --cell CELL --corner CORNER` runs one gate at one corner in one libngspice session on
`decks/delay.sp`. The related pin ramps up and then down with the other inputs at a state's
levels, and one transient gives both output edges. Each delay entry is the slowest state's, and the
transition entry is that same state's slew, as signoff expects of a group with no `when`. The
results file names the state that set every entry and keeps each state's own tables where a group
has several, so the spread that a hold path through such a gate hides can be read off. Grids are
those of the flip-flops' delay tables: 8 input transitions over the kit's range by 8 loads from
0.5 fF to the output's max_capacitance in the kit, with an interval split where linear
interpolation at a cell centre is off by more than 4% or 1.5 ps, for up to two rounds. An edge is
looked for from the start of its input ramp, because at a 5 ns ramp into a light load the output
passes its 80% point before the input reaches 50%. A run whose edge has not settled is run again
with phases twice and four times as long (nor2_1 rising into 38 fF at ss_n40C_1v60 reached only 96%
of the rail in the flip-flops' window). Pin capacitance is charge over swing, rise and fall, with
the other inputs at the first state of the pin's first group, so the output switches as in use. A
hand-written deck agrees with it within 0.004 fF on xor2_1's B, whose rise and fall differ by
0.07 fF (`tests/test_gate_capacitance_sim.py`). A corner whose kit Liberty lacks one of the gates
fails before any run.

`make gates` builds the gates at all five corners, runs `signoff/gates.toml` at tt_025C_1v80,
ss_n40C_1v60, ss_125C_1v60 and ff_125C_1v95, runs `signoff/gates-ff-reference.toml` with
`--only reference` at ff_n40C_1v95, and writes `reports/gates.md` and the record
`reports/gates.json`, which the pending guard reads. In the run of 2026-12-22 at f2a3e17 on six make
slots (5.5 minutes, 30.6 core-minutes) every group of every gate was written at every corner:

| corner | transients | job minutes | kit median of delay and slew |
|---|---|---|---|
| tt_025C_1v80 | 5,659 | 6.0 | 6.26% |
| ss_n40C_1v60 | 5,517 | 5.0 | 8.69% |
| ss_125C_1v60 | 7,319 | 6.1 | no kit table |
| ff_125C_1v95 | 5,653 | 5.3 | no kit table |
| ff_n40C_1v95 | 7,698 | 6.4 | 18.97%, left out |

signoff's gates run ended in SIGNOFF PASS, with 844 of 844 arcs items and 124 of 124 liberty items.
At ff_n40C_1v95 the gates' tables lie 18.97% from the kit's at the median of 11,900 entries (inv_1
furthest, at 25%), for the same reason as dfxtp_1's 16.9% there: the kit's ff tables follow the
older per-corner models. So that corner's gates library is characterised and measured but not
signed, and `signoff/pending` lists it with its median in a row of its own, which the pending guard
holds to `reports/ff_n40C_1v95.gates.reference.json`. A group with several states can hide a wide
spread. a21oi_1's B1 rises up to 360.8 ps faster with A1 and A2 both low than in the slowest state
at ss_n40C_1v60, and mux2_1's A0 falls up to 154.2 ps faster at ss_125C_1v60.

CI builds the gates at both of the sample's corners, tt_025C_1v80 and ss_125C_1v60, and runs
`signoff/ci-gates.toml`, which also holds `lib/samples/gates/tt_025C_1v80.lib` to the library just
built. With them, two-core CI took 39 min 1 s at 3b99649, against 33 min 1 s without them at
146848c (`reports/runs.md`).

## Small design and slack

`design/registers.v` holds 44 flip-flops: a 16-bit LFSR with a load input, an 8-bit adder from
registers to registers, and a 4-stage shift register. Stage k of the shift register takes its clock
through k chains of three buf_1, so each of its hold checks sees one chain's delay as skew. The
chain length was set once, from the first slack run, so that method a's hold slack there at
ff_125C_1v95 lies within 100 ps of zero (+21.3 ps). Yosys maps the design with `design/synth.ys`:
`dfflibmap` against a method's library and `abc` against tt_025C_1v80's gates. Every method
library that a build writes maps the design, and all those maps must give the same netlist
(`cmp` in make, and `tests/test_design.py`). Every other gates library maps it too, untimed.

`design/sta.tcl` times the netlist in OpenSTA with the gates' library and one method's library at
one corner. The clock is propagated, because an ideal clock would ignore the chains, and the clock
and data inputs have a 0.1 ns transition, inside every corner's tables. There are no wire
parasitics. Each corner's period was set once, a little above method c's worst setup path in the
first slack run: 1.80 ns at tt_025C_1v80, 3.25 ns at ss_n40C_1v60, 2.80 ns at ss_125C_1v60 and
1.40 ns at ff_125C_1v95. `ulholdcontour.slack` judges setup and hold apart. A method is complete
for a check at a corner when its library holds every arc of the cells that the design uses that
the check needs, and only complete methods get a figure. The endpoints are the union of the worst
five endpoints of every complete method, and each complete method's slack is read at those pins.
Differences are taken against method c, or against the most pessimistic complete method where
method c is not complete. OpenSTA writes each method's SDF, and a fresh OpenSTA reads it back with
no error or warning and every cell arc annotated.

`make slack` times the committed study libraries (`lib/samples/study`) with the gates built at the
four signed corners and writes `reports/slack.md` and `reports/slack.json`. In its run of
2026-12-23 at f17b4b9, with the cold samples of the cold run of 2026-12-23, the methods claimed this much more slack than method c at the union's endpoints:

| corner | setup, a | setup, b | hold, a | hold, b |
|---|---|---|---|---|
| tt_025C_1v80 | +73.0 to +79.4 ps | no figure | +58.5 to +61.5 ps | no figure |
| ss_n40C_1v60 | +161.1 to +181.8 ps | no figure | +135.1 to +139.6 ps | no figure |
| ss_125C_1v60 | +131.5 to +153.2 ps | +88.7 to +118.2 ps | +110.0 to +134.2 ps | +59.6 to +108.0 ps |
| ff_125C_1v95 | +51.8 to +56.2 ps | +38.9 to +49.7 ps | +40.9 to +48.9 ps | +28.5 to +44.0 ps |

Method b has no figure at tt_025C_1v80, because its setup tables and hold rise_constraint missed
the kit median, and none at ss_n40C_1v60, where all four of its tables missed the kit median. At
both hold corners the choice decides the verdict on the shift register: at ss_n40C_1v60 method c's
hold slack is -33.6 ps, while method a gives +105.9 ps, and at ff_125C_1v95 method c's is -21.2 ps,
while methods a and b give +21.3 and +19.6 ps. ff_n40C_1v95 has no figure, because
neither dfxtp_1 nor the gates are signed there. The gates' tables hold the slowest state of each
group, so a hold path through a21oi_1 B1, o21ai_1 B1 or mux2_1 A0 and A1 is optimistic by up to
that group's spread. The report gives each spread and names the hold paths that pass one (the
LFSR's load muxes).

CI maps the design against each library that it writes, times it at tt_025C_1v80 with methods a,
b and c and at ss_125C_1v60 with method b, writes and reads back the SDF, and fails on any mapping,
timing or SDF error.

## Timed paths

The slack figures stand on the libraries' delays along whole paths, so `ulholdcontour.paths`
rebuilds the worst setup path and the worst hold path of each timed corner at transistor level
and runs them in plain `ngspice -b`. It reads OpenSTA's full path report of the reference method
(`paths_max.txt` and `paths_min.txt` in the corner's slack folder) with its own parser, which fails
on a line that it can't read, and writes `decks/path.sp` from the mapped netlist and the
extracted cells:

- an ideal clock source with the SDC's 0.1 ns ramp, and the launch and capture flip-flops' real
  clock paths from it, the buf_1 chains and every other pin on their nets;
- the launch flip-flop, whose D is switched between a first clock edge and the launch edge so
  that Q makes the reported edge;
- each gate on the path, its side inputs tied at a state that gives the reported sense, the one
  that set the table entry nearest the path's slew and load where a group has several;
- every other pin that a path net drives, as a copy of its cell with the other inputs where that
  pin's capacitance was measured, so each net carries the load that the library gives it;
- the capture flip-flop, whose D is the path's end.

The deck measures the data arrival at the capture D and the clock arrival at the capture CLK from
the source's 50% crossing. Both must lie within 10% of OpenSTA's data arrival, and a path over it,
over 60 cells, or with a cell or sense that the deck can't set up fails the build, in CI too.
In `make slack` at c011ab6 every path was within the bound. The setup path to sum[7] through the
adder's carry chain (17 cells in the deck) came within 0.0% to 1.0% of OpenSTA's arrival at the
four corners, and the hold paths along the shift register within 1.3% to 2.7%. At three corners the
larger hold error is the capture clock's arrival, which the deck puts 8 to 13 ps ahead of OpenSTA's
through three or six buf_1, and at ss_125C_1v60 it is the data arrival, 12 ps later than OpenSTA's.
`reports/slack.md` gives each corner's two paths.
