# Performance

Each cell, netlist and process gets one leakage session and one capacitance session, so each step loads the model library once per cell, netlist and process. The leakage session holds and forces a three-state output too, and it retries a point that finds no operating point at the next `gmin` step without leaving the session. A session costs one model load plus two `op` solves per point, one at the point's `gmin` and one at ten times that for the `gmin` check. Every point frees its plot with `destroy all`, so the cost of a point stays flat along the session. Playback follows the same rule, with one leakage deck and one capacitance deck for each cell, netlist and process. These figures are benchmarks, not tests, and nothing in CI depends on them.

## The gmin ladder inside the session

A point whose `op` finds no solution at 1e-18 S used to be solved again in a fresh session at the next step, and each such session cost a model load. Twenty-three of the 107 sessions of the standby job were such steps, nearly all for extracted cells at -40 C. A retry in the same session is cheap, but we take it only where it gives the value of a fresh session.

We compared the two on review O2's case, a2111oi_1 from `tests/cases/extraction` at tt, -40 C and 1.95 V, where states 15, 23, 27, 30 and 31 find no operating point at 1e-18 S. Run H was a set of hand-edited copies of the session deck over all 32 states, run one after another in ngspice-45 between 04:20 and 04:45 UTC on 2026-12-23. The table gives state 15 solved at 1e-17 S, in amperes as the rows print them.

| Solve of state 15 at 1e-17 S | VPWR | VPB | VGND | VNB |
|---|---:|---:|---:|---:|
| fresh session of the point alone | 0 | -4.49918e-14 | 4.51709e-14 | 9.98035e-28 |
| retried in the session after the failed `op` | -3.46945e-18 | -4.49918e-14 | 4.51698e-14 | 9.98011e-28 |
| retried in the session after `reset` | 0 | -4.49918e-14 | 4.51709e-14 | 9.98035e-28 |

A plain retry misses six-digit agreement in VGND. The failed `op` also moves the points after it, so state 16 at 1e-18 S read -2.51535e-17 A in VPWR and 2.93061e-26 A in VNB in the old form of the session, against -6.93889e-18 A and 2.93231e-26 A in a fresh session. Every one of these differences lies far under the 1e-14 A floor of the point checks, but they are differences. After `reset`, which rebuilds the circuit from the parsed deck in about 20 ms, the retried point and the points after it printed the same six digits as fresh sessions, and so did states 23, 27, 30 and 31. `reset` drops every `alter`, the temperature and the `optran` settings, so the script sets them all again. `GminLadder.RetryInTheSessionRepeatsAFreshSession` keeps this comparison for states 15 and 16, and it fails when the `reset` is taken out of the template.

The script sees a failed `op` only where it leaves no vectors. ngspice 45 follows a failed dynamic gmin stepping with true gmin stepping, source stepping and a transient run, and any of them may print values after the message "Dynamic gmin stepping failed", which fails the point at that step in any case. The session turns the three off with `set dyngmin` and `optran 1 1 0 0 10u 0`, so no accepted value can change, and such a point is retried in the session. A point that still prints values with a convergence message, or fails a check, is solved again in a fresh session at the next step.

These runs of `build/idle-nadir standby` with a cold cache show the effect. They ran on 8 cores (`nproc`) between 04:14 and 04:57 UTC on 2026-12-23, while another worktree built and ran tests at the same time, at a load average of 2 to 4.

| Form of the sessions | Sessions | Pool | Whole command |
|---|---:|---:|---:|
| before this change, held and forced in sessions of their own, fresh ladder sessions | 107 | 386.39 s | 397 s |
| held and forced in the leakage session, retries after `reset` | 81 | 336.55 s | 346 s |
| the same, with the fallbacks after a failed dynamic gmin stepping turned off | 72 | 320.34 s | 331 s |

The store of the last run holds the same points as the first, none failed, and no stored value moved by more than 0.30 of the 1e-14 A floor times the supply. The largest relative change of a value above that floor was 0.03%, in ebufn_8 at ss, -40 C and 1.95 V, and a 3.9 fW state of o32ai_4 under the floor moved by 1.1%. 38 points were accepted at another step of the ladder than before, all extracted at -40 C.

