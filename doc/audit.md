# Audit of the shipped leakage

The kit ships Liberty for sky130_fd_sc_hd at 16 corners, and every file carries a leakage value for each input state of each cell. The audit compares those values with our own ngspice measurement of the same states, from the kit's plain netlist and from our extraction of its layout, and reports where they disagree. It judges the kit. Our own accuracy in the audit is judged apart, by signoff on the corrected Liberty that the audit writes.

## How the audit works

`idle-nadir audit` reads all 18 hd files. Each header is mapped to a corner from the name of its `operating_conditions` group, because every header says `process : 1.0` (design review L2), and the temperature and supply of the name must agree with the group's attributes, the `nom_*` values and the `voltage_map` of VPWR, VPB, VGND and VNB. The units and thresholds must be present and readable. A header that cannot be mapped fails the audit, and so does a corner outside the fixed set of `config/audit.toml` or a corner of the set without its file. The two `_ccsnoise` files repeat the names of ff_n40C_1v95 and ss_n40C_1v60. The audit compares the leakage of all 428 cells in each with its plain twin, value by value, and counts the corner once.

Our values come from the store that `idle-nadir standby` leaves. Its leakage sessions run every state of a cell at the audit's corners of their process too, in the same session as the standby corners, so the audit adds no model load of record. The definition of record is the one that we write: the power that VPWR, VPB, VGND and VNB deliver together at `gmin` 1e-18 S, or at the first step of the `gmin` ladder at which the point converges, with each disabled state of ebufn_8 at the larger of its two held values.

For each cell, corner and netlist, each shipped `when` is compared with the mean of the measured states that it covers, and the audit writes four kinds of finding under `build/audit` as CSV and Markdown.

| Finding | What it holds |
|---|---|
| state value | cell, corner, netlist, `when`, shipped and measured value in pW, and their ratio |
| coverage | a `when` set that misses an input state or covers one twice |
| mean | a `cell_leakage_power` that differs from the mean of the cell's `when` values by more than 0.1% |
| order | a pair of corners whose shipped order for one cell and state is the reverse of the measured one, by more than our own accuracy at either corner |

The median of |shipped/measured - 1| is taken over the state values of each corner and netlist, and gnuplot draws a histogram of log10(shipped/measured) for each. The specification bounds the median at 25% on extracted and 50% on plain netlists. A missed median judges the kit, so it stands in `signoff/pending` as `audit:median:CORNER/NETLIST` with a reason that starts with 'kit:' and gives the median. The audit fails when such a row is missing, gives another median, or stands for a median that is met.

Finally the audit writes its measured values at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95 as corrected Liberty, with the same writer as the standby library, and `signoff/audit_plain.toml` and `signoff/audit_extracted.toml` simulate them again. That is the audit's own accuracy gate, and CI fails when it fails.

## States under the floor

No current under 1e-14 A is more than a bound (design review B2). A state whose measured value lies under 1e-14 A times the supply therefore has no ratio. The audit counts it apart, lists it in `findings_unresolved.csv`, and leaves it out of the median, the histogram and the order finding. Only the extracted netlist has such states at these corners, up to 34 of 148 at ss_n40C_1v28.

At ss_n40C_1v60, 11 states of o32ai_4 extracted sum to a negative power, because VPB reads about +1.1 fA, the error that review B2 found in this cell. The writer cannot write a negative leakage, so it gives each such state the floor, 16 fW at 1.60 V, names the states in the file's comment, and playback judges them as upper bounds. `lib/extracted/ss_n40C_1v60/sky130_fd_sc_hd__o32ai_4.lib` is that file.

## Results

These figures come from run M, `make all` with an empty `build/cache` and `build/store`, from 08:35 to 08:44 UTC on 2026-12-23 at the commit "Audit of the kit's shipped leakage at the 16 hd corners: header mapping, findings, medians, histograms, definition study and corrected Liberty", on 8 cores with two simulation workers. The audit compared 4,516 state values and set 220 apart under the floor.

### Medians

