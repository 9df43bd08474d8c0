# Capacitance session outputs

These files feed the capacitance tests. `make_cases.py` generates all of them but `a2111oi_1_A1_tt_25C_1v80.sp`: it takes the deck that the test `Capacitance.RenderedDeckIsTheCannedOne` writes into its run folder, runs it in ngspice and derives the faulty outputs from its output. Run the test and then the script from the project's root after a change to the deck template.

The canned plan measures a2111oi_1 at tt, at 125 C and 1.60 V and then at -40 C and 1.95 V. Each corner runs A1 with the other inputs low (point 0 and 3), A1 with A2 high (points 1 and 4) and B1 with the other inputs low (points 2 and 5).

| File | What it is |
|---|---|
| `session_tt.sp`, `session_tt.out` | The rendered deck of the canned plan and its real merged output stream |
| `garbled_value.out` | `session_tt.out` with the rise charge of point 1 spoilt |
| `missing_row.out` | `session_tt.out` without the row of point 1 |
| `unknown_message.out` | `session_tt.out` with an error line that no known pattern matches, inside point 2 |
| `stray_message.out` | `session_tt.out` with the same error line before the first point |
| `non_positive_charge.out` | `session_tt.out` with the sign of point 5's fall charge flipped |
| `timestep_too_small.out` | `session_tt.out` where the transient of point 3 stops on a time step that became too small, in the lines that ngspice prints for the failing cell of `tests/cases/ngspice` with a node of a2111oi_1 named instead, and the row that follows kept |
| `truncated.out` | `session_tt.out` cut off before point 4 |
| `a2111oi_1_A1_tt_25C_1v80.sp` | A second deck, written out in full rather than rendered from `templates/capacitance.sp`, for A1 of a2111oi_1 with the other inputs low. It ramps A1 with a PWL source on the trapezoidal rule and integrates the pin current on a 1 F capacitor through a current-controlled current source. |
