# Pin capacitance

## Design

We measure the capacitance of a pin as the charge its source delivers over a slow swing, divided by the swing. One ngspice session per cell, netlist and process, rendered from `templates/capacitance.sp`, loads the kit's combined model library once and loops over the corners of the process, then over every pin and every side state of the other inputs. Each measurement runs in four steps.

1. Every input source is set to its side-state level, and the measured pin's source to the supply.
2. An operating point gives the pin's DC current at the supply.
3. A transient ramps the pin from 0 V to the supply, lets it settle, ramps it back to 0 V and lets it settle again. Its first point is the DC solution at 0 V.
4. `meas tran ... integ` integrates the source current over each ramp and its settle.

The rise capacitance is the charge into the pin over the rising ramp and its settle, divided by the supply. The fall capacitance is the charge out of the pin over the falling ramp and its settle, divided by the supply. VPWR and VPB sit at the supply, VGND and VNB at 0 V. A pin's value at a corner is the mean over its side states, and we keep the least and the greatest with their side states.

Each measurement prints a start marker, one row and an end marker. The parser expects exactly the planned rows in the planned order, and every other line must match a pattern of `config/ngspice_messages.toml`.

## Timing

| Setting | Value | Why |
|---|---|---|
| Ramp | 2 ns | The cells' internal nodes charge through conducting devices in tens of picoseconds, so the pin sees its charge quasi-statically. Over ramps of 0.5 ns to 4 ns the means of a2111oi_1 at the tt standby corners move by no more than 0.32%. |
| Settle | 2 ns after each ramp | Long enough for every node driven through a conducting device. Nodes that settle in subthreshold are described below. |
| Largest time step | 20 ps | Against 5 ps it moved no side state by more than 0.31% and no pin's mean by more than 0.09%, over the six cells and both netlists at the tt standby corners (section "Time step"). |
| Integration | Gear | The trapezoidal rule rings on a source current once a ramp stops, which spoils the current at the end of a settle. |
| `gmin` | 1e-18 S, then the ladder | As in the leakage sessions. A measurement that prints a convergence message is solved again in a fresh session at 1e-17, 1e-16 and then 1e-15 S, one session per corner, and its side state keeps the `gmin` that solved it. |
| `rshunt` | 1e15 ohm | Every node gets a DC path to ground, described below. |

## Three-state outputs

Z of ebufn_8 is measured with its driver off, at the side states the caller gives (those with TE_B high). We drive it on a second instance of the cell, so that the inputs of the first instance see their outputs unloaded. While another pin is measured, the second instance idles at Z's first side state with Z held at 0 V.

## Leakage and settling

Charge over swing counts every charge the source delivers in its window, so a DC current adds to it. Our inputs drive gates only, and the kit's nfet_01v8 and pfet_01v8_hvt cards set `igcmod` and `igbmod` to 0, so the model has no gate current and ngspice prints the DC current of an input as 0 A. Z sits on the drains of the output stage, whose off devices carry up to 3.4 nA at ff and 125 C. Over the 4 ns of a ramp and its settle that is 0.06% of the charge. Every measurement checks the larger DC current, at 0 V or at the supply, against 0.1% of its charge over that window.

A node that is reached through a device in subthreshold keeps settling after the ramp, such as the stack node between two series devices of which one is off. Its current falls roughly as 1/t, so each e-fold of waiting adds about the current times the time already waited. Every measurement checks the current at the end of each settle, less the DC current, times the settle, against 2% of its charge. The largest share we have seen is 1.1%, on Z of ebufn_8, A2 of o32ai_4 and C1 of a2111oi_1 at 125 C.

Such nodes are also why rise and fall differ. Before the rising ramp the node sits at its DC level, but after the falling ramp it floats at the level the ramp left it, so the two windows do not start and end in the same state. Pins without such a node give rise and fall within 0.2% of each other.

## Floating nodes at the cold corner

A node that only off devices reach, such as the node between the off B1 and D1 devices in the PMOS stack of a2111oi_1 with B1 and D1 high, has almost no DC path at -40 C. Its level in the operating point that starts each transient then depends on `gmin` and on where Newton started. In a2111oi_1 extracted, at tt, -40 C and 1.95 V with B1 and D1 high, that node sits at 1.992 V with `gmin` at 1e-18 S and at 1.867 V at 1e-17 S. The operating point failed at 1e-18 S in our session and passed in the playback deck, which solves the same state after other cases. The two values of C1's capacitance in such states differed by up to 19%, and playback missed by 5.2% on C1's mean.

We therefore tie every node of the capacitance decks, and of the playback decks that measure capacitance again, to ground through `rshunt` = 1e15 ohm. That gives such a node one DC solution. Each shunt carries about 2 fA, which adds under 1e-23 C to a pin's charge over a measurement, and the leakage sessions have no shunt. On the plain netlist the shunt moved the six cells' values as below, between our standby runs of the plain netlist that finished at 23:05 UTC (without the shunt) and 23:48 UTC (with it) on 2026-12-22.