The kit's values miss the specification's bound at 31 of the 32 corners and netlists, and meet it only at ff_n40C_1v76 on the plain netlist. At the 100 C corners every shipped value lies above ours, by a quarter of a decade to four decades, and by more than a decade in 1,218 of the 1,480 state values. At the -40 C corners and at 25 C the shipped values scatter about ours. 61% of those state values lie within half a decade of ours, and the longer tail is the one where the kit ships less than we measure, with 444 values more than a decade under ours and 93 more than a decade over.

| Corner | Netlist | States compared | Under the floor | Median | Limit | Result |
|---|---|---:|---:|---:|---:|---|
| tt_025C_1v80 | plain | 148 | 0 | 72.1% | 50% | missed |
| tt_025C_1v80 | extracted | 148 | 0 | 71.9% | 25% | missed |
| tt_100C_1v80 | plain | 148 | 0 | 3545% | 50% | missed |
| tt_100C_1v80 | extracted | 148 | 0 | 2625% | 25% | missed |
| ss_n40C_1v28 | plain | 148 | 0 | 53.6% | 50% | missed |
| ss_n40C_1v28 | extracted | 114 | 34 | 68.5% | 25% | missed |
| ss_n40C_1v35 | plain | 148 | 0 | 53.4% | 50% | missed |
| ss_n40C_1v35 | extracted | 118 | 30 | 55.6% | 25% | missed |
| ss_n40C_1v40 | plain | 148 | 0 | 55.1% | 50% | missed |
| ss_n40C_1v40 | extracted | 118 | 30 | 56.9% | 25% | missed |
| ss_n40C_1v44 | plain | 148 | 0 | 56.2% | 50% | missed |
| ss_n40C_1v44 | extracted | 118 | 30 | 63.3% | 25% | missed |
| ss_n40C_1v60 | plain | 148 | 0 | 54.8% | 50% | missed |
| ss_n40C_1v60 | extracted | 118 | 30 | 68.9% | 25% | missed |
| ss_n40C_1v76 | plain | 148 | 0 | 63.1% | 50% | missed |
| ss_n40C_1v76 | extracted | 121 | 27 | 58.9% | 25% | missed |
| ss_100C_1v40 | plain | 148 | 0 | 131690% | 50% | missed |
| ss_100C_1v40 | extracted | 148 | 0 | 38160% | 25% | missed |
| ss_100C_1v60 | plain | 148 | 0 | 117318% | 50% | missed |
| ss_100C_1v60 | extracted | 148 | 0 | 46447% | 25% | missed |
| ff_n40C_1v56 | plain | 148 | 0 | 58.3% | 50% | missed |
| ff_n40C_1v56 | extracted | 131 | 17 | 62.2% | 25% | missed |
| ff_n40C_1v65 | plain | 148 | 0 | 56.7% | 50% | missed |
| ff_n40C_1v65 | extracted | 131 | 17 | 68.8% | 25% | missed |
| ff_n40C_1v76 | plain | 148 | 0 | 38.2% | 50% | met |
| ff_n40C_1v76 | extracted | 145 | 3 | 79.5% | 25% | missed |
| ff_n40C_1v95 | plain | 148 | 0 | 52.0% | 50% | missed |
| ff_n40C_1v95 | extracted | 146 | 2 | 71.4% | 25% | missed |
| ff_100C_1v65 | plain | 148 | 0 | 2038% | 50% | missed |
| ff_100C_1v65 | extracted | 148 | 0 | 1996% | 25% | missed |
| ff_100C_1v95 | plain | 148 | 0 | 2114% | 50% | missed |
| ff_100C_1v95 | extracted | 148 | 0 | 2085% | 25% | missed |

![log10(shipped/measured) for every corner, plain and extracted](audit/histograms.png)

`idle-nadir audit` drew this figure with gnuplot as `build/audit/histograms.png`, and it was reduced to 32 colours with ImageMagick's `convert` before it was committed. The 32 single histograms lie under `build/audit/plots`.

### Largest findings

The state values furthest from ours, five each way, are these.

