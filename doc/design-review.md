# Design review findings

The design review of the plan found fifteen faults, labelled O1 to O5 (ordinary operation), L1 to L5 (limits, errors and mode changes) and B1 to B5 (budgets). This table gives, for each finding, the test or run that shows its fix, or the issue and pending row that will build it. Test names are GoogleTest names under `tests/unit/`. The second review's cases about the three-state output are in `doc/design_review.rst`.

| Finding | State | Shown by, or still to build |
|---|---|---|
| O1. One Liberty file judged against two netlists | fixed for the plain netlist | The writer puts each file under `build/lib/NETLIST/CORNER/CELL.lib` (`LibertyStep.WritesEveryCornerOfAGoodStore`), and `signoff/standby_plain.toml` reads only `build/lib/plain`. The extracted configuration comes with the issue "Magic extraction of all six cells, the extracted standby corners, and the result cache". |
| O2. Extracted netlists do not converge at the cold corner | the ladder is built, the extracted case is not | `GminLadder.PointSolvedAtThirdStepKeepsThatGmin`, `GminLadder.PointFailingAtEveryStepFailsByName`, `RealSession.FailingOperatingPointIsTiedToItsPoint`, `SessionOutput.TransientOpFallbackFailsItsPoint`, `PointChecks.CurrentSumFloorOfTenFemtoamperes`, `PointChecks.GminSensitivityJustInsideAndPast`, `GminLadder.SensitivityIsJudgedOnTheLeastLeakingState`. a2111oi_1 extracted at -40 C and 1.95 V belongs to the extraction issue (`idle-nadir:unbuilt:standby_extracted`). |
| O3. OpenSTA took internal nets of a block at a duty of 0.5 | not built | `idle-nadir:unbuilt:block-standby`; no issue is filed for it yet |
| O4. The audit median gate was vacuous or always red | the pending rule is built, the audit is not | `Pending.AuditMedianNeedsAKitFinding` and `Pending.MissedAccuracyGatesMayNotStand`. The audit is the issue "Audit of the kit's shipped leakage at all 16 hd corners" (`idle-nadir:unbuilt:audit`). |
| O5. The disabled three-state output is never judged by signoff | not built, fix revised | The issue "The other four cells, pin capacitance, the three-state output and playback". The second review showed that a 1e15 ohm tie leaves Z floating, so the fix now holds Z with an ideal source at each rail (`idle-nadir:unbuilt:three-state`). |
| L1. The logarithm of a supply current at the noise floor is not finite | partly | Every point check fails on a value that is not finite (`PointChecks.CurrentSumNotFiniteFails`), and the writer refuses a power that is not finite and positive (`Writer` tests of `format_picowatt`). The fit of the total power is `idle-nadir:unbuilt:fits`. |
| L2. The audit's process and corner list were unreadable | not built | the audit issue (`idle-nadir:unbuilt:audit`) |
| L3. The doubled NMOS length moves leakage by under 2% | not built | the extraction issue (`idle-nadir:unbuilt:fault/nmos-length`) |
| L4. The planted Celsius fault changed no written value | not built | `idle-nadir:unbuilt:fits/hand-check` and `idle-nadir:unbuilt:fault/celsius-vt` |
| L5. Convergence messages landed at the wrong point | fixed | `RealSession.FailingOperatingPointIsTiedToItsPoint` runs a deck whose second point has no operating point and finds the messages between that point's markers only. `SessionOutput.UntiedMessageFails`, `SessionOutput.MissingRowFails`, `SessionOutput.ExtraRowFails`, `SessionOutput.TruncatedOutputFails` and `SessionOutput.WrongPointCountFails` cover the exact row count. |
| B1. A session of 3,000 points was quadratic | fixed | `destroy all` after every point in `templates/leakage.sp`, and the benchmark in `doc/performance.md` |
| B2. The KCL bound sat below o32ai_4's numerical floor | fixed | `RealSession.NoiseFloorCaseOfO32ai4Passes` (o32ai_4 at ss, -40 C, 1.80 V with only A3 high), `PointChecks.CurrentSumFloorOfTenFemtoamperes`, `PointChecks.InputCurrentFloor`, and `LeakageReport.ShareUnderTheFloorIsABound` for the rule that no current under 1e-14 A is reported as more than a bound |
| B3. A per-supply fit meets currents of the wrong sign | not built | `idle-nadir:unbuilt:fits`; the store already keeps the total power of every point |
| B4. One Monte Carlo deck per sample costs 100 model loads | not built | `idle-nadir:unbuilt:monte-carlo` |
| B5. CI had no time budget and the faults could take 25 to 50 minutes | partly | Decks name the kit through `$PDK_ROOT` and the project's files by relative paths (`Deck.RunsAreMergedAndNegativeValuesBracketed`), and the one planted fault is listed in one configuration only. The cache and the CI time table come with the extraction issue (`idle-nadir:unbuilt:result-cache`). |