| Compared | Largest change |
|---|---:|
| any side state at 125 C | 0.023% |
| any side state at -40 C | 0.31% (C1 of a2111oi_1 at ss, B1 and D1 high) |
| any pin's mean, the value written | 0.10% |

With the shunt, no capacitance session of a2111oi_1 extracted needed a step of the ladder, and its playback at the three cold corners passed.

## Failures

There is no default value. A measurement fails its pin and corner by name, with each failing side state and its levels (the pin itself shown as `-`), when

- a convergence message or a line that no pattern matches falls between its markers,
- its row is missing or a value of it does not parse,
- a charge is not finite, or not positive in its direction,
- the DC current or the settling current passes its limit.

A fault outside every measurement, an output that ends early, or an ngspice exit fails every pin and corner of the session.

## Store

`save_capacitance` writes `build/store/NETLIST/CELL/PROCESS.capacitance.json` through a temporary file and a rename. It keeps, for every pin and corner, the mean, least and greatest rise and fall capacitance, and for every side state both capacitances, the currents at the end of the settles and the DC currents. `load_capacitance` fails on a missing or garbled file and on any capacitance that is not positive.

## Checks

| Test | What it checks |
|---|---|
| `Capacitance.RealA1OfA2111oiAgreesWithItsGateArea` | The mean rise and fall capacitance of A1 of a2111oi_1 at tt, 25 C and 1.80 V lies between 0.7 and 1.35 times the gate area of the devices A1 drives times eps_ox / toxe of their model cards. Overlap and fringe add about a quarter to that area's capacitance and Miller charge more, while the channel holds less than Cox W L over a full swing. |
| `Capacitance.RealRiseAndFallAgreeWithASecondDeck` | Rise and fall of the same pin, with the other inputs low, agree within 1% with the second deck in `tests/cases/capacitance`, which is written out in full rather than rendered from our template. They differ by 3.4% in this state, so swapped rise and fall would fail. |
| `Capacitance.RealHalvingTheStepMovesNoSideStateByMoreThanAPerMil` | Every side state of A1 at both tt standby corners moves by less than 0.1% when the step is halved. |

## Hand check

We ran `Capacitance.RealA1OfA2111oiAgreesWithItsGateArea` on 2026-12-22 at 21:55 UTC with ngspice-45, and it printed the figures below. A1 of a2111oi_1 drives the gates of X3 and X5 in the kit's netlist, and the hand value is eps_ox / toxe of each device's model card times its W times L, summed, with eps_ox = 3.9 eps_0.

| Quantity | Value |
|---|---:|
| X3, nfet_01v8, W 0.65 um, L 0.15 um, toxe 4.148 nm | 0.8117 fF |
| X5, pfet_01v8_hvt, W 1.00 um, L 0.15 um, toxe 4.23 nm | 1.2245 fF |
| hand value, the sum | 2.0362 fF |
| measured mean rise, tt, 25 C, 1.80 V | 1.8059 fF |
| measured mean fall | 1.8003 fF |
| measured over hand value, rise | 0.887 |

The test accepts 0.7 to 1.35, so a capacitance written at half or twice its value fails.

## Time step

`bench/capacitance_step.sh` measures what a larger largest step does to the capacitance and to the session time. It runs `idle-nadir extract` and then `build/capacitance-step-bench`, which builds for each default cell and both netlists the tt plan that `characterise` builds, with Z of ebufn_8 in states 2 and 3, and measures it at 5, 10, 20 and 40 ps. A fifth run keeps TSTEP at 10 ps and leaves TMAX to ngspice. Leaving out TMAX alone changes nothing in ngspice-45, which then takes TSTEP as TMAX, and one deck of ebufn_8 run that way outside the bench printed the same rows as at 10 ps. The bench therefore also sets `nostepsizelimit`, which lets ngspice take steps of up to a fiftieth of the transient, 164 ps. Each run has its own folder under `build/bench/capacitance_step/runs/`, goes through `run_ngspice` without the cache and uses one thread, and two runs go at a time. Every side state and every pin's mean rise and fall is compared with its value at 5 ps. The report, `build/bench/capacitance_step/report.md`, also names the pin, side state and corner of the largest move of each cell, netlist and step.

We ran `bench/capacitance_step.sh` from the project's root. At the start `date -u` printed `Tue Dec 22 23:50:23 UTC 2026` and `nproc` printed 8. Other simulations shared the machine, and `uptime` printed `load average: 2.96, 3.01, 3.02` before the runs and `load average: 3.85, 3.87, 3.53` after them. The runs took 744 s. A wall time below is the sum of a run's ngspice sessions, those of the gmin ladder included. An earlier run of the same measurements a quarter of an hour before gave the same capacitances to every printed digit and took 11% less time in all, while the smallest runs, where loading the models dominates, took up to 40% less. Each step compared 1528 side states.