## Both steps against their floors

`bench/session_cost.sh` measures the model load and the cost of an `op` from a one-point and a 64-point session of a2111oi_1 at tt, three times each. It then runs `idle-nadir characterise` and `idle-nadir playback`, each with a cold cache, and reads every ngspice run that each step left in its run folders. A run lasts from the write of its deck to the last write of its log, and each `op` or transient prints one "Doing analysis" line. The floor of a step is its model loads, plus its leakage `op` solves times the cost of one, plus the time past the model load of its capacitance runs, all over the two workers. The script fails when the runs that it finds differ from the model loads on the step's pool line.

Run I: `TMPDIR=/tmp/sc bench/session_cost.sh` from 05:24 to 05:35 UTC on 2026-12-23, 8 cores (`nproc`), ngspice-45, at a load average of about 2.

| Quantity | Value |
|---|---:|
| session of 1 point, median of 3 | 3.82 s |
| session of 64 points, median of 3 | 3.94 s |
| model load | 3.82 s |
| one `op` | 0.9 ms |

| Step | Leakage runs | Capacitance runs | Leakage `op` solves | Capacitance past the load | Floor | Pool | Pool over floor |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| `characterise` | 36 | 36 | 3,794 | 330.65 s | 304.64 s | 325.85 s | 1.070 |
| `playback` | 36 | 36 | 1,870 | 317.24 s | 297.07 s | 311.74 s | 1.049 |

Both steps now load the model once for each cell, netlist and process, and no point or case needed a fresh session of the ladder. Past the loads, both floors are almost all capacitance transients. Playback measures every pin again over every side state, so it cannot cost much less than the characterisation. Both pools stay within the plan's target of 1.2 times their floor. The command times of this run were 327.29 s and 311.90 s, so the Icarus Verilog truth tables and the store add only a second or two to the pool. The model load varies from run to run by more than a whole 64-point session costs on top of it (3.65 to 3.98 s for one point here), so the cost of an `op`, which comes from the difference of the two medians, is only a rough figure. At 0.9 ms it adds 1.7 s to the standby floor.

## One long session with and without `destroy all`

`bench/destroy_all.sh` renders the 3,072-point deck of mux4_1 at tt (64 states at the 48 (T, V) points of the grid), removes the `destroy all` line from a second copy, and runs both side by side, one thread each. Design review B1 describes the effect.

Run C: `bench/destroy_all.sh 5.1504 0.00213` from 17:27 to 18:17 UTC on 2026-12-22, 8 cores, ngspice-45.

| Session | Wall time | Points per second | `@@done 3072` | Peak memory |
|---|---:|---:|---|---:|
| with `destroy all` | 18.1 s | 170.2 | yes | 78 MiB |
| without `destroy all` | 2,988 s | 1.03 | yes | 295 MiB |

Without `destroy all` the cost of a point grows about linearly with the points already run, from 84 ms in the first temperature block to 1.85 s in the last. With it, a point costs 3.7 to 4.5 ms all along. The script's own floor for the first session used a2111oi_1's cost of a point (2.13 ms) and came out at 11.7 s. mux4_1 is a larger cell and measured 4.19 ms a point over the whole session, so its floor is about 5.2 + 3,072 times 4.19 ms, or 18.0 s, which the session meets.

## The model's grid in the sessions

Since the state-resolved model, every leakage session of a grid process also runs the model's 48 grid points, the 35 centres of its grid intervals and the 14 unseen points, 97 (T, V) points beside the standby and audit corners, with every state at each. Refinement then runs one more session for each cell, netlist and process whose centres missed, with the new rows and columns of its grid and their centres. Each point still solves twice, at its `gmin` and at ten times that, since the `gmin` check of each (T, V) takes the least-leaking state, which no one knows before the point has run.

Run R: `TMPDIR=/tmp/sc bench/session_cost.sh` from 22:12 to 22:48 UTC on 2026-12-23, 8 cores (`nproc`), ngspice-45, two workers, at a load average of about 2 to 3, while we built and ran a few unit tests on the same machine. The model load on this machine was 6.64 s, against 3.82 s in run I.

