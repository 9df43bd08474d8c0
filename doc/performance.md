# Performance

A leakage session costs one model load plus two `op` solves per point, one at the point's `gmin` and one at ten times that for the `gmin` check. Every point frees its plot with `destroy all`, so the cost of a point stays flat along the session. These figures are benchmarks, not tests, and nothing in CI depends on them.

## Characterisation against its floor

`bench/session_cost.sh` times a one-point and a 64-point session of a2111oi_1 at tt, three times each, and stamps every point's end marker as ngspice writes it. The model load is the one-point session less one point. The floor is that of the standby job as it stood at run D, with two cells and no capacitance sessions: six model loads plus 384 points times the cost of a point, divided by two workers. The script then runs `idle-nadir characterise` twice. Since run D the default cells have grown to six and each has capacitance sessions, so the script's floor no longer describes what `characterise` runs, and its last two rows would compare unlike things until the script is renewed. We have not run it since.

Run D: `TMPDIR=/tmp/sc bench/session_cost.sh` on 2026-12-22 at 18:27 UTC, 8 cores (`nproc`), ngspice-45, on an otherwise quiet machine.

| Quantity | Value |
|---|---:|
| session of 1 point, median of 3 | 3.43 s |
| session of 64 points, median of 3 | 3.84 s |
| model load | 3.43 s |
| one point, two solves, from the end markers | 2.03 ms |
| floor of the standby job on two workers | 10.68 s |
| `idle-nadir characterise`, first run | 14.13 s, 1.32 times the floor |
| `idle-nadir characterise`, second run | 11.96 s, 1.12 times the floor |

The floor is almost all model load, and the load of the same deck varies from run to run by more than a whole 64-point session costs on top of it (3.9 to 7.6 s for one point in the runs of that day). The points themselves add under a second. The plan's target is 1.2 times the floor, which the second run meets and the first misses. Earlier runs the same day, with a previous form of the script that built the same 64-point deck by joining two, gave 1.00 to 1.27 times the floor.

## One long session with and without `destroy all`

`bench/destroy_all.sh` renders the 3,072-point deck of mux4_1 at tt (64 states at the 48 (T, V) points of the grid), removes the `destroy all` line from a second copy, and runs both side by side, one thread each. Design review B1 describes the effect.

Run C: `bench/destroy_all.sh 5.1504 0.00213` from 17:27 to 18:17 UTC on 2026-12-22, 8 cores, ngspice-45.

| Session | Wall time | Points per second | `@@done 3072` | Peak memory |
|---|---:|---:|---|---:|
| with `destroy all` | 18.1 s | 170.2 | yes | 78 MiB |
| without `destroy all` | 2,988 s | 1.03 | yes | 295 MiB |

Without `destroy all` the cost of a point grows about linearly with the points already run, from 84 ms in the first temperature block to 1.85 s in the last. With it, a point costs 3.7 to 4.5 ms all along. The script's own floor for the first session used a2111oi_1's cost of a point (2.13 ms) and came out at 11.7 s. mux4_1 is a larger cell and measured 4.19 ms a point over the whole session, so its floor is about 5.2 + 3,072 times 4.19 ms, or 18.0 s, which the session meets.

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

The plan's budget for CI is 60 minutes. The step times below come from run G, `.ci/run` on a clean clone of main at the commit "Signoff configurations solve at gmin 1e-18 S", with an empty HOME, from 00:52 to 01:16 UTC on 2026-12-23. The unit tests ran with one ctest job per core, on 8 cores, and the simulations on the standby job's two workers.

| Step | Time | Plan's budget |
|---|---:|---:|
| packages, build and unit tests (`make test`, 244 tests) | 211 s | 8 min |
| extraction, characterisation and Liberty of the six cells from both netlists (`make standby`), 107 sessions | 448 s | 6 min |
| playback of the 72 written files, 2,336 values, 183 decks | 585 s | none set |
| `signoff run signoff/standby_plain.toml`, its two planted faults taking 65 s of it | 77 s | 15 min for the runs and 20 min for the faults |
| `signoff run signoff/standby_extracted.toml`, its planted fault taking 68 s of it | 84 s | (the same) |
| whole run | 1,405 s | 60 min |