| Step | Time points a transient | Wall (s) | Against 10 ps | Largest side state move, rise (%) | at | Largest side state move, fall (%) | at | Largest pin mean move (%) | at |
|---|---:|---:|---:|---:|---|---:|---|---:|---|
| 5 ps | 1660 | 526.0 | 1.56 | - | - | - | - | - | - |
| 10 ps | 840 | 337.4 | 1.00 | 0.0714 | o32ai_4 plain, A3 00-11, tt_n40C_1v95 | 0.0668 | xnor3_1 plain, B 0-1, tt_n40C_1v95 | 0.0323 | xnor3_1 plain, B fall, tt_n40C_1v95 |
| 20 ps | 430 | 248.5 | 0.74 | 0.2268 | o32ai_4 plain, A3 00-11, tt_n40C_1v95 | 0.3103 | xnor3_1 plain, C 11-, tt_n40C_1v95 | 0.0896 | xnor3_1 plain, C fall, tt_n40C_1v95 |
| 40 ps | 225 | 199.0 | 0.59 | 1.1439 | mux4_1 plain, S0 1010-1, tt_n40C_1v95 | 0.7827 | mux4_1 plain, S0 1001-1, tt_n40C_1v95 | 0.4629 | xnor3_1 plain, B fall, tt_n40C_1v95 |
| 10 ps, free TMAX | 74 | 167.8 | 0.50 | 3.3228 | xnor3_1 plain, C 00-, tt_n40C_1v95 | 5.0439 | mux4_1 plain, S1 11010-, tt_125C_1v60 | 1.9417 | xnor3_1 plain, C fall, tt_125C_1v60 |

A move is |C - C(5 ps)| / C(5 ps), and a side state lists the inputs in port order with the measured pin as `-`. At 10 ps, the step we used before this study, no side state moved by more than 0.071%. At 20 ps the largest move is 0.31%, on the fall of C of xnor3_1 with A and B high at -40 C, and no pin mean moved by more than 0.09%. At 40 ps side states of S0 of mux4_1 move by up to 1.14%, and the mean fall of B of xnor3_1 by 0.46%. With TMAX left to ngspice a transient keeps only 74 time points, and side states move by up to 5%.

| Step | Failed pin-corners | Settling failures | DC current failures | Side states on the gmin ladder | Not compared | Largest settling share of its limit | Largest DC share of its limit |
|---|---:|---:|---:|---:|---:|---:|---:|
| 5 ps | 0 | 0 | 0 | 51 | - | 0.545 | 0.035 |
| 10 ps | 0 | 0 | 0 | 51 | 0 | 0.546 | 0.035 |
| 20 ps | 0 | 0 | 0 | 51 | 0 | 0.547 | 0.035 |
| 40 ps | 0 | 0 | 0 | 51 | 0 | 0.550 | 0.035 |
| 10 ps, free TMAX | 0 | 0 | 0 | 51 | 0 | 0.522 | 0.035 |

No step failed the settling or the DC current check, and the largest settling current, on Z of ebufn_8, hardly changes with the step. The same 51 side states needed the gmin ladder at every step. All of them lie on extracted netlists at -40 C and 1.95 V, where ngspice reports failed gmin stepping at 1e-18 S, and each such cell pays one or two more sessions for them.

| Cell | Netlist | Sessions | 5 ps (s) | 10 ps (s) | 20 ps (s) | 40 ps (s) | 10 ps, free TMAX (s) |
|---|---|---:|---:|---:|---:|---:|---:|
| a2111oi_1 | plain | 1 | 17.9 | 13.1 | 9.4 | 8.1 | 8.0 |
| o32ai_4 | plain | 1 | 59.4 | 35.9 | 19.8 | 16.4 | 8.1 |
| xnor3_1 | plain | 1 | 10.0 | 7.6 | 5.8 | 6.1 | 5.9 |
| fa_2 | plain | 1 | 12.4 | 8.5 | 7.7 | 5.2 | 6.6 |
| mux4_1 | plain | 1 | 93.9 | 47.7 | 28.9 | 18.0 | 10.8 |
| ebufn_8 | plain | 1 | 14.2 | 10.1 | 6.7 | 7.3 | 6.5 |
| a2111oi_1 | extracted | 3 | 34.9 | 28.9 | 25.9 | 22.8 | 20.8 |
| o32ai_4 | extracted | 3 | 94.3 | 66.9 | 47.1 | 38.9 | 31.8 |
| xnor3_1 | extracted | 1 | 10.7 | 8.3 | 6.7 | 5.6 | 5.6 |
| fa_2 | extracted | 3 | 25.5 | 22.1 | 20.5 | 20.8 | 19.7 |
| mux4_1 | extracted | 2 | 118.5 | 60.4 | 44.6 | 27.9 | 21.3 |
| ebufn_8 | extracted | 3 | 34.5 | 27.8 | 25.4 | 21.9 | 22.6 |

