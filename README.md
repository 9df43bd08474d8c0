# Idle-Nadir

Idle-Nadir measures the state-dependent leakage of sky130_fd_sc_hd cells in ngspice and writes it as Liberty for two standby corners, hot (125 C at 1.60 V) and cold (-40 C at 1.95 V), at the tt, ss and ff sections of the kit's model library. It also audits the leakage that the kit ships in its own Liberty files at all 16 of their corners, and writes corrected Liberty at three of them. Boards that sit in standby for years spend their power budget on leakage, so every value we write comes from our own ngspice runs with the kit's own device models. No value is copied from a shipped Liberty file. The method follows the subthreshold separation model of Helms, Ehmen and Nebel, "Analysis and Modeling of Subthreshold Leakage of RT-Components under PTV and State Variation" (ISLPED 2006, sections 4 and 5).

## Running it

On a fresh machine, from the project's root, two commands do all of the set-up and the work.

| Command | What it does |
|---|---|
| `make all` | the main job: installs the Debian packages, builds, runs `make standby`, `make model`, `make audit` and `make fits` |
| `make standby` | extracts the default cells from the kit's layout, characterises them from both netlists at the six standby corners, the audit's 16 shipped corners and the model's grid, refines the model, and writes the standby Liberty and the model's corner `tt_085C_1v72` under `build/lib/NETLIST/CORNER/CELL.lib`, NETLIST being `plain` or `extracted` |
| `make model` | writes the model report under `build/model` and fails where a model misses its bound at the unseen points |
| `make audit` | compares the kit's shipped leakage with the store, writes the findings under `build/audit` and the corrected Liberty of three shipped corners under `build/lib` |
| `make fits` | runs one transistor of each hd flavour over the fit grid, fits the separation model and writes the fit report under `build/fits` |
| `make test` | installs the Debian packages, builds, and runs the unit tests with ctest, one test process per core, each test in its own folder under `build/test-runs/` |

The audit and the model report read the store that the standby job leaves, so `make model` and `make audit` run after `make standby`. The simulations run on two workers of the job pool, the plan's count, and `WORKERS=4` gives `make standby`, `make audit` and `make fits` four. CI runs them on four, since the sessions of the model's grid take about 20 minutes on two on this machine. `make fits` needs neither. Both expect ngspice, Icarus Verilog (`iverilog`, `vvp`) and Magic on PATH for our own runs, OpenSTA (`sta`) and Yosys for signoff, and `PDK_ROOT` holding the sky130A kit. `scripts/install-packages` checks for them and fails when one is missing.

## How a cell is measured

Every cell is measured from two netlists: the kit's plain netlist, included as it is, and our own extraction of the kit's layout (below). Decks connect the cell by port name, and states are numbered in the plain netlist's port order for both, so a state means the same in each. For each cell, netlist and process, `idle-nadir` renders one ngspice session from `templates/leakage.sp`. The session loads the kit's combined model library once and loops over every standby (T, V) point, every (T, V) point of the audit's shipped corners of that process, every point of the model's grid with the centres of its intervals and the unseen points (below), and every input state with `alter` and `op`. Each point prints a start marker, one row with the state, T, V and the current of every supply and input source, a second row solved at ten times `gmin`, and an end marker. Then the point frees its plot with `destroy all`. ngspice runs under `stdbuf -oL -eL` with its output and error merged into one stream, one thread per run, and two workers run the sessions, each in its own folder under `build/runs/`.