The standby step is 1.5 minutes over its budget, and it stands in `signoff/pending` as `idle-nadir:budget:characterisation`. Loading the model library costs about 3.4 s a session, so the 107 sessions spend about 360 s of the two workers' time on loads alone. Of those sessions, 36 measure capacitance, 12 hold or force ebufn_8's output, and 23 are steps of the `gmin` ladder for points of the extracted netlists at -40 C. In this issue we made the step cheaper in three ways. The capacitance transients take a 20 ps step instead of 10 ps (`doc/capacitance.md`, section "Time step"), the 1e15 ohm shunt of the capacitance decks spares them the ladder sessions, and the pool starts the longest jobs first.

Playback costs more than the characterisation, because each of its 72 files gets decks of its own, and so one model load for each of 183 decks. The plan's table has no line for playback, and it is larger than the margin of 7 minutes. Grouping the corners of one process into one deck would halve its loads. The same pending row names it.

Each planted fault is listed in one configuration only: the two writer faults in `signoff/standby_plain.toml` and the doubled NMOS length in `signoff/standby_extracted.toml`. Each builds the tool afresh in `build/fault`, because a copied CMake tree names the original's absolute paths, and that build takes most of its minute. It then remakes only what its patch touches, the plain Liberty, mux4_1's plain Liberty or the extraction of o32ai_4. The copy carries `build/cache`, so the mux4_1 fault's playback found both of its decks in the cache (`pool: 1 jobs, 2 runs, 2 hits`), as did the clean run that signoff makes before it.

## Reading the kit's Liberty

`bench/read_liberty.sh` times our Liberty reader and OpenSTA's `read_liberty` on the same hd file of the kit, taking turns, three times each, and prints the medians. Our side is `read-liberty-bench`, which reads the file into the tree of groups and attributes, prints the counts of groups and cells, and also times the `read_liberty` call alone. OpenSTA's side is `sta -no_init -no_splash -exit` on a one-line script holding `read_liberty`, and once more on an empty script, which gives its start and exit. Before the timed runs the script checks that both readers find the same cells. Every run is a whole process, from start to exit, with the file already in the page cache.

The two sides do not do the same work. We build only the syntax tree, while OpenSTA also builds its model of the cells, pins, arcs and tables. So the comparison tells us that reading a file will not be where our checks spend their time, not that our reader would be faster at OpenSTA's task.

Runs: `bench/read_liberty.sh`, `bench/read_liberty.sh sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib` and `bench/read_liberty.sh sky130_fd_sc_hd__ff_n40C_1v95.lib`, one after the other from 21:17 to 21:18 UTC on 2026-12-22, 8 cores (`nproc`), OpenSTA 3.1.0. The load average stood at about 2.9 from other work on the machine.

| File | Size | Groups | Our process | Our `read_liberty` call | OpenSTA process | OpenSTA, empty script |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 12.8 MB | 25,874 | 0.091 s | 0.080 s | 0.524 s | 0.041 s |
| ff_n40C_1v95 | 12.9 MB | 25,876 | 0.113 s | 0.091 s | 0.404 s | 0.050 s |
| ss_n40C_1v60_ccsnoise | 67.9 MB | 87,789 | 0.354 s | 0.314 s | 1.271 s | 0.049 s |

Every figure is the median of three runs, and both readers found 428 cells in each file. The plan asks for well under a second on a 13 MB file, and we read one in under a tenth of a second. The two ccsnoise files are five times larger and take about a third of a second. The fastest and slowest of the three runs of one file differed by up to 29% for us and 37% for OpenSTA.