| Cell | Corner | Netlist | When | Shipped (pW) | Measured (pW) | Shipped over measured |
|---|---|---|---|---:|---:|---:|
| mux4_1 | ss_100C_1v40 | plain | `!A0&A1&!A2&!A3&S0&S1` | 2.402e+04 | 1.996 | 1.204e+04 |
| mux4_1 | ss_100C_1v40 | plain | `!A0&A1&A2&!A3&S0&S1` | 2.436e+04 | 2.078 | 1.173e+04 |
| mux4_1 | ss_100C_1v40 | plain | `A0&A1&!A2&!A3&S0&S1` | 2.164e+04 | 1.947 | 1.111e+04 |
| mux4_1 | ss_100C_1v40 | plain | `A0&A1&A2&!A3&S0&S1` | 2.197e+04 | 2.029 | 1.083e+04 |
| mux4_1 | ss_100C_1v40 | plain | `!A0&!A1&!A2&!A3&S0&S1` | 1.543e+04 | 1.48 | 1.043e+04 |
| mux4_1 | ff_n40C_1v95 | plain | `A0&A1&A2&A3&S0&S1` | 0.1821 | 56.53 | 0.003221 |
| mux4_1 | ff_n40C_1v95 | extracted | `A0&A1&A2&A3&S0&S1` | 0.1821 | 56.25 | 0.003237 |
| mux4_1 | ff_n40C_1v95 | plain | `A0&A1&!A2&A3&S0&S1` | 0.1961 | 56.53 | 0.003469 |
| mux4_1 | ff_n40C_1v95 | extracted | `A0&A1&!A2&A3&S0&S1` | 0.1961 | 56.25 | 0.003486 |
| mux4_1 | ff_n40C_1v95 | plain | `!A0&A1&A2&A3&S0&S1` | 0.1989 | 56.53 | 0.003518 |

The shipped mux4_1 leaks 24 nW at ss_100C_1v40 in states where the kit's own models give 2 pW. At ff_n40C_1v95 it is the other way round: the kit ships 0.18 pW where we measure 56 pW. 99.95% of ours comes through VPB, and nearly all of that is gate-induced drain leakage of the cell's `pfet_01v8_hvt`, which the section on the cold corner of mux4_1 below takes apart.

No `when` set of the six cells misses or repeats a state at any corner, and every `cell_leakage_power` is the mean of its cell's `when` values within 0.1%, so there are no coverage or mean findings. There are 2,904 order findings. The largest pair a hot ss corner with the cold ff corner.

| Cell | Netlist | When | First | Second | Shipped first/second | Measured first/second |
|---|---|---|---|---|---:|---:|
| mux4_1 | plain | `!A0&A1&!A2&A3&S0&S1` | ss_100C_1v40 | ff_n40C_1v95 | 9.056e+04 | 0.08452 |
| mux4_1 | plain | `A0&A1&!A2&A3&S0&S1` | ss_100C_1v40 | ff_n40C_1v95 | 8.615e+04 | 0.08365 |
| mux4_1 | plain | `!A0&A1&A2&A3&S0&S1` | ss_100C_1v40 | ff_n40C_1v95 | 8.596e+04 | 0.08365 |
| mux4_1 | plain | `A0&A1&A2&A3&S0&S1` | ss_100C_1v40 | ff_n40C_1v95 | 8.079e+04 | 0.08279 |
| mux4_1 | plain | `A0&!A1&A2&!A3&!S0&S1` | ss_100C_1v40 | ff_n40C_1v95 | 6.802e+04 | 0.09884 |

In our measurement, mux4_1 leaks more at -40 C and 1.95 V than at 100 C and 1.40 V, because the gate-induced drain leakage of the kit's `pfet_01v8_hvt` grows with the supply and does not move with temperature. The shipped values rise by five decades from the cold corner to the hot one instead.

### The cold corner of mux4_1

The leakage of mux4_1 at ff_n40C_1v95 is gate-induced drain leakage (GIDL), and five of its `pfet_01v8_hvt` carry nearly all of it. BSIM4 prints it as the instance quantity `igidl`, and as `igisl` where it flows at the source side. The deck `tests/cases/audit/mux4_1_cold_gidl.sp` solves the kit's plain mux4_1 at ff, -40 C and 1.95 V with every input high (`A0&A1&A2&A3&S0&S1`), each supply on its own source, and prints VPB's current and both GIDL currents of all 13 `pfet_01v8_hvt`. For a PMOS both are normalised by type, so a positive value flows from the bulk, VPB, into the device's drain or source. VPB delivers 28.977 pA, and GIDL carries 28.838 pA of it, 99.5%. Each of the five devices below has its gate high and a drain or source held within 40 nV of 0 V.