Each row gives an output's level as whole millivolts and the rest, because `echo` prints six digits and the level that the store records for a forced point needs more. The parser expects exactly the planned rows in the planned order. Every other line must match a known pattern in `config/ngspice_messages.toml`. A convergence message fails the point it lies in, and any other line fails the session. A point is accepted when it printed no convergence message, its supply currents sum to zero within 1% of the largest or 1e-14 A, and no input source carries more than that. A point whose `op` finds no operating point is solved again in the same session at `gmin` 1e-17, 1e-16 and then 1e-15 S. Such an `op` fails its point at that step in any case, since it prints "Dynamic gmin stepping failed". The deck turns off what ngspice would try next, true gmin stepping (`set dyngmin`), source stepping and the transient fallback (`optran 1 1 0 0 10u 0`), so that the `op` stops there and leaves no vectors, and the script tells that from a probe of `i(VVPWR)`. Before a retry, and before the next point after any failed `op`, the script rebuilds the circuit with `reset` and sets the temperature and every source again, because a failed `op` leaves the solver in a state that moves later solutions in their fifth digit. `GminLadder.RetryInTheSessionRepeatsAFreshSession` shows on review O2's case that a retry made this way prints the same six digits as a fresh session. A point that converged but printed a convergence message, or fails a check, is solved again in a fresh session at the next step. A point that fails every step fails its cell and corner by name, and that corner is not written. The least-leaking state of each corner must also move by no more than 1% or 0.1 pA (times the supply) per step of `gmin`, estimated from its solve at ten times `gmin`.

A cell whose output floats in some states, by the kit's Verilog model, holds and forces that output in the same session, after its free points. A source `VHOLD` reaches the output through a switch resistor `RHOLD`, 1e30 ohm while the output is free and 10 ohm while it is held. The session holds the output in each disabled state at 0 V and then at the VPWR voltage, and that source counts as a supply in the current sum and in the power. Then it forces the output to the level it floated at, which the free points stored in a vector, so that the level never passes through printed text. The 10 ohm drop is 34 nV at the largest held current, 3.4 nA, and a smaller resistor would cost resolution, since the source current is only resolved to about the supply times 2e-16 over `RHOLD`. A disabled state is written with the larger held value, since on a bus another driver holds the wire at a rail. It is accepted when its floating value lies no higher than either held value within 1e-14 A times the supply, and the forcing source draws under 1e-14 A. Where the free point converged only at a larger `gmin` than the forced one, the forced solve gives the floating value, since the output sits at the same level there and carries less of the junction shunts. ebufn_8 extracted at ss, -40 C and 1.60 V needs this: its free point of state 01 converges only at 1e-15 S and reads 7% above the held value, while the forced solve at 1e-18 S lies within the floor of it.

Beside each leakage session runs a capacitance session from `templates/capacitance.sp`. It measures every input over every side state of the other inputs, and a three-state output with its driver off, as the charge over swing on a 2 ns ramp, and `doc/capacitance.md` describes it. A measurement that does not converge climbs the same `gmin` ladder, and every node of these decks has a 1e15 ohm shunt to ground, so that a node that only off devices reach has one DC level at -40 C.

Leakage power is the power that VPWR, VPB, VGND and VNB deliver together. The store under `build/store/NETLIST/CELL/PROCESS.json` keeps, for every point, the current of every supply and input source, the output levels, the `gmin` used and the power.

We write a Liberty library from each netlist, and the extracted one is the one for a standby budget. The kit's plain netlist draws no drain or source junctions, so ngspice gives each of them a fixed 1e-14 A, too much at the cold corner and far too little at the hot one. `doc/leakage.md` compares the two netlists and explains the difference from a one-device deck. In the run whose `idle-nadir standby` store finished between 17:04 and 17:08 UTC on 2026-12-23, the extracted value over the plain one had these medians over the 148 states of the six cells.

| Corner | tt | ss | ff |
|---|---:|---:|---:|
| hot, 125 C and 1.60 V | 2.15 | 7.48 | 1.09 |
| cold, -40 C and 1.95 V | 0.991 | 0.991 | 0.992 |

The Liberty writer reads only the store. The standby libraries take each state's leakage from the state-resolved model, which returns the measurement at the standby corners since they lie on its grid, and the audit's corrected libraries take the measurement at their corners. Each output's `function` comes from its measured level in every state, which must lie within 10% of a rail, and it must equal the truth table of the kit's Verilog model run in Icarus Verilog. A three-state output's disabled states are no care in its `function`, and its `three_state` condition is the set of states in which the model floats it. Each file holds one library for one netlist, corner and cell, with `leakage_power_unit : "1pW"`, one `leakage_power` group per input state with `related_pg_pin : "VPWR"`, and `cell_leakage_power` as the mean of the states. A state whose solve comes out at or below zero lies within the 1e-14 A floor of zero, where no current is more than a bound (design review B2), so the writer gives it the floor, 1e-14 A times the supply, and names it in the file's comment. Playback judges such a value as an upper bound: the direct run must lie no higher than it. Of the written files, only o32ai_4 extracted at ss_n40C_1v60 has such states, 11 of its 32. Every input and three-state output carries `capacitance`, the mean of its rise and fall, and also `rise_capacitance` and `fall_capacitance` where those differ by more than 1%.

