# ulholdcontour

ulholdcontour characterises the setup and hold constraints of sky130_fd_sc_hd flip-flops from
our own ngspice runs and writes a Liberty library for each way of defining them. Setup and hold
trade against each other, so a table made by bisecting each one alone is an optimistic pair. We
compare three definitions on one cell set and show what each costs in slack at -40 C and 125 C.

| method | criterion | search |
|---|---|---|
| a | pass/fail: Q ends within 10% of the swing of the stored rail | bisection of setup with hold far, and of hold with setup far |
| b | as a, and clock-to-Q at most 1.10 times its value at far setup and hold | Illinois on the distance from the limit, bisection where an end does not settle |
| c | the contour of (setup, hold) pairs at the same 10% push-out, Liberty pair at its knee | not built yet |

The first slice is built: sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, methods a and b. Every
required part that is not built yet, and every measured miss, stands on `signoff/pending`.

## Set-up

The project needs the machine's ngspice 45 (with libngspice), OpenSTA (`sta`), Yosys, GNU make,
Python 3.13, the sky130A PDK in `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command
`signoff`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

```
make            # the main job on its default: dfxtp_1 at tt_025C_1v80, libraries in build/lib/
make test       # unit tests, the sample built afresh, signoff for methods a and b, the pending list
```

`make venv` builds `.venv` from `/usr/bin/python3.13` (InSpice 1.7 needs Python 3.12 or newer),
and both commands call it first. `.ci/run` installs what is missing and runs `make test`.

## How a table is made

Each constraint table of each method is a make job of its own, so `make -j` spreads them over the
cores. A job owns one libngspice session (through InSpice), which loads
`libs.tech/combined/sky130.lib.spice` and the cell's extracted netlist once and then runs every
transient by `alterparam`, `reset` and `tran`. A run counts only when ngspice reported no error,
reached its stop time and produced every vector that the bench reads. A run that fails is tried at
half the maximum step and then with `method=gear`; after that the table entry fails and the arc is
left out. Runs are cached in `build/cache/CELL/CORNER/JOB.jsonl` under a SHA-256 of the expanded
deck, the netlist, the models, the ngspice version and the run options.

| file | content |
|---|---|
| `decks/constraint.sp` | constraint testbench: a prior-state clock cycle, then the measured clock edge with a data pulse around it |
| `decks/delay.sp` | clock-to-Q delay and slew: three clock edges that clear Q, raise it and lower it |
| `decks/capacitance.sp` | pin capacitance by charge over swing |
| `config/cells.toml`, `config/corners.toml`, `config/grids.toml` | cells and side states, corners, grids and search limits |
| `netlists/` | C-only extracted netlists, written by `make netlists` (`signoff extract`) |
| `signoff/ci.toml` | the sign-off configuration of the CI sample |
| `signoff/pending` | every item not met or not built yet, with its reason |

Slews, delay thresholds, units and operating conditions come from the kit's Liberty header of the
corner. The reader fails on a missing or garbled attribute and never falls back to a typed-in
value. Each edge is a straight ramp over the full swing, lasting the transition divided by the
span between the slew thresholds (20% and 80%), with its mid point at the stated time. Where the
two ramps of a short data pulse overlap, the pulse follows the lower of them (the upper for a low
pulse).

The expected Q of every test follows from the kit's `next_state` for the side state. The
reference delay is measured at far setup and hold, and the entry fails when it moves by 0.1 ps or
more with both far values doubled. Searches work to a 0.1 ps bracket within 12 steps to find a
bracket and 20 to close it, and a search that runs out of steps fails.

Constraint grids start at 5 by 5 transitions, geometric over the kit's range for the corner
(index_1 the constrained pin, index_2 the clock, as in "Timing abstraction of custom macros",
section 2.1). Every grid-cell centre is then characterised directly and compared with the bilinear
lookup of the table (section 2.3 of the same thesis). Where an error exceeds 5 ps, the intervals
around it are split, at most twice. Method b's tables are also compared with the kit's own tables
at the kit's index points, scored relative where the kit's value exceeds 20 ps in magnitude and as
absolute error over 10 ps otherwise, with a median bound of 10% because the netlists are extracted.
A table that misses either bound is left out of the library and listed on `signoff/pending` with
its measured error. Delay tables are 8 by 8, and an interval is split where a cell centre is more
than 4% or 1.5 ps off linear interpolation.

## Results

`reports/summary.md` holds the figures of the last full run of the sample, written by
`make summary`, and `reports/runs.md` lists the runs that the documents quote. In the run of
2026-12-20 at 2b7e586 the delay and slew tables of dfxtp_1 were 5.35% from the kit's at the
median (signoff's reference check), and every constraint table met the 5 ps unseen-point bound.
Three of method b's four tables missed the 10% kit median (20.2%, 13.1% and 10.8%), so method b's
library carries only hold_rising fall_constraint, and the three misses stand on
`signoff/pending`.
