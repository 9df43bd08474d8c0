# ngspice session outputs

These files feed the parser tests of the leakage session. `make_cases.py` generates all of them but `failing_cell.sp`: it renders the two decks with `idle-nadir deck`, runs them in ngspice and derives the faulty outputs from the tt one. Run it from the project's root after a change to the deck template.

| File | What it is |
|---|---|
| `session_tt.sp`, `session_tt.out` | A real session of a2111oi_1 at tt, 125 C and 1.60 V, states 0 to 2, rendered from `templates/leakage.sp`, and its merged output stream |
| `session_ff.sp` | The same session at ff |
| `eta0_ff.out` | The ff session's real output with six lines of BSIM4's model-card warning `Warning: Eta0 = -0.0328 is negative.` added before the first point. Our sessions do not print it, because the kit's spinit sets `ng_nomodcheck`, so the lines were added in the form that ngspice's parameter check prints them. |
| `garbled_value.out` | `session_tt.out` with one value of point 1 spoilt |
| `missing_row.out` | `session_tt.out` without the row of point 1 |
| `extra_row.out` | `session_tt.out` with the row of point 1 twice |
| `transient_op.out` | `session_tt.out` where point 1 went through ngspice's "Transient op" fallback and printed currents that break KCL |
| `untied_message.out` | `session_tt.out` with a convergence message before the first point |
| `unknown_message.out` | `session_tt.out` with an error line that no known pattern matches, inside point 2 |
| `truncated.out` | `session_tt.out` cut off before point 2 |
| `failing_cell.sp` | A subcircuit whose operating point has no solution while its input A is high, for a real session that fails one point |
| `convergence_in_point.out` | `session_tt.out` where point 1 finds no operating point at its first attempt, in the form ngspice prints it when the session stops at a failed dynamic gmin stepping, and is solved at its second attempt after the retry marker and the banner of `reset` |
| `failed_every_attempt.out` | `session_tt.out` where point 1 finds no operating point at any of its four attempts |
| `retry_out_of_order.out` | `convergence_in_point.out` with the retry marker naming attempt 2 |
| `missing_retry.out` | `session_tt.out` where point 1 ends after a failed op without its retries |
| `retry_after_rows.out` | `session_tt.out` with a retry of point 1 after it printed both its rows |
| `breakdown_tt.sp`, `breakdown_tt.out` | A real session of a2111oi_1 at tt, 25 C and 1.80 V, states 31 and 0, with both points broken down by mechanism (`idle-nadir deck --breakdown`) |
| `breakdown_missing_row.out` | `breakdown_tt.out` without the row of point 0 after its op at the breakdown reltol |
| `breakdown_missing_first_row.out` | `breakdown_tt.out` without the row of point 0 after its own op, and its marker |
| `breakdown_garbled_row.out` | `breakdown_tt.out` with one value of point 0's row at the breakdown reltol spoilt |
| `breakdown_short_row.out` | `breakdown_tt.out` with the last value of that row dropped |
| `breakdown_left_out.out` | `breakdown_tt.out` where point 0 ends without its op at the breakdown reltol |
| `breakdown_failed_op.out` | `breakdown_tt.out` where point 0's op at the breakdown reltol finds no operating point |