## Leakage by mechanism

At the standby corners of every process and at tt, 25 C and 1.80 V (`config/mechanism.toml`), which the sessions hold already, every state is split into the power of each leakage mechanism. After the point's own `op`, and again after one more `op` at `reltol` 1e-6, the session prints the BSIM4 instance quantities of every transistor of the cell and the voltage of every net, with `print`, which gives nine digits where `echo` gives six. The quantities are `id`, `igidl`, `igisl`, `ibd`, `ibs`, `isub` and the five gate currents, and their instance paths come from the netlist that we read, so a path that does not answer fails the session. The power of a mechanism is the sum over the devices of its current times the voltage across the terminals that it joins, with ngspice's conventions rather than terminal signs. `id` flows from the effective drain and keeps its sign in reverse conduction, so its power is `id` times |Vds|, `isub` leaves at the effective drain, a PMOS's values are normalised by type, and the junction currents already hold their `gmin` conductance. The mechanism powers must add up to the power that all sources deliver, the inputs included, within 1e-14 A times the supply (Tellegen's theorem), or the state fails by name. The store keeps each state's channel, GIDL, GISL, junction, impact ionisation and gate power, the sources' power and the `reltol` of the row it used.

The row after the tight `op` stands, because the instance quantities are those of the last Newton iterate. At ngspice's default `reltol` of 1e-3, o32ai_4 at ff, 125 C and 1.60 V misses the bound in 6 of its 32 states (design review M5, `MechanismSession.O32ai4AtFfHotClosesAtTheBreakdownReltolAndMissesAtTheDefault`). At -40 C the extracted cells find no operating point at 1e-6 in most states (the table below counts them), and there the row of the point's own `op` stands and meets the same bound. The gate currents are zero, since the kit sets `igcmod` and `igbmod` to 0 (`tests/cases/mechanism/gate_currents.sp`).

`doc/leakage.md` gives every state's shares of channel, GIDL and junction power at the three tt points, and the six cells' sum at every corner. In the run whose `idle-nadir standby` store finished between 01:58 and 02:05 UTC on 2026-12-24, the six cells' standby leakage split as follows.

| Corner | Netlist | Channel | GIDL | Junction | Points at reltol 1e-3 | Worst miss of the bound |
|---|---|---:|---:|---:|---:|---:|
| tt_125C_1v60 | plain | 98.6% | 1.3% | 0.1% | 0 of 154 | 0.190 |
| tt_125C_1v60 | extracted | 62.0% | 0.8% | 37.2% | 0 of 154 | 0.144 |
| tt_n40C_1v95 | plain | 0.2% | 99.0% | 0.8% | 0 of 154 | 0.158 |
| tt_n40C_1v95 | extracted | 0.1% | 99.9% | 0.0% | 108 of 154 | 0.173 |
| ss_125C_1v60 | plain | 93.0% | 6.4% | 0.6% | 0 of 154 | 0.121 |
| ss_125C_1v60 | extracted | 27.4% | 1.4% | 71.2% | 0 of 154 | 0.155 |
| ss_n40C_1v95 | plain | 0.1% | 99.0% | 0.8% | 1 of 154 | 0.180 |
| ss_n40C_1v95 | extracted | 0.1% | 99.9% | 0.0% | 81 of 154 | 0.190 |
| ff_125C_1v60 | plain | 99.9% | 0.1% | 0.0% | 0 of 154 | 0.168 |
| ff_125C_1v60 | extracted | 94.8% | 0.1% | 5.1% | 0 of 154 | 0.155 |
| ff_n40C_1v95 | plain | 0.3% | 98.9% | 0.8% | 0 of 154 | 0.168 |
| ff_n40C_1v95 | extracted | 0.3% | 99.7% | 0.0% | 96 of 154 | 0.240 |

