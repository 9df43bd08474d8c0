# Device cases

These files feed the tests of the device sessions and the hand check of the fits. `make_cases.py` writes the CSV files and the small session from a full run of `idle-nadir report-fits`. The hand values, the second deck and the small netlist are not generated.

| File | What it is |
|---|---|
| `nfet_01v8_tt_sweep_25C.csv` | The 25 C gate sweep of nfet_01v8 at tt, W = 1 um and L = 0.15 um, drain at 1.80 V, cut from the device store: drive, then the drain, gate, source and bulk currents, signed so that an off device leaks positive currents |
| `nfet_01v8_tt_off.csv` | Every off point of the same session over the fit grid |
| `hand_model.toml` | fV at 1.40 V and 25 C, and the rise of the off channel current from 25 C to 50 C, each worked from `nfet_01v8_tt_off.csv`, against which the tests hold the fitted fV and fT models |
| `hand_check.toml` | n at 25 C from two points of the sweep, and the doubling temperature from the off channel currents at 25 C and 50 C and 1.80 V, each with its working. `idle-nadir check-fits` and the tests compare the fits with them. |
| `session_pfet_01v8_hvt_tt.sp`, `.out` | A small session of pfet_01v8_hvt at tt (25 C and 50 C, 1.60 V and 1.80 V, gate drives 0, 0.3 and 0.6 V) rendered by `idle-nadir deck --flavour`, and its merged output stream. It holds the unit instances of the six widths that the standby cells draw and of the three junctions, so each off row is followed by its unit row. The parser tests spoil copies of it in memory. |
| `second_nfet_01v8_tt_25C.sp` | A deck written out in full with the gate of an nfet_01v8 on node 0, for the second simulation of one off point |
| `drawn_geometry.spice` | A small subcircuit for the netlist reader: a line as Magic writes it, with `ad`, `as`, `pd` and `ps`, two lines of the kit's plain netlist without them, and a device of two fingers whose geometry sits on a continuation line |
| `junction_geometry.sp`, `.out` | Three nfet_01v8 at tt, each on its own sources with the gate at 0 V and the drain at 1.80 V: W 0.42 um and 2 um with no junction geometry, and W 0.42 um with ad = as = 0.1218 um^2 and pd = ps = 1.42 um. It prints `ibd` of each at -40, 25 and 125 C. The output is the deck's merged stream as recorded, which `idle-nadir report-leakage` quotes and `JunctionGeometry.UndrawnIsFixedAndDrawnFollowsTemperature` compares with a fresh run |

After a change to the deck template or to the kit, run `build/idle-nadir report-fits` and then `python3 tests/cases/device/make_cases.py`. If the two sweep points or the two off currents of `hand_check.toml` move, work its values again from the new CSV files, since `idle-nadir check-fits` refuses a case whose points are not in the store.

After a change to the kit, run the junction deck again from a folder that holds the kit's spinit as `.spiceinit`, with `OMP_NUM_THREADS=1 stdbuf -oL -eL ngspice -b`, and write its merged output over `junction_geometry.out`.
