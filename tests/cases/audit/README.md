# Audit cases

These files feed the tests of the audit's code. Each part of the audit keeps its own files here under its own prefix.

## Header mapping and second simulation

The `header/` folder holds two small libraries written for `tests/unit/test_shipped.cpp`, each named as its library so that the mapping's name check passes. `sky130_fd_sc_hd__tt_025C_1v80.lib` lays out a header as the kit's hd files do, with two cells whose leakage values are made up. `sky130_fd_sc_hd__tt_025C_1p80.lib` is the same file with the condition written `1p80`, a name that does not parse, so its mapping must fail. The other header faults are edits of the first file that the tests make in their run folders.

`second_a2111oi_1_tt_100C_1v80_B1.sp` is a plain op deck of its own for a2111oi_1 at the shipped corner tt_100C_1v80 with B1 high, written out in full, for `AuditSecondSimulation.ShippedCornerStateAgreesWithASecondDeck`.

`mux4_1_cold_gidl.sp` solves the kit's plain mux4_1 at ff, -40 C and 1.95 V with every input high, each supply on its own source, and prints the four supply currents and `igidl` and `igisl` of each of the cell's 13 pfet_01v8_hvt, for `MuxColdCorner.GidlCarriesTheWellCurrent`. It is not generated.

## Coverage and histogram cases

Both libraries were written for `tests/unit/test_findings.cpp` and are not generated. Each holds one cell of three inputs, A, B and C, with `leakage_power` groups whose values are made up. A state is written as the levels of A, B and C in that order.

| File | What it is |
|---|---|
| `coverage_missing.lib` | Five whens of `cov3_missing` that leave out the state `101` and cover every other state once |
| `coverage_overlap.lib` | Four whens of `cov3_overlap` that cover every state and cover `011` and `111` twice |

The histogram tests write their data files and plots under the build folder, so they have no case here.

## Well diode cases

The `well_` files feed the tests of the n-well diode of the definition study (`WellDiodeGeometry`, `WellDiodeOutput` and `WellDiodeReal`). `well_make_cases.py` generates all of them but `well_diode_tt.sp`. Run it from the project's root, with the folder of Magic's runs as its argument where the project's own `build/extracted/magic` holds none.

The two real `.ext` files were made by Magic through our extraction step (`extract_cells`, which runs `templates/extract.tcl`) in the main worktree, and copied from its `build/extracted/magic/CELL/CELL.ext`. A fresh run of the test `MagicExtraction.AllSixCellsMatchThePlainNetlist` writes the same lines, but for the order of the `cap` lines, which Magic changes from run to run. The script derives the edited `.ext` files from the a2111oi_1 copy. In the node line of VPB, the nwell class is the fifth and sixth number after the tile type `nw`.

| File | What it is |
|---|---|
| `well_sky130_fd_sc_hd__a2111oi_1.ext` | Magic's real `.ext` of a2111oi_1. VPB carries 260652 units of nwell area and 2266 of perimeter, 6.5163 um^2 and 11.33 um at 0.005 um a unit |
| `well_sky130_fd_sc_hd__o32ai_4.ext` | Magic's real `.ext` of o32ai_4, with 16.8525 um^2 and 24.21 um of n-well |
| `well_no_vpb.ext` | The a2111oi_1 file without the node line of VPB |
| `well_garbled_area.ext` | The a2111oi_1 file with the nwell area of VPB spoilt to `2606S2` |
| `well_least_area.ext` | The a2111oi_1 file with an n-well of one unit of area and four of perimeter, the least that reads |
| `well_short_node.ext` | The a2111oi_1 file with the last area and perimeter of the VPB line cut off |
| `well_no_scale.ext` | The a2111oi_1 file without its scale line |
| `well_garbled_scale.ext` | The a2111oi_1 file with the scale line's third number spoilt to `5OOOOO` |
| `well_si_style.ext` | The a2111oi_1 file as if extracted in style `ngspice(si)`, whose scale is `1000 1 0.5` |

`well_diode_tt.sp` is the deck that `render_well_diode_deck` makes of the two real cells at tt, 30 C and 1.80 V, 125 C and 1.95 V, and -40 C and 1.60 V. The test `WellDiodeOutput.RenderedDeckIsTheCannedOne` fails when the template no longer renders it, and leaves the fresh deck in its run folder. Copy that over the case and run the script again. The script runs the deck in ngspice and edits the outputs below from the real one.

| File | What it is |
|---|---|
| `well_diode_tt.sp`, `well_diode_tt.out` | The deck and its real merged output stream |
| `well_missing_row.out` | The real output without the row of o32ai_4 at 125 C |
| `well_garbled_value.out` | The real output with the well current of o32ai_4 at 125 C spoilt |
| `well_unknown_line.out` | The real output with an error line that no known pattern matches, after the row of a2111oi_1 at 125 C |
| `well_swapped_rows.out` | The real output with the two rows at 125 C swapped |
| `well_extra_row.out` | The real output with the row of o32ai_4 at 30 C twice |
| `well_truncated.out` | The real output cut off before the row of o32ai_4 at 125 C |
| `well_substrate.out` | The real output with the substrate current of o32ai_4 at 125 C off in its fifth digit |
| `well_unsolved.out` | The real output where the op at 125 C finds no operating point, in the form that `tests/cases/ngspice` uses for a failed op, followed by the deck's probe and its unsolved marker in place of the two rows |