At the cold corner nearly all of it is GIDL of off PMOS devices, on both netlists. At the hot corner the channel carries most of it, and the extracted junctions carry 37% at tt and 71% at ss. `doc/fits.md` gives the unit GIDL of every drawn width and length of the six cells and the junction currents per unit area and sidewall, which the device sessions measure for the state model.

## The state-resolved model

The written corners come from a model of each cell, netlist and process that holds between the measured points. For every state we fit ln of the leakage power over the grid of `config/grid.toml` (-40 to 125 C in eight steps, 1.40 to 1.95 V in six) on the separation terms of the reference (section 4): a constant, 1/T, ln T, (V - V*)/T and its square, with T in kelvin and V* = 1.80 V. We fit the total power of the supplies, never a single supply's current, because a supply at the noise floor can read zero or the wrong sign (design review L1 and B3). The fit's residual at each grid point is kept as a table over 1/T and V and interpolated by a tensor-product natural cubic spline, so the model returns the measurement at every grid point. A disabled three-state state is fitted with its output held at 0 V and at the supply, and the larger model value is written (design review S2). Outside the grid the residual is held at its edge, and the value is labelled extrapolated in the library's `comment`, its file name and the report.

The model checks itself at the centre of every grid interval in both axes against a direct run from the same session, at half of its bound. A centre that misses adds its temperature and supply to the axes of that cell, netlist and process, the new points run in one more session, and the check repeats, at most three times. A centre that still misses fails the cell by name. The acceptance is the worst error at the fixed unseen points of `config/unseen.toml`, at most 5% or 0.5 pA times the supply, whichever is larger. No fit reads them, and `make model` fails when a model misses. A cell whose model misses is not written.

`idle-nadir corner --process ss --temperature 85 --voltage 1.72` writes any corner of every cell from the model, with pin capacitance from a run at that corner, under `build/lib/NETLIST/ss_085C_1v72/`. The standby job also writes `tt_085C_1v72` this way (`config/model_corners.toml`), and both signoff configurations judge it, so signoff simulates a corner that no run of ours measured. Playback judges such a corner against the model's bound, since the model can't meet 0.5% between points (design review F3), and checks that its `comment` says that its values come from the model. `doc/model.md` gives the residuals of the separation terms, the points that refinement added and the worst unseen-point error of every model.

## Extracted netlists

`idle-nadir extract` extracts each cell from the kit's GDS with Magic and checks it against the kit's plain netlist. Our script, `templates/extract.tcl`, reads `sky130_fd_sc_hd.gds` through `$PDK_ROOT`, loads the cell and extracts its transistors, with their drain and source areas and perimeters, and every capacitor that Magic finds, but no resistance. These are the settings that the signoff tool uses for its C-only extraction. Magic runs with the kit's `sky130A.magicrc` in a folder of its own for each cell, `build/extracted/magic/CELL`, where its log stays, and two workers run the cells.

We keep Magic's one subcircuit of the cell with its devices and capacitors, its net names and its port order, and write it to `build/extracted/CELL.spice`. Its port set must equal the plain subcircuit's by name, since decks connect a cell by port name. Widths and lengths stay as Magic writes them, in microns under the models' `.option scale=1.0u`, which is the unit of the plain netlist too (its `w=650000u` reads as 0.65).

The check then reads the written file back and compares it with the plain netlist device by device. Ports match by name and internal nets by connectivity, through colour refinement on the graph of devices and nets and then a search over the nets that stay tied. Drain and source are interchangeable, identical parallel fingers count as a multiset, and widths and lengths must agree to 1e-6 um. When no mapping matches every transistor, the check takes the mapping that matches the most and names each unmatched extracted device beside its nearest plain one with both values, for example `sky130_fd_sc_hd__o32ai_4: extracted X13 (nfet_01v8, gate B1) has l = 0.3 um where plain X5 has l = 0.15 um`. A cell with any difference fails and its netlist is removed, and the command ends with a line that starts `FAILED extraction check`.