| Device | Gate | GIDL at the drain (pA) | GIDL at the source (pA) | Share of VPB's current |
|---|---|---:|---:|---:|
| X0 | S1 | 4.761 | 4.761 | 32.9% |
| X1 | S0 | 0 | 4.761 | 16.4% |
| X7 | S0 | 4.761 | 0 | 16.4% |
| X18 | S0 | 4.761 | 0 | 16.4% |
| X20 | S1 | 0 | 4.761 | 16.4% |

Together these five carry 98.6%. X8 and X15 carry 0.137 pA each at the drain, 0.5% apiece, since their drains, a_923_363# and a_27_413#, sit at 0.48 V, and fourteen undrawn junctions of the `pfet_01v8_hvt` carry the remaining 0.14 pA at 1.0e-14 A each, as their `ibd` and `ibs` in the same deck show. `MuxColdCorner.GidlCarriesTheWellCurrent` runs the deck in every test run and checks that the GIDL of all 13 devices sums to between 99% and 100.5% of VPB's current, and that exactly these five carry more than 1% each.

Every `pfet_01v8_hvt` of the cell but X9 is 0.42 um wide and 0.15 um long, so ngspice takes it from the bin `phighvt_model.48` (L 0.15 to 0.18 um, W 0.42 to 0.55 um) of `libs.tech/combined/continuous/models_fet.spice`, the model file of the combined library that our decks load. Every section of the library loads this file, so the bin and its GIDL parameters are the same at tt, ss and ff. They are these, with lagidl, wagidl and pagidl the length, width and area terms of agidl.

| Parameter | Value |
|---|---:|
| agidl | 1.1204e-8 |
| lagidl, wagidl, pagidl | -2.658e-15, -5.019e-15, 1.412e-21 |
| bgidl | 1e9 |
| cgidl | 300 |
| egidl | 0.1 |

The card sets `version = 4.5`, and the GIDL equation of BSIM4.5 has no temperature term, so GIDL stays flat from -40 C to 125 C. It rises steeply with the supply, because the drain-to-gate voltage enters its exponent. Two runs of the same deck with one change each, which we did not commit, gave this. With the temperature at 125 C, X0 carries 4.761 pA at each side as at -40 C, and with its supplies and inputs at 1.60 V it carries 0.435 pA at each side, eleven times less. The kit's other ngspice library, under `libs.tech/ngspice`, takes `pfet_01v8_hvt` at ff from `sky130_fd_pr__pfet_01v8_hvt__ff.pm3.spice` instead, where this size falls in `sky130_fd_pr__pfet_01v8_hvt__model.188` with agidl = 4.609e-8. Our decks do not load that file.

### Definition study

The study measures the states again under the definitions that a characteriser might have used: the power that VPWR alone delivers, ngspice's default `gmin` of 1e-12 S, and for the extracted netlist the n-well to substrate diode. Magic writes the n-well's area and perimeter on the VPB node of its `.ext` file (6.5163 um^2 and 11.33 um for a2111oi_1, the drawn rectangle), and one deck per process solves the kit's `sky130_fd_pr__model__parasitic__diode_pd2nw` between VNB and VPB at each corner. The diode sits between two supply nodes held by ideal sources, so its power adds to every state of its cell. The study changes nothing that we write. A cell of the table gives the median, and in brackets the states that fell under the floor under that definition.