| Quantity | Run I, before the model | Run R |
|---|---:|---:|
| model load | 3.82 s | 6.64 s |
| leakage `op` solves of `characterise` | 3,794 | 185,736 |
| leakage run time, sum over the 36 runs | | 1,283 s |
| capacitance run time past the loads | 330.65 s | 783.47 s |
| pool of the sessions | 325.85 s | 1,173.65 s |
| whole `characterise`, with refinement | 327.29 s | 1,453.03 s |

The bench's own cost of an `op` comes from a session of a2111oi_1 at the two standby corners against a one-point session, and in run R it came out at 0.3 ms, inside the spread of the model load. With that figure the floor of the step is 658.47 s, and the pool lies at 1.78 times it. The grid sessions themselves took 5.6 ms an `op` on average, which is the sum of the leakage run times less their model loads, 1,044 s, over their 185,736 solves. The larger cells cost more, from 4.6 ms in mux4_1 at tt to 8.7 ms in o32ai_4 extracted at tt, whose grid holds more retries at -40 C. With 5.6 ms an `op` the floor is (72 times 6.64 s, plus 1,044 s of solves, plus 783 s of transients) over two workers, or 1,152 s, and the pool of 1,173.65 s lies within 1.02 times it, inside the plan's 1.2. The plan's floor of about 11 s for a session of 3,000 points assumed 2.2 ms an `op`, and mux4_1's sessions of about 6,300 points took 63 to 165 s here.

Refinement ran 18 sessions in run R, for the 18 models whose centres missed, in 271.56 s on two workers. The whole `characterise` took 1,453 s, about four times run I. Playback grew by the twelve files of `tt_085C_1v72` only, and its pool of 656.79 s lies within 1.03 times its floor. So CI now runs the simulations on four workers (section CI).

## Result cache

`bench/cache_warm.sh` removes `build/cache` and `build/store`, runs `idle-nadir characterise` once with the cold cache and once with the warm one, and checks that the two runs leave the same store, save for the time each file was written. The pool line of `characterise` gives the wall time of the job pool alone, without the Verilog truth tables and the model check that run before it.

Run E: `bench/cache_warm.sh` from 00:19 to 00:26 UTC on 2026-12-23, 8 cores (`nproc`), ngspice-45, the six default cells from both netlists at the six standby corners. The load average was 0.55 at the start, with no other simulation on the machine.

| Run | Pool line |
|---|---|
| cold | 72 jobs, 107 runs, 0 hits, 107 misses, 0 removed, 419.40 s |
| warm | 72 jobs, 107 runs, 107 hits, 0 misses, 0 removed, 1.41 s |

The warm pool took 0.34% of the cold one, against the plan's target of under 2%, and left the same store. The whole warm command took a few seconds more, mostly for the Icarus Verilog truth tables, which are not cached.

A new extraction used to change every deck of the extracted netlist, since Magic writes its capacitors in an order that changes from run to run. The extraction now writes them sorted by their nets (`ExtractionOutput.CapacitorsAreWrittenInOneOrder`). A second `build/idle-nadir standby` at 00:52 UTC, after run F below and on the same build, extracted the cells again and then hit the cache in all 107 runs. Its pool took 1.10 s and the whole command 14.2 s.

## Magic extraction

Magic is not cached, and `idle-nadir extract` prints its wall time for each cell. These figures come from run F, `build/idle-nadir standby` started at 00:31 UTC on 2026-12-23, 8 cores, two workers.

| Cell | Transistors | Capacitors | Magic |
|---|---:|---:|---:|
| sky130_fd_sc_hd__a2111oi_1 | 10 | 71 | 2.17 s |
| sky130_fd_sc_hd__o32ai_4 | 40 | 77 | 2.11 s |
| sky130_fd_sc_hd__xnor3_1 | 22 | 97 | 2.28 s |
| sky130_fd_sc_hd__fa_2 | 32 | 116 | 2.07 s |
| sky130_fd_sc_hd__mux4_1 | 26 | 177 | 2.59 s |
| sky130_fd_sc_hd__ebufn_8 | 38 | 51 | 2.44 s |

Most of that time goes into reading the kit's whole GDS, since a run that only starts Magic and reads the GDS takes about 1.9 s.