Magic exits 0 after most errors, so a run counts only when its log holds the script's end marker and no error line. A name that the GDS lacks fails by name, because Magic's `load` would otherwise make an empty cell that extracts cleanly.

One run of all six cells on two workers gave these figures, with every transistor matched. Most of Magic's time goes into reading the whole GDS, since a run that starts Magic and only reads the GDS takes about 1.9 s.

| Cell | Transistors | Capacitors | Magic (s) |
|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_1 | 10 | 71 | 2.09 |
| sky130_fd_sc_hd__o32ai_4 | 40 | 77 | 2.07 |
| sky130_fd_sc_hd__xnor3_1 | 22 | 97 | 2.44 |
| sky130_fd_sc_hd__fa_2 | 32 | 116 | 2.69 |
| sky130_fd_sc_hd__mux4_1 | 26 | 177 | 1.92 |
| sky130_fd_sc_hd__ebufn_8 | 38 | 51 | 1.96 |

## Playback

`idle-nadir playback` checks every written file against ngspice. It reads the file with our Liberty reader and finds the input state of each `when` with the boolean parser, which shares no code with the writer. Each value, and `cell_leakage_power` against the mean of the direct runs, must lie within 0.5% of it or 1e-14 A times the supply, whichever is larger. Every pin capacitance is measured again over all its side states and must lie within 0.5%. This is an accuracy gate, and CI fails on a miss.

The files of one cell, netlist and process share two decks, so each deck loads the model library once. The leakage deck, `templates/playback.sp`, includes the file's netlist as it is and loops over the corners of its files and over every state with `set temp`, `alter` and a fresh `op` for each value. A state whose three-state output is off runs held at each rail, and the larger value counts. The holding source VHOLD sits behind the resistor RHOLD, which a held case closes to 10 ohm and a free case opens to 1e30 ohm, as in the leakage session. We close it no further, because ngspice gets VHOLD's current from the voltage across RHOLD: at 1e-3 ohm that current moves in steps of 2e-13 A, and a held value of ebufn_8 at -40 C missed its bound by almost a factor of two. The capacitance deck, `templates/playback_capacitance.sp`, ramps the inputs on one instance of the cell and drives a three-state output on an instance of its own, as the characterisation does. With six cells, two netlists and three processes that makes 36 leakage and 36 capacitance decks. One deck per file and mode had loaded the model 183 times for the standby job's 72 files (`doc/performance.md`).

Every case prints a start marker, one row and an end marker, and the row repeats the case's number, T, V, state (or pin and side state), hold and `gmin`. The parser checks each row against the plan, so a row that is missing, garbled or out of place fails the values that it carries by file, corner and `when`, and the other values are still judged. An unknown line inside a case fails that case, and one outside every case fails the deck.

The leakage deck stops an `op` at a failed dynamic gmin stepping with `set dyngmin` and `optran 1 1 0 0 10u 0`, as the leakage session does, so an `op` that finds no operating point leaves no vectors. The script then solves the case again in the same deck at the next step of the `gmin` ladder, after `reset` and after setting the temperature and every source again. On the O2 case of the review, a2111oi_1 extracted at -40 C and 1.95 V, this gives the value of a fresh deck at that `gmin` in every printed digit. A case that printed a row along with a convergence message fails at that step, and runs again with the others that did in a fresh deck at the next step (`STEM_gminG.sp`). Capacitance cases climb the ladder only in fresh decks.

## Audit of the shipped leakage

`idle-nadir audit` compares the leakage of the kit's `sky130_fd_sc_hd__CORNER.lib` files with our measurement. It maps each of the 18 files' headers to a process, temperature and supply, taking the process from the name of the `operating_conditions` group, checks that the two `_ccsnoise` files carry the same leakage as their plain twins, and fails on a header that cannot be mapped or a corner outside its fixed set of 16 (`config/audit.toml`). The standby sessions measure every state at those corners too, so the audit reads the store and runs no leakage session of record.

