# Runs

Each run below is named by its date and the revision it was made from. Figures quoted
elsewhere in the project name one of these runs.

| run | what was run | where | wall time | result |
|---|---|---|---|---|
| 2026-12-23 a27825f, hot | `make -k -j8 cells-ordered` of dfrtp_4, edfxtp_1 and dlxtp_1 at ss_125C_1v60 by methods a, b and c (09:37:31 to 10:39:36), then at 54c120a `make hot HOT_CELLS="sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1" HOT_CORNERS=ss_125C_1v60 STUDY_LIBS=lib/samples/study` for the extraction, the replay, the samples and figure files, hot-a, hot-b and hot-c on the samples, and hot-ff-a, hot-ff-b and hot-ff-c on dfxtp_1's ff_125C_1v95 samples; `reports/hot.md` (written from the hot corners' part of the build) and the samples and figure files of dfrtp_4 and dlxtp_1 at ss_125C_1v60 come from this run | eight make slots, nothing else running | 62 min for the tables, 4 min for the rest | dfrtp_4 and dlxtp_1 written without their hold fall tables (dfrtp_4: reference moved 0.101 ps with the far values doubled; dlxtp_1: the far run moves Q by 13% of the swing) and without the contour capturing a 1; every other table within the 5 ps bound by round 3 (method c's dlxtp_1 in round 2); replay a 638, b 649, c 425 points, none missed; every signoff run SIGNOFF PASS. edfxtp_1 not built: four of its eight tables of methods a and b failed the reference self-check, and its method b DE setup fall and hold rise tables were stopped at 10:39 after rounds 4 and 3 (26 by 30 at +5.70 ps, 22 by 28 at +13.73 ps); they ended last, and from 10:01 they alone held slots. Slot use: mean one-minute load 7.64 of 8 to 10:06 and 5.26 over the run (0.66); the shell's `time` gave 107.8 CPU minutes for make's tree, below what the load shows, and why it leaves part of the workers out was not looked into |
| 2026-12-23 hot, stopped tries | the same tables, first at 616aede with the 1 ns far margin (09:25:59, stopped after 3 minutes when edfxtp_1's reference moved 0.600 and 0.783 ps), then with 2 ns at 6df23e3 for dfxtp_1, dfrtp_4, edfxtp_1 and dlxtp_1 (09:29:14, stopped after 8 minutes at 0.101 and 0.143 ps), and a probe of edfxtp_1's D setup fall and DE setup rise reference with 3 ns in a clone of its own (0.107 ps on both); the corner keeps 1 ns, and the third try took the first's runs from the cache | eight make slots | 11 min | edfxtp_1 over the 0.1 ps self-check at 1, 2 and 3 ns |
| 2026-12-23 299f477 | `.ci/run` on a fresh clone with an empty HOME, the first with the report: the CI sample's figure files and pages, `make report` of the four committed figure files against the study samples, and the check that the run leaves reports/figures, lib/samples/study and reports/report.md as they were | `taskset -c 0,1`, nothing else running on the machine | 36 min 18 s | green: 870 tests, the replay held 189, 56 and 147 points at tt_025C_1v80 and 451 of method b at ss_125C_1v60, faults (4 of 4 caught), ci-a, ci-b, ci-c, ci-hot and ci-gates SIGNOFF PASS, the pending guard true. Timeline from the start: method b's tt tables 3.3 min, the contours 5.4 and 5.8, method b's ss_125C_1v60 tables 10.9 to 13.0, method a's tables 15.5, the libraries 26.8, the replay of method a and test_second_simulation 28.9, the slack, the CI figure files and pages 32.6, the faults 35.8, the last signoff run 36.2, `make report` 36.3 |
| 2026-12-23 a28191c, tt dfxtp_1 | `make study STUDY_CELLS=sky130_fd_sc_hd__dfxtp_1 CORNERS=tt_025C_1v80 JOBS=4` in a clone, for the report page whose build was gone, then at 8bd5772 `make study-samples STUDY_NAME=study CORNERS=tt_025C_1v80` and, after the extraction of all five cells, `signoff run signoff/study.toml -D method=a` (and b) and `signoff/study-c.toml` with `-D libs=lib/samples/study`; `reports/figures/tt_025C_1v80` and the run comments of dfxtp_1 in the tt_025C_1v80 samples come from this run | four make slots, nothing else running after its first four minutes | 4 min 49 s for the tables, 7 min in all | 36,453 constraint transients and 9,056 cache hits; the three cell groups value for value as the study at 1adbf54 wrote them; the run's own study-a, study-b and study-c SIGNOFF FAIL on liberty and rebuilt (the four cells it did not build), and on the composed samples all three SIGNOFF PASS (study-a 102 of 102 arcs items) |
| 2026-12-23 c926d8d, hot | `make hot JOBS=3` in a clone, for the report pages whose build was gone, then at a28191c `make study-samples STUDY_NAME=hot CORNERS="ss_125C_1v60 ff_125C_1v95"`; `reports/hot.md`, `reports/hot.json`, the two figure files and the run comments of dfxtp_1 in the samples at both corners come from this run | three make slots, beside the cold re-run's three and a two-slot `make test` | 22 min for the tables, 30 min 16 s in all | 28,540 constraint transients and 7,472 cache hits; every table as in the run of 2026-12-22 at 75af6fb (grids, unseen worst errors, runs per entry, greatest optimism 771.1 and 959.1 ps at ss_125C_1v60 and 139.8 and 189.5 ps at ff_125C_1v95), and the samples value for value; the replay held a 429 and 138, b 451 and 138, c 375 and 122 points; hot-a, hot-b and hot-c SIGNOFF PASS |
| 2026-12-23 c926d8d, cold dfxtp_1 | `make cold COLD_CELLS=sky130_fd_sc_hd__dfxtp_1 JOBS=3` in a clone, for the report page whose build was gone, then at a28191c `make study-samples STUDY_NAME=cold CORNERS=ss_n40C_1v60` and, after the extraction of all five cells, `signoff run signoff/cold.toml -D method=a` (and b) and `signoff/cold-c.toml` with `-D libs=lib/samples/study`; the figure file and the run comments of dfxtp_1 in the ss_n40C_1v60 samples come from this run, and `reports/cold.md` stays that of the five-cell run | three make slots, beside the hot re-run and a `make test` | 22 min for the tables, 25 min 42 s in all | 26,570 constraint transients and 6,190 cache hits; the three cell groups value for value as the cold run of 2026-12-23 wrote them; the replay held a 472 and c 435 points, and b had no constraint value to replay (all four tables over the kit median, 13.7, 15.9, 16.1 and 10.1%); the run's own cold-a, cold-b and cold-c SIGNOFF FAIL on liberty and rebuilt (dlxtp_1 and the other netlists not built), and on the composed samples all three SIGNOFF PASS |
| 2026-12-23 c926d8d, make test | `make test JOBS=2` in a clone; it stopped at the CI report, which held the study's not-drawn row of dfxtp_1 at tt_025C_1v80 against the CI sample's own page, so 8bd5772 applies those rows to the study's pages alone; then, from the same build at 8bd5772, the rest of the graph, `make pytest`, `make report`, `make summary` and `make pending` | two make slots, beside the hot and cold re-runs | 35 min to the stop, 4 min for the rest | green after the mend: 870 tests, the CI figure files 7,966 bytes at tt_025C_1v80 and 1,395 at ss_125C_1v60 (method b alone, drawn with the gaps of a and c), faults, ci-a, ci-b, ci-c, ci-hot and ci-gates SIGNOFF PASS (4 of 4 faults caught), `make report` of the committed figure files, the pending guard true |
| 2026-12-23 f17b4b9, slack | `make slack` in a fresh clone: the committed study libraries with the new cold samples, the gates at the four signed corners, the maps, OpenSTA at each corner, the SDF read back and the timed paths; `reports/slack.md` and `reports/slack.json` come from this run | four make slots on cores beside the cold run's replay | 8 min | every map gave the same netlist and every SDF read back; at ss_n40C_1v60 method a now has a hold figure: +105.9 ps on stage[1] where method c gives -33.6 ps (a - c +135.1 to +139.6 ps), setup a - c +161.1 to +181.8 ps; method b has no figure there (kit median); the other corners as in the run of 2026-12-22 at d20b963 |
| 2026-12-23 cold | `make cold` in its steps for the five cells at ss_n40C_1v60 with up to six rounds: `make -k -j8 cells-ordered` of methods a, b and c from fa2b5e2 at 02:19:43, started again from the cache at 02:43 (0dd6735, the goals of each cell in order), at 03:15 (dlxtp_1 before sdfxtp_2) and at 03:58 (without sdfxtp_2), whose characterisation code is that of fa2b5e2; edfxtp_1's four method b DE jobs stopped at 04:10 and dlxtp_1's last contour at 04:39; then at 38e6699 and 17e11df the extraction, the replay of the written libraries, cold-a, cold-b and cold-c, and `reports/cold.md`, `reports/cold.json` and the samples in `lib/samples/study` at ss_n40C_1v60 | eight make slots; until 02:54 beside 21 worker processes orphaned by the stopped starts of 01:50 and 02:07, which then were stopped | 2 h 19 min of tables, stopped; 12 min for the rest | the completed jobs took 164,503 constraint transients and 49,293 cache hits (dfxtp_1 26,940, dfrtp_4 27,270, edfxtp_1's D pin 37,613, dlxtp_1 72,680); the stopped jobs' counts were not recorded. Written: dfxtp_1 by a, b and c and dlxtp_1 by a and b. dfxtp_1: a within the 5 ps bound by round 3, b by round 5 (hold rise 14 by 11) with all four tables over the kit median (13.7, 15.9, 16.1 and 10.1%), c 12.5 and 18.5 runs a contour (round 1 and 0), greatest optimism 1,492.6 and 1,795.8 ps. dlxtp_1: setup fall by a and b in round 6 (29 by 27 and 29 by 28), b's setup rise and hold tables over the kit median (55.5, 50.1, 12.0%), its contour capturing a 1 in round 2 (23 by 26, 22.2 runs a contour), the one capturing a 0 stopped in round 2 on 33 by 42 points (-143.20 and +141.06 ps). dfrtp_4: all twelve constraint tables within the bound by round 5, left out for its delay and slew tables (14.8% from the kit's at the median of 868 entries, in a first cold-a run with dfxtp_1, dfrtp_4 and dlxtp_1 at 38e6699, which failed reference at 11.31% of 1,636). edfxtp_1: D pin built (a's hold rise +5.10 ps after six rounds on 20 by 23), DE b tables stopped after rounds 3 and 4 (up to 39 by 22, +5.54 to +11.57 ps). sdfxtp_2: two b tables started and stopped. Replay: a 1,755 of 1,755, b 812 of 812, c 435 of 435. cold-a, cold-b and cold-c SIGNOFF PASS (reference 5.97% at the median) |
| 2026-12-23 fa2b5e2 far probe | the reference delay and its self-check (far values doubled) of method b at the four corner entries of a 5 by 5 grid at ss_n40C_1v60, in the first side state, with a far margin of 1 ns and of 2 ns: dfxtp_1 D, dfrtp_4 D and dlxtp_1 D setup fall, edfxtp_1 D setup fall and DE setup rise, sdfxtp_2 SCE setup rise (a probe script on the code of bb60d1f with the far value replaced, build folder of its own) | five processes beside the first cold run's eight | about 4 min | with 1 ns the self-check failed at the least slews on dfrtp_4 (moved 0.109 ps; clock-to-Q 909.5 ps) and edfxtp_1 (1.353 ps on D, 1.098 ps on DE; clock-to-Q 632.9 ps), as the first cold run's tables had; with 2 ns every entry passed, moving at most 0.05 ps. The far margin at ss_n40C_1v60 is 2 ns from fa2b5e2 |
| 2026-12-23 8d5e1b6 and cd78b16 clear probe | dfrtp_4's clear bench at ss_n40C_1v60 in its four states at the least and greatest RESET_B slews and loads, before and after the bench waited a load-scaled phase for Q to settle before the clear | one process beside the first cold run | about 5 min | at 8d5e1b6, into 262.8 fF with a 0.01 ns ramp, Q had reached only 0.59 of the rail when the window opened, and the job failed (the first cold run's clear table); in the work tree that became cd78b16 all 16 points gave one clean edge, and the light-load delays were the same to 0.01 ps |
| 2026-12-23 695d7fc | `.ci/run` on a fresh clone with an empty HOME, the first with the timed paths: the worst setup and hold path at tt_025C_1v80 and ss_125C_1v60 rebuilt at transistor level from the timed design | `taskset -c 2,3`, beside the two-core CI run of b6207a9 on cores 0 and 1 | 39 min 30 s | green: 702 tests, the replay and all six signoff runs as at 508cb6e (4 of 4 faults caught), the four paths within the 10% bound (setup 0.2% and 1.0%, hold 1.3% and 1.1% of the path; at ss_125C_1v60 from method b's report, the only method built there), the pending guard true. Timeline from the start: the contours 6.0 min, the gates at ss_125C_1v60 done 23.9, the libraries 28.4, the replay of method a 30.3, test_second_simulation 33.7, the maps 35.1, the paths at tt_025C_1v80 35.4 and at ss_125C_1v60 35.6, the faults 39.1, the last signoff run 39.5 |
| 2026-12-22 b6207a9 | `.ci/run` on a fresh clone with an empty HOME: 508cb6e with its run log | `taskset -c 0,1`, beside the run above on cores 2 and 3 | 38 min 22 s | green: 679 tests, the replay and every signoff run as at 508cb6e |
| 2026-12-22 c011ab6, slack with timed paths | `make slack` in the checkout from an empty build folder, as at d20b963, now with the worst setup and hold path of each of the four corners rebuilt at transistor level and run in `ngspice -b`; `reports/slack.md` and `reports/slack.json` come from this run | six make slots on cores 2 to 7, beside a two-core CI run and a six-slot `make test` | 8 min 33 s | the slack figures as at d20b963, value for value. Every path within the 10% bound: setup to sum[7] 0.2%, 1.0%, 1.0% and 0.0% of the path at tt_025C_1v80, ss_n40C_1v60, ss_125C_1v60 and ff_125C_1v95 (17 cells a deck), hold to stage[2] or stage[1] 1.3%, 2.4%, 1.3% and 2.7% (6 to 9 cells); the larger hold error is the capture clock's arrival, 8 to 13 ps ahead of OpenSTA's, at three corners, and the data arrival, 12 ps later, at ss_125C_1v60 |
| 2026-12-22 508cb6e | `.ci/run` on a fresh clone with an empty HOME, the first that maps the design against every library that CI writes (methods a, b and c at tt_025C_1v80, method b at ss_125C_1v60, and the untimed map against ss_125C_1v60's gates) and times it at tt_025C_1v80 and ss_125C_1v60 with its SDF read back | `taskset -c 0,1`, with a six-slot `make test` and a `make slack` on cores 2 to 7 for part of the run | 38 min 11 s | green: 679 tests, the replay held 189, 56 and 147 points at tt_025C_1v80 and 451 of method b at ss_125C_1v60, ci-a, ci-b, ci-c, ci-hot, ci-gates and faults SIGNOFF PASS (4 of 4 caught), all four maps one netlist, slack at tt_025C_1v80 against method c (method b no figure) and at ss_125C_1v60 against method b, the only method built there, every SDF read back; the pending guard true. Timeline from the start: the contours 6.4 min, the gates at ss_125C_1v60 done 23.9, the libraries 28.0, the replay of method a 29.9, test_second_simulation 32.0, the design's maps, slack and SDF 34.2, the faults 37.8, the last signoff run 38.2 |
| 2026-12-22 d8b5273 | `.ci/run` on a fresh clone with an empty HOME: 3b99649 with the run log and summary | `taskset -c 0,1`, with a six-slot `make test` and `make slack` on cores 2 to 7 for part of the run | 39 min 22 s | green: 651 tests, the replay and every signoff run as at 3b99649 |
| 2026-12-22 d20b963, slack | `make slack` in the checkout from an empty build folder: the nine gates at the four signed corners, twelve maps of the design (each method's study library at each corner, all one netlist) and three untimed maps against the other corners' gates, OpenSTA at each corner with every method's study library in two passes, the SDF of each method and corner read back, and the report; `reports/slack.md` and `reports/slack.json` come from this run | six make slots on cores 2 to 7, beside a two-core CI run on cores 0 and 1 | 4 min 4 s | every map gave the same netlist, every SDF read back with each cell arc and each setup and hold arc of a complete method annotated. Against method c, method a claimed +73.0 to +79.4 ps of setup and +58.5 to +61.5 ps of hold slack at tt_025C_1v80, +161.1 to +179.7 ps of setup at ss_n40C_1v60, +131.5 to +153.2 and +110.0 to +134.2 ps at ss_125C_1v60 and +51.8 to +56.2 and +40.9 to +48.9 ps at ff_125C_1v95; method b +88.7 to +118.2 and +59.6 to +108.0 ps at ss_125C_1v60 and +38.9 to +49.7 and +28.5 to +44.0 ps at ff_125C_1v95, and no figure at tt_025C_1v80 or ss_n40C_1v60; method a no hold figure at ss_n40C_1v60. Method c's hold slack on the shift register at ff_125C_1v95 is -21.2 ps where a and b give +21.3 and +19.6 ps |
| 2026-12-22 first slack run | the design's first files on 3b99649: one map against method a's tt_025C_1v80 sample, OpenSTA with each method's study library at the four signed corners, chains of six buf_1 and periods of 2.0, 4.0, 4.0 and 1.5 ns | one core | seconds | method c's worst setup slack 0.234, 0.760, 1.225 and 0.146 ns, so the periods were set to 1.80, 3.25, 2.80 and 1.40 ns; method a's hold slack on the shift register at ff_125C_1v95 -177.4 ps with six buf_1 a chain, and +21.3 ps with three, which the design keeps |
| 2026-12-22 3b99649 | `.ci/run` on a fresh clone with an empty HOME, the first with the design's gates in the sample (the nine gates at tt_025C_1v80 and ss_125C_1v60 and ci-gates) | `taskset -c 0,1`, with light work (Yosys, OpenSTA and pytest runs of a few seconds) on cores 2 to 7 | 39 min 1 s | green: 651 tests, the replay held 189, 56 and 147 points at tt_025C_1v80 and 451 of method b at ss_125C_1v60, ci-a, ci-b, ci-c, ci-hot, ci-gates and faults SIGNOFF PASS (4 of 4 caught; ci-gates 422 of 422 arcs items, the reference median 6.26% at tt_025C_1v80), the committed samples rebuilt alike (the gates' among them), 13,975 constraint transients and 2,912 cache hits, and 5,659 and 7,319 gate transients; the pending guard true of this run, the four study records and both ff records; `reports/summary.md` comes from this run. Timeline from the start: method b's tt tables 3.5 min, the contours 5.6 and 6.1, method b's ss_125C_1v60 tables 10.2 to 14.1, method a's tables 14.3 to 18.0, the gates at tt_025C_1v80 16.2 to 20.3 and at ss_125C_1v60 19.1 to 24.0, the test files 24.6 to 26.9 (test_second_simulation 33.0), the libraries 27.4, the replays b, c, b at ss_125C_1v60 and a 28.2, 29.7, 34.0 and 34.9, the faults 38.5, ci-a, ci-b, ci-c, ci-hot and ci-gates 38.6 to 39.0 |
| 2026-12-22 5f91a6b | `.ci/run` on a fresh clone with an empty HOME, as above one revision earlier | `taskset -c 0,1` | stopped by make at 7 min | red: method c's two contour jobs failed at once, because the tracer still called pin_states and search_settings through a name that the move of table_jobs out of cli.py had left unimported; 3b99649 imports it and a test builds the tracer |
| 2026-12-22 f2a3e17, gates | `make gates` in a fresh clone from an empty build folder: the nine gates at all five corners (one job a gate and corner), the extraction, `signoff run signoff/gates.toml`, `signoff run signoff/gates-ff-reference.toml --only reference` and the summary; `reports/gates.md`, `reports/gates.json`, `reports/ff_n40C_1v95.gates.reference.json` and `lib/samples/gates/tt_025C_1v80.lib` come from this run | six make slots, nothing else running | 5 min 32 s (30.6 core-minutes) | every timing group of every gate written at every corner; 5,659, 5,517, 7,319, 5,653 and 7,698 transients and 6.0, 5.0, 6.1, 5.3 and 6.4 job-minutes at tt_025C_1v80, ss_n40C_1v60, ss_125C_1v60, ff_125C_1v95 and ff_n40C_1v95; gates SIGNOFF PASS (rebuilt 9 of 9, liberty 124 of 124, logic 36 of 36, reference 2 of 2 with 6.26% at tt_025C_1v80 and 8.69% at ss_n40C_1v60, arcs 844 of 844; no kit table at 125 C); gates-ff-reference SIGNOFF FAIL at 18.97% over 11,900 entries, inv_1 furthest at 25% |
| 2026-12-22 fa20cc2, gates, stopped | `make gates` as above, one revision earlier | six make slots | stopped after 31 of 45 jobs | inv_1 A and nor2_1 B at ss_125C_1v60 and a21oi_1 B1 at ff_n40C_1v95 were left out: at a 5 ns input ramp into a light load the output had passed its 80% point before the window opened 0.2 ns ahead of the input's 50% point. f2a3e17 opens the window at the start of the input ramp |
| 2026-12-22 be34f02, gates, stopped | `make gates` as above, two revisions earlier | six make slots | stopped after 13 jobs | nor2_1 and xor2_1 at ss_n40C_1v60 were left out, because the output had not settled within 1% of its rail by the end of the flip-flops' phase (nor2_1 rising into 38 fF reached 96%). fa20cc2 runs such an edge again with phases twice and four times as long |
| 2026-12-22 gates at one corner | the nine gates at tt_025C_1v80 by `make -j4 build/lib/gates/tt_025C_1v80.lib`, on the work tree that became be34f02, then `signoff run` of the nine gates at that corner in a configuration that was not committed | four make slots | 2 min 32 s (6.2 core-minutes), signoff 5 s | 5,659 transients; the signoff run passed with 211 of 211 arcs items and the reference median at 6.26% of 8,620 entries, buf_1 furthest at 10.5%. From these figures the gates entered CI at both of the sample's corners |
| 2026-12-22 9b7a2ce | `.ci/run` on a fresh clone with an empty HOME, the first with method b's dfxtp_1 at ss_125C_1v60 in the sample (its four tables, delay and capacitance, the replay and ci-hot) | `taskset -c 0,1`, nothing else running on the machine | 33 min 44 s | green: 588 tests, the replay held 189, 56 and 147 points at tt_025C_1v80 and 451 of method b at ss_125C_1v60, ci-a, ci-b, ci-c, ci-hot and faults SIGNOFF PASS (4 of 4 caught), the committed samples rebuilt alike (ci-hot's sample among them), 13,976 constraint transients and 2,915 cache hits, the pending guard true of this run, the three study records and the ff record; `reports/summary.md` comes from this run. Timeline from the start: method b's tt tables 3.5 min, the contours 5.5 and 6.0, method b's ss_125C_1v60 tables 10.2 to 14.9, the libraries 21.6, the replays b, c, b at ss_125C_1v60 and a 22.2, 23.6, 28.0 and 29.3, the faults 33.3, ci-a, ci-b, ci-c and ci-hot 33.7 |
| 2026-12-22 75af6fb, hot | `make -j6 ordered` of dfxtp_1 at ss_125C_1v60 and ff_125C_1v95 by methods a, b and c (14:19 to 14:29), then `make study STUDY_NAME=hot` for the extraction, the replay, hot-a, hot-b and hot-c and the summary (15:29 to 15:34), which `make hot` runs in one go; `reports/hot.md` and `reports/hot.json` and the samples in `lib/samples/study` at both corners come from this run, and `lib/samples/b/ss_125C_1v60.lib` is its method b library | six make slots, nothing else running | 10 min for the tables, 5 min for the rest | 29,300 constraint transients and 6,795 cache hits. All 24 tables met the 5 ps unseen-point bound (worst +4.90 ps, method a's hold fall at ff_125C_1v95), so every library holds all four constraint arcs. Greatest optimism of method b's pair 771.1 and 959.1 ps at ss_125C_1v60, 139.8 and 189.5 ps at ff_125C_1v95. The replay held a 429 and 138, b 451 and 138, c 375 and 122 points (ss, ff), none missed. hot-a, hot-b and hot-c SIGNOFF PASS (4 passed each): rebuilt, liberty, logic and arcs ran at both corners, arcs with 28 of 28 items in hot-b; reference N/A, because the kit ships no 125 C library, and lock, spec, goals and faults N/A |
| 2026-12-22 75af6fb speed, hot | `ulhc speed --corner tt_025C_1v80 --corner ss_125C_1v60 --corner ff_125C_1v95`, one process a corner, from empty caches | one core (`taskset -c 7`), after the hot run, nothing else running | a few minutes | seconds per transient 0.145 at tt_025C_1v80 (312 transients, 435 time points each), 0.129 at ss_125C_1v60 (339, 507) and 0.130 at ff_125C_1v95 (287, 431), so 0.89 and 0.90 times tt |
| 2026-12-22 ed1da37 | `.ci/run` on a fresh clone with an empty HOME, the first with the replay reading Q where the methods do, the kit capture and ff tests, and the cold record in the pending guard | `taskset -c 0,1`, nothing else running on the machine | 28 min 14 s | green: 581 tests, the replay held 189, 56 and 147 points, ci-a, ci-b, ci-c and faults SIGNOFF PASS (4 of 4 caught), 7,519 constraint transients and 1,906 cache hits, the pending guard true of this run, both study records and the ff record |
| 2026-12-22 cold | `make cold` in its steps for dfxtp_1 at ss_n40C_1v60: `make -j6 ordered` of methods a, b and c at 1ab7af4 (07:00 to 07:26), then at fbccc48 the extraction, the replay and cold-a, cold-b and cold-c; the replay of methods a and c again at 8c8eccd, and the results assembled again and `reports/cold.md` and `reports/cold.json` written at 8a7b1bb (the libraries came out byte for byte the same) | six make slots, beside two helpers' runs | 26 min for the tables, 4 min for the rest | 32,377 constraint transients and 6,656 cache hits. Every table of method c and three of method a met the 5 ps unseen-point bound; method a's hold rise (+16.80 ps) and method b's hold rise (+18.79 ps) and hold fall (+5.79 ps) missed it after three rounds, and method b's setup rise and fall missed the kit median (13.7% and 15.9%). Greatest optimism 1,492.6 ps capturing a 1 and 1,795.8 ps capturing a 0. Replay at fbccc48: method a 164 of 332 points missed, because the replay read Q later or earlier than the characteriser; at 8c8eccd, which reads Q where the methods do, 332 of 332 held. Method c 492 of 492 at both. Method b wrote no constraint value, so its replay failed with nothing to replay. cold-a, cold-b and cold-c SIGNOFF PASS (delay and slew 6.02% from the kit at the median); the samples in `lib/samples/study` at ss_n40C_1v60 come from this run |
| 2026-12-22 fbccc48 speed | `ulhc speed --corner tt_025C_1v80 --corner ss_n40C_1v60`, one process a corner, one after the other, from empty caches | one core, beside the cold corner's tables | under 5 min (ended 07:26) | seconds per transient 0.172 at tt_025C_1v80 (312 transients, 435 time points each) and 0.195 at ss_n40C_1v60 (360 transients, 532 time points), 1.13 times |
| 2026-12-22 557a898, ff reference | `make ff-reference` from an empty build folder: dfxtp_1's clock-to-Q delay and slew tables (113 transients) and pin capacitance at ff_n40C_1v95 with the combined models, the reference library with no constraint arcs, `signoff run signoff/ff-reference.toml --only reference`, and `reports/ff_n40C_1v95.reference.json` written from its report.json | one make slot, beside other jobs | 1 min 16 s | SIGNOFF FAIL at the reference check alone: 16.935% (printed 16.9%) from the kit's tables at the median of 256 entries, against the 10% bound; `reports/ff_n40C_1v95.reference.json` comes from this run |
| 2026-12-22 557a898, ff model probe | `make ff-models-probe`: the same delay tables with the older per-corner models of libs.tech/ngspice (`ULHC_MODELS=ngspice`, section ff) in build/probe/ngspice, and the median of \|ours - kit\| / \|kit\| over cell_rise, cell_fall, rise_transition and fall_transition with our tables interpolated at the kit's 196 index points; no library written. Beside it, dfxtp_1's tt_025C_1v80 delay tables with the combined models and the same median | two processes | 1 min 36 s | per-corner models 5.98% (5.52% at our 256 points), combined models 16.26% (16.93% at our points, where signoff compares, equal to signoff's 16.935% to rounding); tt_025C_1v80 with the combined models 5.03% (5.33% at our points) |
| 2026-12-22 1c1da32, kit capture | `make kit-capture`: dfxtp_1's 72 kit constraint entries at tt_025C_1v80 and ss_n40C_1v60, one run each by method a's criterion | one ngspice session at a time, beside other jobs | 46 s | 84 transients and 48 cache hits at tt, 84 and 60 at ss. 14 of 36 entries not stored at tt (38.9%) and 13 of 36 at ss (36.1%), in each case with Q at the other rail; `reports/kit_capture.md` comes from this run |
| 2026-12-22 1adbf54, study | the whole tt study (`make study` split into its steps): `make -k -j6` of method b's pair tables and the a and b libraries for all five cells (started 01:52 from ef38434, whose code for methods a and b is the same; the checkout moved to 1adbf54 by 02:40, before any method c job), method c's contours by make one target at a time on two cores from 03:43 and on six from 04:42, sdfxtp_2 SCE capturing a 1 started again from its cache with four workers at 05:15, then the replay and signoff of methods a and b by the commands of `make study`, and `ulholdcontour.summary` | eight cores, the two-core CI runs above beside it until 03:43 | a and b tables 2 h 50 min (to 04:42), 15 contours by 05:34, the last at 06:12, the method c replay and study-c by 06:29 | 64 of 64 a and b tables met the 5 ps unseen-point bound (19 of method b's over the 10% kit median, 10.0% to 29.0%); the replay held 2,296 of 2,296 points (a) and 950 of 950 (b); study-a and study-b SIGNOFF PASS (5 passed; not applicable: lock, spec, goals, faults); 15 of 16 contours met the bound in round 0, sdfxtp_2 SCE capturing a 1 missed it in round 0 (+8.33 and +9.91 ps, 11 by 17) and met it in round 1 (12 by 33, +4.39 and +4.51 ps); method c's replay held 2,143 of 2,143 points and study-c SIGNOFF PASS; 248,975 constraint transients and 79,391 cache hits; `reports/study.md` and `reports/study.json` come from this build |
| 2026-12-22 dcc26a4 | `.ci/run` on a fresh clone with an empty HOME: 512 tests, dfxtp_1 built afresh by methods a, b and c with method c's 45 degree pair (7,518 constraint transients, 1,901 cache hits), the replay, then the planted faults, ci-a, ci-b and ci-c each last and alone | `taskset -c 0,1`, with the study's table jobs held to the other six cores | 37 min 10 s | green: the replay held 189, 56 and 147 points, ci-a, ci-b, ci-c and faults SIGNOFF PASS (4 of 4 caught), the committed samples rebuilt alike, the pending guard true; `reports/summary.md` comes from this run. Timeline from the start: method b's tables 6.5 min, the capture-1 contour 10.6 (8 by 8, round 0, 243 s), the capture-0 contour 11.4 (8 by 7, round 0, 297 s), method a's tables 19.6, the libraries 24.8, the replays b, c and a 26.2, 28.6 and 30.7, the faults 36.8, ci-a, ci-b and ci-c 37.2 |
| 2026-12-22 1adbf54 | `.ci/run` on a fresh clone with an empty HOME, the first with the 45 degree pair | `taskset -c 0,1`, with the study's table jobs held to the other six cores | stopped by make at 25 min | red: the bench test of method c in every side state still asked for five rays at one entry, where only the 45 degree ray is solved now (mended in dcc26a4). Both contours were done at 11.9 and 13.2 min, with the same tables, value for value, as the run above |
| 2026-12-22 be0e9c2, sample | `make -j2` of dfxtp_1's two contours, then `make -j2 sample`, in a clone beside the study, for the committed method c sample | two make slots, beside the study's six | about 25 min | capture 1 on 8 by 8 points (unseen worst -4.42 and -2.02 ps), capture 0 on 8 by 7 (+4.90 and -4.54 ps), both in round 0 from the union of method b's grids; methods a and b gave their committed samples byte for byte. A first try of the two contours crashed at the end writing the JSON (a NumPy integer), mended before be0e9c2 |
| 2026-12-21 eaf0d01, eight cores | `.ci/run` on a fresh clone with an empty HOME, after the PWL fix | all eight cores, nothing else running | 20 min 30 s | green: 491 tests, the replay held 189, 56 and 1,011 points, ci-a, ci-b, ci-c and faults SIGNOFF PASS (4 of 4 caught), the committed samples rebuilt alike, the pending guard true; `reports/summary.md` comes from this run |
| 2026-12-21 e4e703f, contours after the study | dlxtp_1, edfxtp_1 D and dfrtp_4 contours in the stopped study's build (`make -j6` on six cores), then the first column of dlxtp_1's capture-0 contour in a probe | six cores, then one | stopped after 20 min | the capture-0 contour of dlxtp_1 crashed at its first entry, (0.01, 0.01) ns: method b's pair (31.1, -191.7) ps makes a low pulse of no width, whose last two PWL times came out one rounding step apart and were written alike at 9 significant digits, so ngspice refused the deck. PWL times are now kept 1e-15 s apart; after that the probe ran the column's five entries. The other contours were stopped unfinished |
| 2026-12-21 e4e703f, eight cores | `.ci/run` on a fresh clone with an empty HOME, the same work as the two-core run of 9435a05 below with the method c sample replaced and the two pools made one | all eight cores, nothing else running | 19 min 30 s | green: 489 tests, the replay held 189, 56 and 1,011 points, ci-a, ci-b, ci-c and faults SIGNOFF PASS (4 of 4 caught), the pending guard true |
| 2026-12-21 9435a05 | `.ci/run` on a fresh clone with an empty HOME: 489 tests, dfxtp_1 built afresh by methods a, b and c (15,440 constraint transients, 2,362 cache hits), the replay, then the planted faults, ci-a, ci-b and ci-c each last and alone | `taskset -c 0,1`, two cores, nothing else running | 54 min 41 s | red at ci-c only: its rebuilt check found the committed method c sample older than the build, which the stated pair changes, and the sample was then copied from this build. Everything else passed: the replay held 189, 56 and 1,011 points, ci-a, ci-b and faults SIGNOFF PASS (4 of 4 caught), and the pending guard was true of this build. Timeline from the start: method b's tables 5.1 min, capture-1 contour 18.1 (9 by 7, third round, +4.99 ps), capture-0 contour 29.7 (10 by 9, third round, -4.80 ps), method a's tables 33.2, libraries 39.5, replays b, a and c 40.7, 44.6 and 48.0, faults 54.2, ci-c 54.7 |
| 2026-12-21 0eb8cf0, beside the study | `.ci/run` on a fresh clone with an empty HOME | `taskset -c 0,1`, with the stopped study's jobs held to the other six cores | stopped at 32 min to free the machine for the run above | method b's four tables were done at 7.0 min (4.5 at fc80d8f), the capture-1 contour at 19.1 min and the capture-0 contour at 28.4 min (16.4), both in their third round; the contended cores ran about 1.5 times slower than at fc80d8f on the method b tables |
| 2026-12-21 3477be0 study, stopped | `make study JOBS=8` in a fresh clone. Its barrier held the contours and method a's tables back until the last method b tables were done, and from minute 47 only side-state method b tables ran, so three more makes in the same build folder (3, then 2, then 3 and 1 slots, at times more processes than cores) built method a's 24 tables of the pins whose method b tables were done, dfxtp_1's two contours and started six more. From minute 101 every study process was held to six cores while CI ran on the other two. Stopped at minute 133 | eight cores, six from minute 101 | 133 min, stopped | all 32 method b tables and 24 of method a's met the 5 ps unseen-point bound, edfxtp_1's four DE tables and sdfxtp_2's SCE tables of method b among them (11 by 17 points and 14,363 and 14,492 transients for SCE setup rise and hold rise); 113,811 transients and 13,211 cache hits for the 56 tables; 20 of method b's 32 tables over the 10% kit median (10.0% to 29.0%, the project's kit check run on the tables afterwards, no simulation); dfxtp_1's contours met the bound in the third round (9 by 7, +4.99 ps, 23.6 runs a contour; 10 by 9, -4.80 ps, 31.1); method a's SCE and DE tables, 14 contour jobs, the delay tables, the libraries, the replay and signoff not done |
| 2026-12-21 0eb8cf0 probe | From the work tree that became 0eb8cf0, which after it moved only the point where the job first reads the jobserver: `ulhc table` for sdfxtp_2 D hold_rising fall_constraint by method b with `ULHC_WORKERS=2`, in an empty build folder of its own: its two side states side by side, each round's learnt fields carried with its task | two workers beside the stopped study, eight cores loaded to about 11 | 532 s | the same grid (8 by 7), values, states that set them, per-state values and measured centres, bit for bit, as the serial job of the study run at 3477be0 (374.7 s there, on a less loaded machine). 1,620 transients and 13 cache hits against 1,170 and 445: the serial job found its pair's reference runs in the setup table's cache, and the workers ran each state's prior-state runs once more |
| 2026-12-21 f74dbc7, eight cores | `.ci/run` on a fresh clone with an empty HOME of the main that carries the run log above (the code of fc80d8f) | all eight cores, nothing else running | 13 min 50 s | green, 454 tests, the replay held 189, 56 and 891 points, ci-a, ci-b, ci-c and faults SIGNOFF PASS, the pending guard true |
| 2026-12-21 fc80d8f, eight cores | `.ci/run` on a fresh clone with an empty HOME, as the two-core run below | all eight cores, nothing else running | 15 min 51 s | green, every signoff run SIGNOFF PASS, 454 tests, 4 of 4 faults caught, the replay held 189, 56 and 891 points. Timeline from the start: venv 0.6 min, method b's tables 3.3, method a's tables 6.4, test files 5.1 to 7.8, replays a and b 8.8, capture-1 contour 8.6, capture-0 contour 11.3 (its job 8.0 min with up to four workers), replay c 12.6, faults 15.6, ci-a, ci-b and ci-c 15.9. The chain through the capture-0 contour took 12.6 of the 15.9 min and set the run's length |
| 2026-12-21 fc80d8f | `.ci/run` on a fresh clone with an empty HOME: 454 tests, dfxtp_1 built afresh by methods a, b and c (13,754 constraint transients, 2,079 cache hits), the replay, then ci-a, ci-b, ci-c and the planted faults each last and alone, the summary and the pending guard; `reports/summary.md` comes from this run | `taskset -c 0,1`, two cores, nothing else running | 35 min 39 s | green, every signoff run SIGNOFF PASS, 4 of 4 faults caught, the replay held 189, 56 and 891 points in 4, 1 and 7 decks. Timeline from the start: venv 0.5 min, method b's setup tables 2.7 and hold tables 4.5, capture-1 contour 11.6, capture-0 contour 16.4, method a's tables 21.4, test files 22.4 to 25.5, libraries 25.6, replay c 28.9, replay b 29.4, replay a 30.6, faults 35.4, ci-a, ci-b and ci-c 35.6. Two processes were running on the two cores in 384 of 426 samples (every 5 s), one in 39 (venv, the barrier, signoff's own serial steps) and three in one (a kernel worker beside two ngspice). The chain through the capture-0 contour took 19.7 min: method b's tables to 4.5 min, the contour 11.9 min, replay c 3.3 min |
| 2026-12-21 015bcfa | `.ci/run` on a fresh clone with an empty HOME: 450 tests, dfxtp_1 built afresh by methods a, b and c (13,749 constraint transients, 2,074 cache hits), the replay, ci-a, ci-b, ci-c and the planted faults, the summary and the pending guard | `taskset -c 0,1`, two cores, nothing else running but short probes | 37 min 44 s | green, every signoff run SIGNOFF PASS, 4 of 4 faults caught, the replay held 189, 56 and 891 points. Timeline from the start: venv 0.5 min, method b's setup tables 3.0 and hold tables 5.1, capture-1 contour 12.9, capture-0 contour 20.1, method a's tables 22.7, test files 23.5 to 26.9, libraries 27.0, replay c 30.3, replay a 34.4, replay b 35.9, faults 37.7. Two processes were running on the two cores in 352 of 447 samples (every 5 s) and one in 28 (venv, the barrier, the end); three ran in 67, almost all from 30 to 35 min, when signoff ran two fault commands at once beside the replays, which fc80d8f mends by running each signoff run last and alone |
| 2026-12-21 7dab7de | `.ci/run` on a fresh clone with an empty HOME, the contours behind their method b tables and every pool on make's jobserver | `taskset -c 0,1`, two cores, nothing else running but short probes | 40 min 32 s | red at its last step only: 450 tests passed, the replay held 189, 56 and 891 points, and ci-a, ci-b, ci-c and faults ended in SIGNOFF PASS, but the line that adds up the test files' results had a quoting fault (mended in 015bcfa). Timeline from the start: venv 0.6 min, method b's tables 2.9 (capture 0) and 5.9 (capture 1), capture-1 contour 14.3, capture-0 contour 19.8, method a's tables 24.6, test files 25.5 to 31.6, libraries 30.2, replay c and ci-a, ci-b, ci-c 34.8, replay a 39.4, faults 40.5. Sampled every 5 s, two processes were running on the two cores in 403 of 483 samples, one in 22 (venv, the barrier and the end) and three in 57 |
| 2026-12-21 eb21338, stopped | `.ci/run` on a fresh clone with an empty HOME, the first with every test file a make job | `taskset -c 0,1`, two cores | 9 min, stopped | after method b's four tables, make started the delay, capacitance and method a jobs but neither contour, because make comes back to a goal whose prerequisites it started only after it has started every other goal it can; mended in 7dab7de by a barrier behind the contours' method b tables |
| 2026-12-21 probe | method b on dfxtp_1 at ss_125C_1v60 (`make -j4 libs METHODS=b CORNERS=ss_125C_1v60` in the clone of the eb21338 sample below), to size the hot corner's place in CI | `taskset -c 4-7`, four cores, beside the eb21338 CI trial on cores 0 and 1 | 6 min 12 s | 1,348 s of CPU (22.5 core-minutes) for the four constraint tables, the delay and the capacitance jobs; 1,293 to 1,556 transients a table at 445 to 510 time points a transient; after the last refinement round the tables were 10x11, 9x10, 10x8 and 9x10 and missed the 5 ps unseen-point bound by -7.47 (setup rise), -11.26 (setup fall), +6.08 (hold rise) and +10.36 ps (hold fall) |
| 2026-12-21 eb21338 speed | the speed list (`ulhc speed --prior state`) of 834b09b and of the work tree that became eb21338, side by side from empty caches | one core each (4 and 5), beside the eb21338 CI trial on cores 0 and 1 | 2 min each | every value the same; 436 time points a transient against 488, 0.231 s a transient against 0.248 (a ratio of 0.93); one method b setup run at the least slews: 471 points (window after the edge 101) against 491 (121) |
| 2026-12-21 eb21338 sample | `make -j4 libs` of the work tree that became eb21338, with method c's pools on make's jobserver and every run ending a window after its last near edge; compared with the 834b09b sample below | `taskset -c 4-7`, four cores | 11 min 41 s | every grid and every value of all ten tables exactly the same; 14,062 constraint transients (14,072 before), 431 time points a transient (476 before, a ratio of 0.90); the Liberty files equal the committed samples |
| 2026-12-21 834b09b sample | `make -j4 libs` in a fresh clone of 834b09b, the reference for the comparison above | `taskset -c 4-7`, four cores | 10 min 2 s | grids a 7x6, 7x7, 7x6, 7x8; b 8x7, 7x7, 7x6, 7x8; c 8x7 and 9x8; 14,072 constraint transients at 476 time points a transient; 2,298 s of CPU. Its replay (`make -j2 JOBS=2 replay`, cores 4 and 5) took 359 s and 679 s of CPU, and its four signoff runs 294 s and 469 s of CPU |
| 2026-12-21 834b09b pytest | `pytest -n 2 --dist loadscope` at 834b09b | `taskset -c 0,1`, beside the build above | 6 min 56 s | 425 passed; 788 s of CPU; the slowest were the testbench fixtures of tests/test_benches_sim.py (263 and 126 s), the hand-written decks of tests/test_second_simulation.py (85 and 64 s) and tests/test_delay_sim.py (30 and 28 s), and 40 command-line refusals at 1.5 to 3.3 s each |
| 2026-12-21 8607b21 | `.ci/run` on a fresh clone with an empty HOME | all eight cores; its first 11 minutes beside the end of the dcec4d3 run on cores 2 and 3 | 22 min 28 s | green, ci-a, ci-b, ci-c and faults SIGNOFF PASS, the pending list true |
| 2026-12-21 dcec4d3 | `.ci/run` on a fresh clone with an empty HOME, as for 2b717d6, with method a's tables waiting for method b's; `reports/summary.md` comes from this run | `taskset -c 2,3`, two cores; its first 31 minutes beside the 2b717d6 run on cores 0 and 1, its last 11 beside the eight-core run below | 64 min 35 s | green, every signoff run SIGNOFF PASS, 4 of 4 faults caught; make still started method a's tables before the contours, so the capture-0 contour again ended late (53.6 min); the time is not a clean two-core figure |
| 2026-12-21 2b717d6 | `.ci/run` on a fresh clone with an empty HOME: 425 tests, dfxtp_1 built afresh by methods a, b and c, the replay of all three, ci-a, ci-b, ci-c and the planted faults, the summary and the pending guard, all as one parallel make graph | `taskset -c 0,1`, two cores; from its 27th minute the next run below shared the machine on cores 2 and 3 | 55 min 2 s | green, every signoff run SIGNOFF PASS, 4 of 4 faults caught, the replay held 189, 56 and 891 points; pytest ended at 14.9 min, method b's tables at 18.1, method a's at 25.1, the capture-1 contour at 32.2 and the capture-0 contour at 47.4 min (started after method a, 22 min long), the faults at 48.5 and the last replay (method c) at 55.0 min |
| 2026-12-21 2b717d6 speed | the speed list three ways side by side from empty caches: `ulhc speed --prior state`, `ulhc speed --prior cycle`, and the same entries on the code of 296a814 (a probe script, as 296a814 has no speed command) | one core each (2, 3 and 4), beside the two-core CI run on cores 0 and 1 | 2 to 3 min | seconds per transient 0.205 (state), 0.348 (cycle), 0.367 (296a814), so 0.56 of the base; time points per transient 488, 842 and 837; one method b setup run at the least slews: 491 points in 0.182 s (lead-in 53, measured edge 317, window after it 121) against 837 in 0.475 s with the cycle (prior state 384, lead-in 22, measured edge 311, window 120); search runs on this cold list a 12.7 and b 10.3 an entry (296a814: 12.7 and 9.7), method c 45 and 50 runs a contour (296a814: 37 and 49) |
| 2026-12-21 7ffbffc sample | `make -j8 sample` in a fresh clone; its libraries are the committed samples | eight cores, nothing else running | 11 min 25 s | 14,959 constraint transients; 501 time points a transient in methods a and b, 453 and 467 in method c; a and b grids as at 296a814, every common value within 0.096 ps; method c capturing a 0 within 0.224 ps on the same 9x8 grid, capturing a 1 on 8x7 (9x7 before) within 1.06 ps; of the a and b transients 75% searched, 24% were reference and self-check runs and 1.4% prior-state runs, 52% went to unseen centres |
| 2026-12-21 1e50ab0 | `.ci/run` on a fresh clone with an empty HOME, the new parallel `make test` | `taskset -c 0,1`, two cores, beside probes on other cores | 18 min, stopped | red: pytest's testbench tests failed three stay-outcome searches (edfxtp_1 DE, sdfxtp_2 SCE, dlxtp_1 hold), whose Newton step from the settled end of a bracket stalled against the other end; mended in the next two commits, with tests of both stalls |
| 2026-12-21 probe | the replay of the CI libraries of ed3f9d4 (a 189 points, b 56, c 891), before and after its points started from the reference run's node voltages | `taskset -c 0,1`, beside the testbench tests on six other cores | 763 s, then 416 s | every point held both times |
| 2026-12-21 probe | `signoff run` of ci-a, ci-b and ci-c side by side, then of faults.toml, on the build of ed3f9d4 | two cores each | 8 to 11 s each; faults 455 s | all four SIGNOFF PASS, 4 of 4 faults caught; the faults' replays (each also run on the clean copy) took most of the 455 s |
| 2026-12-21 ed3f9d4 sample | `make -j8 sample` in a fresh clone: dfxtp_1 at tt_025C_1v80 by methods a, b and c | eight cores, nothing else running | 15 min 49 s | 14,915 constraint transients (16,740 at 296a814); the grids of a and b as at 296a814 and every common value within 0.096 ps; method c's capture-1 grid 8x7 (9x7 before), values within 0.56 ps (see the closing note of issue 11 for the cause) |
| 2026-12-21 296a814 sample | `make -j4 sample` of the base revision in a fresh clone, kept as the reference for the value comparison | four cores (`taskset -c 4-7`) | 35 min | the tables of the 47b3ddd CI run again: a 7x6, 7x7, 7x6, 7x8; b 8x7, 7x7, 7x6, 7x8; c 9x7 and 9x8; 16,740 constraint transients |
| 2026-12-21 probe | the speed list's a and b entries of dfxtp_1 with the flip-flop's prior state sampled 0.5 ns after its cycle, against the clock-cycle values of the first probe below | eight cores | 5 min | every value within 0.058 ps; 430 to 575 time points a transient |
| 2026-12-21 probe | method c on sdfxtp_2 SCE (four side states), both captured values, at the least data slew and the first two clock slews of the start grid, each state's 45 degree root from the written pair, method b's pairs searched afresh | one core each | 20 min | 108 and 101 runs a contour capturing a 1, 91 and 69 capturing a 0, against the target of 38 for four states; 134 to 139 more runs a contour for the four states' method b pairs |
| 2026-12-21 probe | methods a and b on all four dfxtp_1 tables at tt_025C_1v80, at data and clock slews of (0.01, 0.01), (0.1, 0.3) and (1.5, 1.5) ns, cold searches, three ways: the prior-state clock cycle in every run at reltol 1e-6, the operating point from the cycle's end state (`.ic`) at reltol 1e-6, and the same at reltol 1e-5; on the work tree that became c84cdc7, whose searches were still those of 296a814 | four cores, beside the base build below | 6 min | `.ic` start at 1e-6: every value within 0.042 ps and every reference delay within 0.0053 ps of the clock cycle (48 values); reltol 1e-5: values up to 0.346 ps and reference delays up to 0.0525 ps away, so the tolerance stays at 1e-6 |
| 2026-12-21 probe | as above for edfxtp_1 DE setup fall (a stay outcome with a preamble, both side states) and dlxtp_1 D setup rise and hold fall (the latch), method b, clock cycle against `.ic` start | one core | 5 min | every value equal to within 0.004 ps and every reference within 0.0012 ps |
| 2026-12-21 probe | dfxtp_1 method b setup rise at the three points above, prior state by a DC solution steered with `.nodeset` to the cycle's end state | one core | a minute | 0.85 ps from the clock cycle at the least slews (73.302 against 72.457 ps); two floating stack nodes (a_592_47 and a_975_413) held 0.44 and 0.48 of the supply after the cycle and 0.007 and 0.28 in the DC solution, so `.nodeset` was dropped for `.ic` |
| 2026-12-21 6e66f13 | `.ci/run` on a fresh clone with an empty HOME: 364 tests in 9 min 52 s, dfxtp_1 built afresh with methods a, b and c (method c with four workers a job), the replay (189, 56 and 940 points held), signoff, the planted faults (4 of 4 in 398 s), the pending guard | eight cores, nothing else running | 48 min 20 s | green, ci-a, ci-b, ci-c and faults SIGNOFF PASS; method c's tables as in the 47b3ddd run (+4.32 and +4.85 ps) |
| 2026-12-20 probe | method c contours of dfxtp_1 at a data slew of 0.01 ns and nine clock slews from 0.01 to 1.5 ns, both captured values, on the work tree before a729d31 with method b's pairs searched afresh | two cores | 4 min | capturing a 1, the knee sat at the 82.5 degree limit up to 0.065 ns, then moved to 75, 70, 57 and 39 degrees and reached the 7.5 degree limit at 1.5 ns, where s + h varied by under 1 ps from 7.5 to 15 degrees; capturing a 0 it stayed between 41 and 48 degrees |
| 2026-12-20 a729d31 study, stopped | method c in a clone whose build was copied from the 9960a46 study (methods a and b): contour jobs by make with two workers each, cheapest pins first, then `make replay-check` and `signoff run signoff/study-c.toml` for the three cells whose every pin was traced; dfxtp_1's contours copied from the 47b3ddd CI build; `reports/study.md` and `reports/study.json` come from this run | six cores, beside the 47b3ddd CI run, then eight | 143 min of contours, stopped; replay 16 min 30 s on two cores | 8 of 16 pair jobs done (dfxtp_1, dfrtp_4, dlxtp_1, edfxtp_1 D); dfxtp_1 and dfrtp_4 met the unseen-point bound, dlxtp_1 missed by up to 153.09 ps and edfxtp_1 D by up to 8.39 ps; replay 1,820 of 1,820 points; study-c SIGNOFF PASS |
| 2026-12-20 47b3ddd | `.ci/run` on a fresh clone with an empty HOME: 364 tests in 15 min 23 s (the contour of every side state of the four study cells among them), dfxtp_1 built afresh with methods a, b and c (method c's two jobs 29.5 and 44.5 min, one worker each), the replay (a 189 of 189 points in 155 s, b 56 of 56 in 88 s, c 940 of 940 in 487 s), signoff, the planted faults (4 of 4 caught in 575 s), the pending guard; `reports/summary.md` comes from this run | `taskset -c 0,1`, two cores, with the method c study on the other six | 107 min 40 s | green, ci-a, ci-b, ci-c and faults SIGNOFF PASS, the pending list true of the run and of the study record |
| 2026-12-20 probe | the feedback fault's shift on our own bench, at 2deba21 in a clone: method a and b entries of dfxtp_1's setup rise and fall tables at the 5 by 5 start grid, and method a's hold tables at the least slews, on the clean and the faulted netlist | two cores | 30 min | method a setup fall +3.81 to +5.47 ps (most at 1.5 and 1.5 ns), method a setup rise +0.29 to +0.88 ps, method b setup rise +2.47 to +8.07 ps (+7.60 ps at the least slews), method b setup fall +3.52 to +4.54 ps, method a hold rise -0.10 ps and hold fall -3.61 ps |
| 2026-12-20 probe | the replay on the CI libraries of methods a and b built at 2deba21, and on three study tables at 9960a46 (dlxtp_1 setup fall rise and hold fall rise of method a, edfxtp_1 DE hold rise fall of method a, sdfxtp_2 SCD setup rise rise of method b) | two cores | 7 min | every point held: a 189 of 189 (567 transients), b 49 of 49 (147), the study tables 84, 54 and 49 of as many; the replay's reference delay was within 0.003 ps of the characteriser's at two entries |
| 2026-12-20 probe | `signoff run signoff/faults.toml` on the work tree that became a729d31, with a CI build of methods a and b | eight cores | 6 min each | first 2 of 4 caught: the sign-flip patch broke the writer's build and setup_falling fails signoff's arcs check, not its liberty check; after both were mended, 4 of 4 caught in 316 s; the feedback fault moved setup fall at 1.5 and 1.5 ns from 460.98 to 466.17 ps |
| 2026-12-20 2672e0d | `.ci/run` on a fresh clone with an empty HOME: 278 tests in 5 min 49 s (the ngspice testbench tests of the four study cells among them), dfxtp_1 built afresh with methods a and b, signoff, the pending guard; `reports/summary.md` comes from this run | `taskset -c 0,1`, two cores, nothing else running | 28 min 41 s | green, ci-a and ci-b SIGNOFF PASS, the pending list true of the run and of the study record |
| 2026-12-20 9960a46 study | `make study JOBS=8` in a fresh clone: all five cells at tt_025C_1v80 with methods a and b (64 constraint tables, 91,372 transients and 23,584 cache hits), then `signoff/study.toml` for each method; `reports/study.md` and `reports/study.json` come from this run | eight cores, nothing else running | 151 min 40 s | study-a and study-b SIGNOFF PASS, delays and slews 4.77% from the kit at the median; 10 of 64 tables over the 5 ps unseen-point bound and 17 of method b's tables over the 10% kit median, all left out and listed |
| 2026-12-20 probe | one method b entry of every table in every side state of the five cells, at data and clock slews of 1.5 and 1.5, 1.5 and 0.01, and 0.01 and 1.5 ns, on the work tree that became 9960a46 before its latch layout change | eight cores | 9 min | every entry converged but dlxtp_1 setup fall at 0.01 and 1.5 ns, whose search asked for the gate to close before it had opened; after the change that entry gave -374.7 ps (the kit's table gives -312.7 ps there) |
| 2026-12-20 probe | edfxtp_1 D setup fall reference delay with the far setup and hold at 1 to 8 times their value, at 10 ps and at 120 ps slews | one core each | a minute | spread 0.057 and 0.091 ps at the default trtol, 0.054 and 0.090 ps with a 20 ps maximum step, 0.025 and 0.017 ps with trtol 1 at 8% more time a run |
| 2026-12-20 probe | dfrtp_4 RESET_B to Q in its four side states (CLK and D at each level) at RESET_B slews of 1.31, 1.40 and 1.50 ns, after the stopped study's clear table had grown to 13 by 19 points | one core | seconds | Q's fall slew 92.6 to 102.0 ps with CLK low and 65.3 to 69.4 ps with CLK high, while the slowest delay passes from the CLK high states to the CLK low states near 1.4 ns |
| 2026-12-20 670bb8a study, stopped | `make study` at 670bb8a, first on six cores beside a CI trial, then resumed from its cache on eight cores | six, then eight cores | stopped after 24 of 64 tables | four of edfxtp_1's method a tables failed the 0.1 ps reference self-check by 0.101 to 0.108 ps, which the probe above traced to time-step noise |
| 2026-12-20 probe | dlxtp_1 setup rise reference delay (D to Q with GATE open) with the D edge 1.1 to about 7 ns after GATE opened | one core | seconds | 308.09 to 309.04 ps, growing by about 0.15 ps for each ns, so the D edge is held at a fixed time after the gate opens |
| 2026-12-20 2b7e586 | `.ci/run` on a fresh clone with an empty HOME, as for 22a8bf7 | `taskset -c 2,3`, two cores | 15 min 18 s | green, both signoff runs SIGNOFF PASS |
| 2026-12-20 22a8bf7 | `.ci/run` on a fresh clone with an empty HOME (pytest, the sample built afresh, signoff for methods a and b, the pending guard) | `taskset -c 0,1`, two cores | 15 min 28 s | green, both signoff runs SIGNOFF PASS |
| 2026-12-20 probe | delay and slew tables of dfxtp_1 at ff_n40C_1v95, ff_n40C_1v76, ff_n40C_1v65 and ff_n40C_1v56, judged by signoff's reference check in a configuration that was not committed | eight cores | minutes | median errors 16.9%, 17.8%, 18.5% and 19.4%, all over the 10% bound |
| 2026-12-20 probe | a method b entry of dfxtp_1's setup rise_constraint at tt_025C_1v80 with Q loaded by 0.5 fF and by 9 fF | eight cores | a minute | 73.2 and 67.2 ps at 10 ps slews, where the kit's table gives 50.8 ps |
| 2026-12-20 probe | the constraint bench at 1.5 ns data and clock slews with s = 100 ps and h = 0, where the two full ramps of the data pulse overlap | one core | seconds | the pulse tops out at 52% of the swing, PWL points in order, the run converged |
