# Runs

Each run below is named by its date and the revision it was made from. Figures quoted
elsewhere in the project name one of these runs.

| run | what was run | where | wall time | result |
|---|---|---|---|---|
| 2026-12-20 2b7e586 | `.ci/run` on a fresh clone with an empty HOME, as for 22a8bf7; `reports/summary.md` comes from this run | `taskset -c 2,3`, two cores | 15 min 18 s | green, both signoff runs SIGNOFF PASS |
| 2026-12-20 22a8bf7 | `.ci/run` on a fresh clone with an empty HOME (pytest, the sample built afresh, signoff for methods a and b, the pending guard) | `taskset -c 0,1`, two cores | 15 min 28 s | green, both signoff runs SIGNOFF PASS |
| 2026-12-20 probe | delay and slew tables of dfxtp_1 at ff_n40C_1v95, ff_n40C_1v76, ff_n40C_1v65 and ff_n40C_1v56, judged by signoff's reference check in a configuration that was not committed | eight cores | minutes | median errors 16.9%, 17.8%, 18.5% and 19.4%, all over the 10% bound |
| 2026-12-20 probe | a method b entry of dfxtp_1's setup rise_constraint at tt_025C_1v80 with Q loaded by 0.5 fF and by 9 fF | eight cores | a minute | 73.2 and 67.2 ps at 10 ps slews, where the kit's table gives 50.8 ps |
| 2026-12-20 probe | the constraint bench at 1.5 ns data and clock slews with s = 100 ps and h = 0, where the two full ramps of the data pulse overlap | one core | seconds | the pulse tops out at 52% of the swing, PWL points in order, the run converged |