## CI

The plan's budget for CI is 60 minutes, and the table below is the plan's time table with the measured time of each step. The times come from eight runs of `.ci/run` on clean clones of main with an empty HOME, on 8 cores, with one ctest job per core and the simulations on the two workers of the job pool, four in runs Q and S. Run J ran at the commit "Session cost bench renewed for both steps; performance, review and leakage report updated", from 05:43 to 06:00 UTC on 2026-12-23, on an otherwise quiet machine. Run K ran at the commit "Time table as the plan has it, with run J; the budget row is met; N5 in the review; forced points follow their free point on the ladder", from 06:00 to 06:19 UTC. During its playback step we ran a few ngspice sessions of our own on the same machine, so its playback time is an upper bound. Run L ran at the commit "Budget row kept for the standby step with runs J and K; both runs in the time table", from 06:22 to 06:39 UTC, on an otherwise quiet machine. The three commits run the same code and differ in tests and documents only. Run N ran with the audit, at the commit "Audit documents, histogram overview, audit timing bench and four signoff runs in CI", from 08:50 to 09:11 UTC, on an otherwise quiet machine. Its standby step also measures the audit's 16 shipped corners, and its playback and `signoff run`s cover the audit's three written corners too. Run O ran with the device fits, at the commit "Fit report of a full run with its plots, the Celsius VT fault on the n_hand row, hand checks of fV and fT at one point, the bulk ratio only above the floor, and the README, review table and pending list for the device fits", from 13:13 to 13:34 UTC, on an otherwise quiet machine. Run P ran with the repairs of the fourth review, at the commit "The two uncommitted deck variants named as such in the audit's cold-corner section", from 18:04 to 18:44 UTC, on the machine of this session with no other work of ours running. Right after it, a one-point deck of one nfet_01v8 took 8.1 s from start to exit, twice, where the session cost bench above measured a model load of 3.82 s on the machine of the earlier runs, and each step of run P took about 1.5 to 2 times as long as in run O. Run Q ran with the state-resolved model, at the commit "Writer tests from the model, the L1 finding on the extracted floor, CI on four simulation workers, benches that read both pools of characterise", from 22:50 to 23:23 UTC, on the same machine with no other work of ours running. From run Q on, CI runs the job pool on four workers, since the sessions of the model's grid alone took about 20 minutes on two (section The model's grid in the sessions). Run S ran with leakage by mechanism, whose breakdown points solve every state at the standby corners and at tt, 25 C and 1.80 V once more at `reltol` 1e-6 and print every transistor's instance quantities twice, at the commit "Leakage by mechanism in the leakage report and the README, from the standby run of 01:58 to 02:05 UTC; review rows M1 and M4 name their tests", from 02:09 to 02:41 UTC on 2026-12-24, on the same machine with no other simulation of ours running.