For every cell, corner and netlist it compares each shipped `when` with the mean of the states it covers, and finds `when` sets that miss or repeat a state, a `cell_leakage_power` that is not the mean of the states, and pairs of corners whose shipped order is the reverse of the measured one. It writes these as CSV and Markdown under `build/audit`, with the median of |shipped/measured - 1| for each corner and netlist and a histogram of log10(shipped/measured) for each, drawn by gnuplot. A state whose measured value lies under 1e-14 A times the supply has no ratio and is counted apart. A median that misses the specification's 25% (extracted) or 50% (plain) judges the kit, and must stand in `signoff/pending` as `audit:median:CORNER/NETLIST` with a reason that starts with 'kit:' and gives the median within 1%. The audit fails when a row is missing or wrong, or stands for a met median.

The definition study measures again under the definitions that a characteriser might have used: the power of VPWR alone, ngspice's default `gmin` of 1e-12 S (one more session per cell, netlist and process), and for the extracted netlist the n-well to substrate diode, whose area and perimeter Magic writes on the VPB node of its `.ext` file and whose current one small deck per process solves. It prints each median beside the one of record and changes nothing that we write. The audit then writes its measured values at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95 (`signoff/audit.limits.toml`) as corrected Liberty with the same writer, and `signoff/audit_plain.toml` and `signoff/audit_extracted.toml` judge them. `doc/audit.md` gives the medians, the largest findings and the study of a full run.

## Device fits

`idle-nadir report-fits` runs one transistor of each flavour that the hd netlist uses (`nfet_01v8`, `pfet_01v8_hvt`, `special_nfet_01v8` and `special_pfet_01v8_hvt`) at tt, ss and ff, one session per flavour and process from `templates/device.sp`, through the same pool, cache and message rules as the cells. Each terminal has its own source. At every point of the fit grid (`config/grid.toml`, 8 temperatures by 6 supplies) the device is off, with its gate at its off level and the drain at the supply, and at every grid temperature its gate is swept from off toward on in 10 mV steps with the drain at 1.80 V. The store keeps the drain, gate, source and bulk currents of every point under `build/store/devices`. At the off points it also keeps the instance currents of the BSIM4 device inside the kit's subcircuit (`@m.xdevice.msky130_fd_pr__FLAVOUR[...]`, as ngspice's `show` names it): the channel `id`, the gate-induced drain and source leakage `igidl` and `igisl`, the junctions `ibd` and `ibs`, and impact ionisation `isub`. They add up to the bulk terminal current, with ngspice's conventions (a PMOS's values are normalised by type, and a reverse-biased junction reads negative), and a point whose parts miss it by more than 1e-14 A times the supply fails its session.

The fits follow section 4 of the reference. n comes from the sweep where the channel (source) current lies between 1e-4 and 1e-2 times 0.1 uA W/L, fT with one n, the one at 25 C, as the paper's equation 8 takes one characterised n, the doubling temperature from the channel currents at 25 C and 50 C, and alpha_V and beta_V of fV over the grid. The bulk current is reported by its parts beside the channel current and never fitted. The main devices draw no junction geometry, as no device of the kit's plain netlist does, so each junction carries ngspice's fixed 1e-14 A at any width and temperature, and GIDL is binned by width rather than a current per micron. A point whose channel current is at or under 100 times `gmin` times its supply is left out, and each fit states the range it used. The special flavours run at 0.36 um, the width that the hd netlist draws, because their model bins hold widths from 0.36 um to about 0.42 um only, and special_pfet_01v8_hvt finds no bin at 0.42 um itself (`config/devices.toml`). `doc/fits.md` is the report of a full run with its residual plots under `doc/fits/`. It gives the paper's 70 nm values beside ours and says where the paper's model does not describe sky130.

Beside its main device each session holds unit instances on four sources of their own, biased alike at every off point. There is one for each channel size that the standby cells of `config/cells.toml` draw in the kit's plain netlist, with no junction geometry, and three drawn junctions of the flavour, which `config/devices.toml` gives in the kit's units. Each off point prints their BSIM4 quantities with nine digits in a second row. From them the store keeps the unit terms of every grid point: the GIDL of each drawn size, the junction current of the undrawn main device, and the junction currents per unit area (Ja) and per unit sidewall length (Jsw). We solve Ja and Jsw from the first two junctions, with the sidewall taken as the perimeter less the gate edge, and a pair whose solve is singular is refused by name when the configuration is read. The third junction, of another width, must follow Ja and Jsw within 2% wherever its currents lie above the floor, or the flavour and process fail by name with both currents. The fit report gives the unit terms at 1.80 V over temperature with a plot per flavour. The netlist reader also takes each device's `ad`, `as`, `pd`, `ps` and `nf` from Magic's netlist, for the junction terms of the state model.