| Corner | Netlist | Record | VPWR only | With the n-well diode | Default gmin |
|---|---|---:|---:|---:|---:|
| tt_025C_1v80 | plain | 72.1% | 1950% (33 under) |  | 89.2% |
| tt_025C_1v80 | extracted | 71.9% | 2552% (33 under) | 71.9% | 89.2% |
| tt_100C_1v80 | plain | 3545% | 4820% |  | 2095% |
| tt_100C_1v80 | extracted | 2625% | 4802% | 2485% | 1786% |
| ss_n40C_1v28 | plain | 53.6% | 34.2% (51 under) |  | 99.4% |
| ss_n40C_1v28 | extracted | 68.5% (34 under) | none above the floor | 68.5% (34 under) | 99.4% |
| ss_n40C_1v35 | plain | 53.4% | 53.2% (51 under) |  | 99.3% |
| ss_n40C_1v35 | extracted | 55.6% (30 under) | none above the floor | 55.6% (30 under) | 99.3% |
| ss_n40C_1v40 | plain | 55.1% | 72.4% (51 under) |  | 99.2% |
| ss_n40C_1v40 | extracted | 56.9% (30 under) | none above the floor | 56.9% (30 under) | 99.2% |
| ss_n40C_1v44 | plain | 56.2% | 95.3% (51 under) |  | 99.1% |
| ss_n40C_1v44 | extracted | 63.3% (30 under) | none above the floor | 63.3% (30 under) | 99.1% |
| ss_n40C_1v60 | plain | 54.8% | 246.7% (51 under) |  | 98.1% |
| ss_n40C_1v60 | extracted | 68.9% (30 under) | none above the floor | 68.9% (30 under) | 98.0% |
| ss_n40C_1v76 | plain | 63.1% | 763.3% (51 under) |  | 95.9% |
| ss_n40C_1v76 | extracted | 58.9% (27 under) | none above the floor | 58.9% (27 under) | 95.9% |
| ss_100C_1v40 | plain | 131690% | 158907% |  | 22666% |
| ss_100C_1v40 | extracted | 38160% | 111345% (7 under) | 33634% | 15818% |
| ss_100C_1v60 | plain | 117318% | 182819% |  | 24746% |
| ss_100C_1v60 | extracted | 46447% | 131704% (7 under) | 40991% | 18088% |
| ff_n40C_1v56 | plain | 58.3% | 169.6% (51 under) |  | 98.5% |
| ff_n40C_1v56 | extracted | 62.2% (17 under) | 1513% (134 under) | 62.2% (17 under) | 98.4% |
| ff_n40C_1v65 | plain | 56.7% | 353.9% (51 under) |  | 97.6% |
| ff_n40C_1v65 | extracted | 68.8% (17 under) | 813.2% (133 under) | 68.8% (17 under) | 97.6% |
| ff_n40C_1v76 | plain | 38.2% | 730.3% (51 under) |  | 96.0% |
| ff_n40C_1v76 | extracted | 79.5% (3 under) | 651.5% (129 under) | 79.5% (3 under) | 96.0% |
| ff_n40C_1v95 | plain | 52.0% | 2248% (51 under) |  | 91.9% |
| ff_n40C_1v95 | extracted | 71.4% (2 under) | 689.8% (127 under) | 71.4% (2 under) | 91.9% |
| ff_100C_1v65 | plain | 2038% | 2043% |  | 1902% |
| ff_100C_1v65 | extracted | 1996% | 2015% | 1987% | 1832% |
| ff_100C_1v95 | plain | 2114% | 2139% |  | 1990% |
| ff_100C_1v95 | extracted | 2085% | 2120% | 2076% | 1915% |

No definition brings the kit's values near ours at the hot corners. There the n-well diode lowers the extracted median by 12% at most, and the default `gmin` lowers the medians by up to a factor of six but leaves every one above 1,500%. At the cold corners the default `gmin` adds picoamperes to every junction, and the medians rise to between 92% and 99% (89% at 25 C), so the kit's values do not come from that `gmin` either. VPWR alone leaves most cold states under the floor, since their leakage flows through VPB, and it meets the plain bound only at ss_n40C_1v28 (34.2%, over the 97 states that it leaves above the floor), which the pending row of that corner says.

### Corrected Liberty

The audit wrote all 36 files of the three written corners, and playback passed every value of them. In run N, `.ci/run` on a clean clone at the commit "Audit documents, histogram overview, audit timing bench and four signoff runs in CI", `signoff/audit_plain.toml` passed 141 of 141 arc items and `signoff/audit_extracted.toml` 132 of 132, with every liberty, logic and rebuilt item, and both ended SIGNOFF PASS.

## Running it

`make audit` runs `idle-nadir audit` after `make standby`. It writes `findings.md`, the CSV files, `definitions.md` and `definitions.csv`, the plots under `build/audit` and the corrected Liberty under `build/lib/NETLIST/CORNER`. `bench/audit_time.sh` times the audit with an empty and with a warm result cache, and `doc/performance.md` gives its figures.