| Step | Plan's budget | Run J | Run K | Run L | Run N | Run O | Run P | Run Q | Run S |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| packages | 3 min | 140 s with the next line (`make test`, 260 tests) | 169 s with the next line (262 tests) | 141 s with the next line (262 tests) | 179 s with the next line (333 tests) | 168 s with the next line (380 tests) | 340 s with the next line (398 tests) | 375 s with the next line (446 tests) | 332 s with the next line (506 tests) |
| build and unit tests | 5 min | (the same) | (the same) | (the same) | (the same) | (the same) | (the same) | (the same) | (the same) |
| characterisation of the CI sample, cold cache (`make standby`, with extraction and Liberty), 72 model loads | 6 min | 349 s | 374 s | 331 s | 415 s, with the audit's corners | 363 s, with the audit's corners | 613 s, with the audit's corners | 691 s on four workers, with the audit's corners, the model's grid and its refinement | 706 s on four workers, with the audit's corners, the model's grid, its refinement and the breakdown |
| playback of every written file, cold cache, 72 model loads | 6 min | 312 s (72 files, 2,336 values) | 359 s | 315 s | 339 s (96 files, 3,108 values) | 317 s (96 files, 3,108 values) | 664 s (96 files, 3,108 values) | 283 s on four workers (108 files, 3,500 values) | 287 s on four workers (108 files, 3,500 values) |
| audit of the sample's corners and the definition study | 4 min | not built yet | not built yet | not built yet | 93 s (`make audit`), 39 model loads | 87 s, 39 model loads | 166 s, 39 model loads | 86 s on four workers | 86 s on four workers |
| fits and the Monte Carlo decks | 3 min | not built yet | not built yet | not built yet | not built yet | 26 s for the fits (`make fits`, 12 sessions of 1,016 points, 12 model loads), Monte Carlo not built yet | 46 s for the fits, with the instance currents at every off point | 22 s for the fits on four workers, and 17 s for the model report and its unseen-point gate | 24 s for the fits on four workers, with the unit terms, and 7 s for the model report and its unseen-point gate |
| block standby (Yosys, OpenSTA, ngspice) | 3 min | not built yet | not built yet | not built yet | not built yet | not built yet | not built yet | not built yet | not built yet |
| four `signoff run`s without faults | 6 min | two built, 35 s | two built, 38 s | two built, 31 s | four, 49 s | four, 50 s | four, 102 s | four, 84 s | four, 86 s |
| five planted faults | 10 min | three built, 167 s | three built, 185 s | three built, 175 s | three built, 178 s | four built, 206 s | four built, 456 s | four built, 390 s | four built, 406 s |
| margin | 14 min | | | | | | | | |
| whole run | 60 min | 1,003 s | 1,125 s | 993 s | 1,253 s | 1,217 s | 2,387 s | 1,948 s | 1,934 s |

The signoff lines are the two `signoff run`s less their faults. In run J, `signoff/standby_plain.toml` took 117 s, its two planted faults 98 s of it, and `signoff/standby_extracted.toml` 85 s, its planted fault 69 s of it. In run K the same took 134 s with 113 s of faults and 89 s with 72 s, and in run L 117 s with 104 s and 89 s with 71 s. In run N they took 109 s with 96 s and 98 s with 82 s, and `signoff/audit_plain.toml` and `signoff/audit_extracted.toml` took 10 s each. In run O `signoff/standby_plain.toml` took 130 s with 119 s of faults, the Celsius fault of the device fits now among them, and `signoff/standby_extracted.toml` 104 s with 87 s, and the two audit configurations 10 s and 12 s. In run P `signoff/standby_plain.toml` took 296 s with 265 s of faults and `signoff/standby_extracted.toml` 223 s with 191 s, and the two audit configurations 16 s and 23 s. In run Q, where both standby configurations also judge `tt_085C_1v72`, they took 251 s with 226 s of faults and 190 s with 164 s, and the two audit configurations 15 s and 18 s. In run S they took 251 s with 229 s of faults and 207 s with 177 s, and the two audit configurations 17 s each.

Before this change, run G (`.ci/run` on a clean clone of main at the commit "Signoff configurations solve at gmin 1e-18 S", from 00:52 to 01:16 UTC on 2026-12-23) loaded the model 107 times in the standby step, which took 448 s, and 183 times in playback, which took 585 s. Its `signoff run`s took about 1.5 minutes each with their faults. Each step now loads the model once for each cell, netlist and process, 36 leakage and 36 capacitance sessions, and in all three runs no point or case needed a fresh session of the ladder.

The standby step met its 6 minutes in runs J and L, with 11 s and 29 s to spare, and missed them in run K by 14 s, although all three ran the same 72 sessions. The sum of the ngspice run times of run K's standby step was 719 s, and its pool took 362 s, so the two workers were busy all along and the sessions themselves ran about 7% slower than in run J and 13% slower than in run L. The pool stays within 1.07 times its floor (run I above), and past the model loads that floor is almost all capacitance transients, so the step cannot get much cheaper without fewer or cheaper transients. It stays in `signoff/pending` as `idle-nadir:budget:characterisation` with the three figures, since it does not meet its budget in every run.

In run N the standby step took 415 s, since its sessions also measure the audit's 16 shipped corners and its capacitance sessions two more written corners. The plan gives the audit's measurement 4 minutes of its own, in sessions batched per process. Here the audit's points ride in the standby sessions, and about 73 s of the standby step is theirs (run M in the next section), so the standby step less that share took about 342 s, and the audit with that share took about 166 s. The two together took 508 s against their 10 minutes.