`idle-nadir check-fits` prints the fitted n at 25 C and the doubling temperature of nfet_01v8 at tt from the store, each over its hand calculation in `tests/cases/device/hand_check.toml`, which shows its working. It first works VT, n and the doubling temperature again from the points that the case states, and fails with both numbers where a stated value differs from its working by more than 1e-4 of it. The specification rows `n_hand` and `doubling_hand` of `signoff/standby_plain.toml` bound both ratios at 5%, and the planted fault `tests/faults/celsius_vt.patch`, VT taken from the temperature in Celsius, must fail the first.

## Result cache

Every ngspice run of `characterise`, `playback`, `audit` and `report-fits` goes through a cache under `build/cache/`. An entry holds the merged output of one run. Its key is the SHA-256 of the deck text, of the spinit that goes into the run folder as `.spiceinit`, of the contents of every file that the deck reaches through `.lib` and `.include`, and of the whole text that `ngspice --version` prints. We follow every reference in a file, not only the section that the deck selects, so an edit anywhere in the kit's model library misses every entry that loads it. The key holds contents and no paths, and a copy of the project at another path, with its `build/cache`, hits the same entries. The parsers run on the cached output, so a change of a parser or of `config/ngspice_messages.toml` needs no new key.

An entry lies at `build/cache/KEY[0..1]/KEY.json` with its key, the simulator string, the output and the output's SHA-256. It is written to a temporary file in the same folder and renamed into place, so a crash leaves no half entry. An entry that does not parse, was written for another key or simulator, or whose output does not match its hash is removed, and its run happens again. A run that fails stores nothing. On a hit nothing is written into the run folder, so the deck and its log are there only for runs that missed.

Both steps end with a line such as `pool: 36 jobs, 42 runs, 42 hits, 0 misses, 0 removed, 0 model loads, 0.55 s`. Removing `build/cache` makes every run happen again. `bench/cache_warm.sh` runs `characterise` with a cold and then a warm cache and checks that both leave the same store.

Only `.lib` and `.include` are followed. A deck that reads a file in any other way, for instance with `source` in its control block, must not go through the cache.

## Commands

| Command | Purpose |
|---|---|
| `idle-nadir standby` | `extract`, then `characterise` and `write-liberty` for both netlists |
| `idle-nadir characterise` | measure every state at every corner into the store |
| `idle-nadir write-liberty` | write Liberty from the store's model |
| `idle-nadir corner --process P --temperature T --voltage V` | write any corner of every cell from the model, named as the kit names its files (`ss_085C_1v72`), with pin capacitance run at that corner |
| `idle-nadir report-model` | write `doc/model.md` with the grid residuals, the refinement and the unseen-point gate, and fail where a model misses it |
| `idle-nadir audit` | map the shipped headers, compare their leakage with the store, run the definition study and write the corrected Liberty |
| `idle-nadir playback` | play every written value back against a direct run, at the standby corners, the audit's written corners and the model's corners off the grid; `--corner NAME` also takes a corner that `idle-nadir corner` wrote |
| `idle-nadir report-leakage` | write `doc/leakage.md` from the store, with the comparison of the two netlists, carrying its three-state section over |
| `idle-nadir extract` | extract the cells from the kit's GDS with Magic and check every transistor against the plain netlist |
| `idle-nadir report-fits` | run the device sessions, fit them and write `doc/fits.md` with its plots (`--out` for another place) |
| `idle-nadir check-fits` | print the fitted n and doubling temperature over their hand values, for signoff's specification rows |
| `idle-nadir deck --cell CELL --state ...` | print the leakage deck of one cell, netlist and process |
| `idle-nadir deck --flavour FLAVOUR ...` | print the device deck of one flavour and process; `deck` refuses a process that the kit's model library does not define |
| `idle-nadir check-pending` | fail when an accuracy gate stands on `signoff/pending` |

