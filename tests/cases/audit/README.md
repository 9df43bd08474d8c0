# Audit cases

These inputs feed the unit tests of the audit's findings.

## Coverage and histogram cases

Both libraries were written by hand for `tests/unit/test_findings.cpp`. Each holds one cell of three inputs, A, B and C, with `leakage_power` groups whose values are made up. A state is written as the levels of A, B and C in that order.

| File | What it is |
|---|---|
| `coverage_missing.lib` | Five whens of `cov3_missing` that leave out the state `101` and cover every other state once |
| `coverage_overlap.lib` | Four whens of `cov3_overlap` that cover every state and cover `011` and `111` twice |

The histogram tests write their data files and plots under the build folder, so they have no case here.
