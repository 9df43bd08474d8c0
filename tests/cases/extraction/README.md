# Extracted subcircuits

These files feed the tests of the extraction check. `make_cases.py` generates all of them: it runs `idle-nadir extract` on a2111oi_1 and o32ai_4, copies what `templates/extract.tcl` and our post-processing wrote under `build/extracted`, and derives the edited copies from those two. Run it from the project's root after a build. The test `MagicExtraction.AllSixCellsMatchThePlainNetlist` fails when the two real files no longer hold what Magic writes.

| File | What it is |
|---|---|
| `sky130_fd_sc_hd__a2111oi_1.spice` | The real extraction of a2111oi_1, 10 transistors and 71 capacitors |
| `sky130_fd_sc_hd__o32ai_4.spice` | The real extraction of o32ai_4, 40 transistors and 77 capacitors |
| `a2111oi_1_width.spice` | a2111oi_1 with w of X6, the NMOS on B1, at 0.42 um instead of 0.65 um |
| `a2111oi_1_flavour.spice` | a2111oi_1 with X4, the PMOS on A1, a `pfet_01v8` instead of a `pfet_01v8_hvt` |
| `a2111oi_1_net.spice` | a2111oi_1 with the gate of X9 moved from A1 to A2 |
| `a2111oi_1_shuffled.spice` | a2111oi_1 with its devices and ports in a shuffled order |
| `o32ai_4_length.spice` | o32ai_4 with l of X13, one of the four NMOS fingers on B1, doubled to 0.3 um |
| `o32ai_4_missing.spice` | o32ai_4 without X13 |
| `o32ai_4_extra.spice` | o32ai_4 with X40, a second copy of X13, after the last device |
| `o32ai_4_reversed.spice` | o32ai_4 with its devices and ports in reverse order |