Each planted fault is listed in one configuration only: the two writer faults in `signoff/standby_plain.toml` and the doubled NMOS length in `signoff/standby_extracted.toml`. Each builds the tool afresh in `build/fault`, because a copied CMake tree names the original's absolute paths, and that build takes most of its minute. It then remakes only what its patch touches, the plain Liberty, mux4_1's plain Liberty or the extraction of o32ai_4. The copy carries `build/cache`, so the mux4_1 fault's playback found both of its decks in the cache (`pool: 1 jobs, 2 runs, 2 hits`), as did the clean run that signoff makes before it.

## The audit

The audit adds two kinds of work. Its 16 shipped corners join the leakage sessions of the standby job, whose capacitance sessions also measure the two written audit corners that are not standby corners (tt_025C_1v80 and ss_n40C_1v60, since ff_n40C_1v95 is both). The audit step itself reads the 18 shipped files and runs the definition study, one leakage session for each cell, netlist and process at ngspice's default `gmin` and one n-well diode deck for each process, 39 model loads in all.

Run M: `make all` with an empty `build/cache` and `build/store`, then `bench/audit_time.sh`, from 08:35 to 08:46 UTC on 2026-12-23, 8 cores (`nproc`), two workers, on an otherwise quiet machine.

| Step | Model loads | Pool | Whole command |
|---|---:|---:|---:|
| `idle-nadir standby`, with the audit's corners in its sessions | 72 | 398.78 s | 8 min 34 s for `make all` with the audit |
| `idle-nadir audit` in `make all`, empty cache | 39 | 95.65 s | 101.5 s |
| `idle-nadir audit` in `bench/audit_time.sh`, empty cache | 39 | | 104.13 s |
| the same, warm cache | 0 | 0.49 s | 7.12 s |

Before the audit's corners joined them, the standby pool took 325.85 s (run I), so the audit's points and capacitance transients add about 73 s to it. The warm audit spends its 7 s reading the shipped files, running the Icarus Verilog truth tables and gnuplot, and writing its files, none of which is cached.

## Reading the kit's Liberty

`bench/read_liberty.sh` times our Liberty reader and OpenSTA's `read_liberty` on the same hd file of the kit, taking turns, three times each, and prints the medians. Our side is `read-liberty-bench`, which reads the file into the tree of groups and attributes, prints the counts of groups and cells, and also times the `read_liberty` call alone. OpenSTA's side is `sta -no_init -no_splash -exit` on a one-line script holding `read_liberty`, and once more on an empty script, which gives its start and exit. Before the timed runs the script checks that both readers find the same cells. Every run is a whole process, from start to exit, with the file already in the page cache.

The two sides do not do the same work. We build only the syntax tree, while OpenSTA also builds its model of the cells, pins, arcs and tables. So the comparison tells us that reading a file will not be where our checks spend their time, not that our reader would be faster at OpenSTA's task.

Runs: `bench/read_liberty.sh`, `bench/read_liberty.sh sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib` and `bench/read_liberty.sh sky130_fd_sc_hd__ff_n40C_1v95.lib`, one after the other from 21:17 to 21:18 UTC on 2026-12-22, 8 cores (`nproc`), OpenSTA 3.1.0. The load average stood at about 2.9 from other work on the machine.

| File | Size | Groups | Our process | Our `read_liberty` call | OpenSTA process | OpenSTA, empty script |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 12.8 MB | 25,874 | 0.091 s | 0.080 s | 0.524 s | 0.041 s |
| ff_n40C_1v95 | 12.9 MB | 25,876 | 0.113 s | 0.091 s | 0.404 s | 0.050 s |
| ss_n40C_1v60_ccsnoise | 67.9 MB | 87,789 | 0.354 s | 0.314 s | 1.271 s | 0.049 s |

Every figure is the median of three runs, and both readers found 428 cells in each file. The plan asks for well under a second on a 13 MB file, and we read one in under a tenth of a second. The two ccsnoise files are five times larger and take about a third of a second. The fastest and slowest of the three runs of one file differed by up to 29% for us and 37% for OpenSTA.