| Cell | Netlist | Side state, 10 ps (%) | Side state, 20 ps (%) | Side state, 40 ps (%) | Side state, 10 ps, free TMAX (%) | Pin mean, 10 ps (%) | Pin mean, 20 ps (%) | Pin mean, 40 ps (%) | Pin mean, 10 ps, free TMAX (%) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2111oi_1 | plain | 0.0530 | 0.1555 | 0.4831 | 2.0068 | 0.0092 | 0.0372 | 0.0679 | 0.6384 |
| o32ai_4 | plain | 0.0714 | 0.2268 | 0.5397 | 2.0175 | 0.0128 | 0.0468 | 0.1501 | 0.9003 |
| xnor3_1 | plain | 0.0668 | 0.3103 | 0.6656 | 5.0107 | 0.0323 | 0.0896 | 0.4629 | 1.9417 |
| fa_2 | plain | 0.0308 | 0.0637 | 0.3541 | 1.1087 | 0.0075 | 0.0211 | 0.1143 | 0.4800 |
| mux4_1 | plain | 0.0613 | 0.2568 | 1.1439 | 5.0439 | 0.0091 | 0.0441 | 0.1799 | 1.3996 |
| ebufn_8 | plain | 0.0495 | 0.1369 | 0.2626 | 3.2137 | 0.0233 | 0.0633 | 0.1223 | 1.5163 |
| a2111oi_1 | extracted | 0.0245 | 0.1218 | 0.2882 | 2.0199 | 0.0075 | 0.0132 | 0.0762 | 0.5898 |
| o32ai_4 | extracted | 0.0509 | 0.1366 | 0.3252 | 2.2097 | 0.0046 | 0.0223 | 0.0677 | 1.1015 |
| xnor3_1 | extracted | 0.0280 | 0.1765 | 0.2134 | 1.8201 | 0.0076 | 0.0612 | 0.1258 | 1.4494 |
| fa_2 | extracted | 0.0169 | 0.0363 | 0.1796 | 0.8320 | 0.0045 | 0.0136 | 0.0761 | 0.5159 |
| mux4_1 | extracted | 0.0095 | 0.0613 | 0.4088 | 2.4992 | 0.0034 | 0.0166 | 0.0962 | 1.8535 |
| ebufn_8 | extracted | 0.0412 | 0.1093 | 0.2130 | 2.9822 | 0.0178 | 0.0461 | 0.0942 | 1.3912 |

The time falls with the step only where the transients outweigh the fixed cost of a session. Loading the models alone costs 3.4 s a session, and more on a busy machine (`doc/performance.md`). So mux4_1 and o32ai_4 gain most, while the small cells and the extracted cells with ladder sessions gain little.

We picked 20 ps. It keeps every side state within 0.31% of its value at 5 ps and every pin mean, which is what the library writes, within 0.09%. That is far inside the 1% by which rise and fall must differ before the writer gives them apart, and inside the 0.5% that playback allows. It passed every check and took 0.74 of the time of 10 ps over all runs, and 0.61 on mux4_1 with the plain netlist, whose one session holds the most transients. A 40 ps step saves another fifth, but it moves side states by up to 1.1% and one mean by 0.46%, nearly the whole playback tolerance. Playback measures with the same `RampTiming`, so it would not see a move that the step causes, and its tolerance serves here only as a yardstick. With 20 ps as the default, `Capacitance.RealHalvingTheStepMovesNoSideStateByMoreThanAPerMil` would compare 20 ps with 10 ps, where A1 of a2111oi_1 moves by up to 0.084% in the rows of this run, inside its 0.1% bound but with little room. Between 40 and 20 ps it moves by 0.18%, and the test would fail. We measured the tt corners only, so ss and ff at 20 ps are still to be checked. The study also ran before the 1e15 ohm shunt of the section "Floating nodes at the cold corner" went into the decks.

## In the written library

The standby job runs one capacitance session per cell and process beside the leakage session. Every input is measured over every side state of the other inputs, and ebufn_8's Z over the states with TE_B high. The library writes `capacitance` as the mean of rise and fall, and `rise_capacitance` and `fall_capacitance` as well where the two differ by more than 1% of the smaller. `idle-nadir playback` measures every written capacitance again in a transient deck of its own, `templates/playback_capacitance.sp`, and requires each within 0.5%. The leakage report gives every pin's rise and fall at the six standby corners.