The default cells are in `config/cells.toml`, the device flavours in `config/devices.toml`, the fit grid in `config/grid.toml`, the model's unseen points in `config/unseen.toml` and its corners off the grid in `config/model_corners.toml`, the standby corners in `signoff/standby.limits.toml`, the audit's written corners in `signoff/audit.limits.toml` and its fixed set in `config/audit.toml`. `--cell` runs other cells, and `--netlist plain` or `--netlist extracted` one netlist only.

## Sign-off

The project needs the `signoff` tool, which judges what we build and simulates our Liberty again on its own. `signoff run signoff/standby_plain.toml` runs every check on the plain-netlist library, and `signoff run signoff/standby_extracted.toml` on the extracted one, each with the planted faults listed in its file. The extracted configuration sets `parasitics = "c"`, so signoff extracts the kit's layout with Magic on its own and simulates that netlist against our values. Both configurations set `gmin=1e-18` in their `[spice]` options, as our leakage sessions solve. signoff's leakage check compares one state of o32ai_4 extracted at tt_n40C_1v95 that leaks 2.6 fW, far under the 1e-14 A floor of our point checks, where its deck and ours do not agree to its factor of 1.35. That item stands in `signoff/pending` with a reason that starts with 'tool:', and the extracted configuration ends `SIGNOFF OPEN`. `signoff/audit_plain.toml` and `signoff/audit_extracted.toml` judge the audit's corrected Liberty at its three shipped corners in the same way, and they are the audit's own accuracy gate. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

`signoff/pending` lists every row, cell and fault of the specification that is not met or not built yet, one row each. Parts not built yet stand under the check `unbuilt`. The design review table, `doc/design_review.rst`, names the test or run behind each finding of the review, or the row that still has to be built. An accuracy gate that is built and missed may not stand there, and `idle-nadir check-pending` fails when one does.

`.ci/run` runs the tests, the standby job, the model's unseen-point gate, the audit, the device fits, playback, all four signoff configurations whole and the pending check, and prints the pending list.

## Layout

| Path | Content |
|---|---|
| `app/` | the `idle-nadir` command |
| `src/kit/` | kit paths, LEF macros, truth tables of the kit's Verilog models |
| `src/netlist/` | SPICE subcircuit reader, Magic extraction and its device check |
| `src/sim/` | deck rendering, ngspice runner, output parser, job pool |
| `src/leakage/` | corners, point checks, the `gmin` ladder, three-state outputs, the store |
| `src/capacitance/` | pin capacitance as charge over swing, its session, parser and store (`doc/capacitance.md`) |
| `src/liberty/` | functions from truth tables, the Liberty writer, the Liberty reader and the boolean parser |
| `src/playback/` | playback: the written files read back, the decks, their rows through the `gmin` ladder, and the judging of each value against its bound |
| `src/standby/` | the standby use case and the extraction of its cells |
| `src/audit/` | the audit: shipped headers and leakage, findings and medians, the n-well diode and the definition study |
| `src/device/` | device sessions, the separation model's fits, the fit report and the hand check |
| `src/model/` | the state-resolved model: natural cubic splines, the separation fit with its residual table, a cell's model, its midpoint check and the unseen points |
| `src/report/` | the leakage report, the model report, the pending list, the gnuplot runner and the audit's histograms |
| `templates/` | the leakage, capacitance, playback, n-well diode and device decks, the truth table bench, the extraction script and the gnuplot scripts of the histograms and fit plots |
| `config/` | cells, device flavours, the fit grid, the unseen points, the model's corners, the audit's fixed set of shipped corners and known ngspice messages |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `lib/plain/`, `lib/extracted/` | a committed sample of the written libraries |
| `tests/` | unit tests, `cases/` written here, `faults/` |
| `bench/` | benchmarks of a session, of `destroy all`, of the result cache and of reading the kit's Liberty, reported in `doc/performance.md` |
| `doc/` | the design review table (`design_review.rst`), performance, the leakage report, pin capacitance, the audit and the device fits |
