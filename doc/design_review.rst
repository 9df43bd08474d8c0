Design review
=============

The plan ("Idle-Nadir architecture") went through five reviews. The first
looked for faults in ordinary operation (O1 to O5), in limits, errors and mode
changes (L1 to L5), and in budgets (B1 to B5). The second looked at the
disabled three-state output (S1 to S3), and the third at the device fits and
the corners written from the model (F1 to F3). The fourth looked at the load
structure of the sessions, the state model, the Monte Carlo check and block
standby (N1 to N5), and its rows join this table as their issues are built.
The fifth ran the audit and the device fits as built again with decks of its
own (J1 to J3), and then the changed plan for the bulk current, leakage by
mechanism and the state model (M1 to M5). This table gives one row per
finding: the failing case, its severity, the fix or the reason for none, and
the test or run that shows the fix. A part that is not built yet names its
row in ``signoff/pending``, whose reason carries the rule that the fix sets.

Test names are GoogleTest names under ``tests/unit/``.

Severity
--------

========  ==============================================================
Severity  Meaning
========  ==============================================================
high      Left as planned, a written value would be wrong, or a wrong
          value would pass a check.
medium    A gate or CI could never pass, or a check could not run, but
          no wrong value would be written.
low       A planted fault or a figure would not show what it is meant to.
========  ==============================================================

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Shown by, or still to build
   * - O1
     - One Liberty file under ``build/lib/CORNER`` was judged against both
       netlists, whose values differ by 1.26 to 10.7 times at
       tt_125C_1v60.
     - high
     - Write each file under ``build/lib/NETLIST/CORNER/CELL.lib``, and let
       each configuration read only its own netlist.
     - Fixed. ``LibertyStep.WritesEveryCornerOfAGoodStore``.
       ``signoff/standby_plain.toml`` reads only ``build/lib/plain`` and
       ``signoff/standby_extracted.toml`` only ``build/lib/extracted``.
       The leakage report gives extracted over plain for every state.
   * - O2
     - a2111oi_1 extracted, at -40 C and 1.95 V, converges in five states
       only at ``gmin`` 1e-15 S, and ngspice's "Transient op" fallback
       prints currents that break KCL by 27 nA.
     - high
     - A ``gmin`` ladder from 1e-18 to 1e-15 S in fresh sessions, recorded
       per point. The fallback counts as a failure, and each point's
       sensitivity to ``gmin`` is checked.
     - Fixed. ``GminLadder.PointSolvedAtThirdStepKeepsThatGmin``,
       ``GminLadder.PointFailingAtEveryStepFailsByName``,
       ``GminLadder.SensitivityIsJudgedOnTheLeastLeakingState``,
       ``SessionOutput.TransientOpFallbackFailsItsPoint`` and
       ``PointChecks.GminSensitivityJustInsideAndPast``. The capacitance
       sessions and the playback decks climb the same ladder
       (``CapacitanceLadder.*`` and ``PlaybackLadder.*``). The extracted
       standby corners are written and played back, and the leakage report
       lists every point solved above 1e-18 S.
   * - O3
     - OpenSTA propagates activity only along timing arcs, so every internal
       net of a block took a duty of 0.5. A ripple adder read 106.4 pW
       against 96.0 pW in ngspice, 10.8%.
     - high
     - Evaluate the mapped netlist's logic for each state and set every
       net's duty with ``set_power_activity -pins``, with a case of two
       chained cells.
     - ``idle-nadir:unbuilt:block-standby``
   * - O4
     - The audit's median gate dropped a missing corner from its set, so an
       empty set passed, while a listed miss failed CI at every run.
     - medium
     - A fixed set of 16 corners on both netlists. A missed median judges
       the kit and stands in ``signoff/pending`` with a reason that starts
       with 'kit:'. The audit's own accuracy is a gate.
     - Fixed. ``Pending.AuditMedianNeedsAKitFinding``,
       ``Pending.MissedAccuracyGatesMayNotStand``,
       ``AuditPendingRows.EachMissedMedianNeedsItsKitRow`` and
       ``AuditComparison.WhatCannotBeComparedIsAnError``. ``idle-nadir audit``
       takes a median at all 32 corners and netlists, fails on a corner it
       cannot measure, and requires each missed median's 'kit:' row. The
       audit's corrected Liberty passes ``signoff/audit_plain.toml`` and
       ``signoff/audit_extracted.toml`` in CI.
   * - O5
     - signoff skips states whose output floats, and the disabled states
       are ebufn_8's least leaking ones, so nothing judges them.
     - high
     - Our own check on the disabled states, and playback of the held
       condition. The first fix, a bracket between values with Z tied
       through 1e15 ohm, was wrong (S1 to S3).
     - Fixed. ``ThreeState.FloatingValueJustUnderAndPastTheLowerHeldOne``,
       ``ThreeState.ForcedCurrentJustUnderAndPastTheFloorOnEachSide``,
       ``LibertyStep.FloatingValueAboveAHeldOneLeavesTheCornerOut`` and
       ``RealSession.PlaybackOfWrongValuesMissesEveryOne``. The standby job
       checks every disabled state of ebufn_8 at the six standby corners.
   * - L1
     - a2111oi_1 at tt, -40 C and 1.95 V prints exactly 0 A for VPWR in
       four states, so a per-supply ln I fit gives NaN, and
       ``error > bound`` is false for NaN.
     - high
     - Fit the total leakage power, which is tens of femtowatts at least,
       and fail a cell on any value that is not finite.
     - Fixed. ``PointChecks.CurrentSumNotFiniteFails`` and
       ``Writer.PicowattRejectsZeroNegativeAndNonFinite``. The device fits
       fail a flavour on any value that is not finite
       (``FitsDevice.FailureNamesFlavourAndProcess``). The cells' model fits
       the total power, and a power that is not finite fails it by name
       (``Separation.BadPowerThrowsNamingThePoint``,
       ``CellModel.FailedGridPointThrowsNamingTheCell``). The total power
       is not always tens of femtowatts: the extracted o32ai_4 solves state
       00000 at -40 C to -1.4 fW at tt, so the model takes the floor of the
       point checks for a value at or below zero, as the writer does
       (``CellModel.SolveAtOrBelowZeroTakesTheFloor``, and the floor
       column of ``doc/model.md``).
   * - L2
     - Every shipped header says ``process : 1.0``, and the two
       ``_ccsnoise`` files repeat two corners, so the audit's process and
       corner list could not be read as planned.
     - medium
     - Take the process from the ``operating_conditions`` name, check the
       duplicates equal and count them once, and audit a fixed set of 16
       corners.
     - Fixed. ``ShippedHeader.MapsEveryFileOfTheKit`` maps all 18 files and
       reads the fixed set of ``config/audit.toml`` with the two twins
       checked equal. ``ShippedHeader.ConditionNameThatDoesNotParseFails``,
       ``ShippedHeader.HeadersThatDisagreeWithTheirNameFail`` and
       ``ShippedSet.TwinsAndTheFixedSet``.
   * - L3
     - Doubling one NMOS length in o32ai_4 (one of eight parallel B
       fingers) moves leakage by under 2%, below every leakage bound.
     - low
     - Plant the fault in our extraction's post-processing, where the
       extraction check compares every device with the plain netlist.
     - Fixed. ``tests/faults/nmos_length_of_o32ai_4.patch``, listed in
       ``signoff/standby_extracted.toml``, whose command must print
       ``FAILED extraction check``.
       ``ExtractionCheck.ChangedLengthNamesTheDeviceAndBothValues``.
   * - L4
     - The planted Celsius fault changed no written value, because the
       standby corners lie on the grid and the cold unseen points sit under
       the 0.5 pA floor.
     - low
     - Compare n and the doubling temperature with hand calculations from
       the 25 C subthreshold slope.
     - Fixed. ``DeviceHandCheck.ComparisonGivesBothRatiosNearOne`` on the
       committed case of nfet_01v8 at tt, and the specification rows
       ``n_hand`` and ``doubling_hand`` of ``signoff/standby_plain.toml``,
       which the planted fault ``tests/faults/celsius_vt.patch`` fails
       (n comes out 11.9 times its hand value).
   * - L5
     - ngspice writes warnings to standard error and values to standard
       output, so the messages of three failing points all came before the
       first marker, and it exits 0 after an error has dropped a row.
     - high
     - Run under ``stdbuf -oL -eL`` with one merged stream, expect an exact
       row count, and fail the session on a message tied to no point.
     - Fixed. ``RealSession.FailingOperatingPointIsTiedToItsPoint``,
       ``SessionOutput.UntiedMessageFails``,
       ``SessionOutput.MissingRowFails``, ``SessionOutput.ExtraRowFails``,
       ``SessionOutput.TruncatedOutputFails`` and
       ``SessionOutput.WrongPointCountFails``.
   * - B1
     - ngspice keeps a plot per ``op``, so mux4_1's 3,072-point session
       took 618 s, and the grid alone would have taken about 47 of CI's
       60 minutes.
     - medium
     - ``destroy all`` after each point.
     - Fixed. ``templates/leakage.sp`` and the benchmark of
       ``bench/destroy_all.sh`` in ``doc/performance.md``.
   * - B2
     - o32ai_4 at ss, -40 C and 1.80 V with only A3 high sums its supplies
       to 2.43 fA, 3% of the largest, and no setting moves it. The KCL
       bound failed 54, 73 and 25 of 1,536 grid points at tt, ss and ff,
       so the cell could never be written.
     - medium
     - An absolute floor of 1e-14 A in the point checks, four times the
       largest such error seen, and no current under it reported as more
       than a bound.
     - Fixed. ``RealSession.NoiseFloorCaseOfO32ai4Passes``,
       ``PointChecks.CurrentSumFloorOfTenFemtoamperes``,
       ``PointChecks.InputCurrentFloor`` and
       ``LeakageReport.ShareUnderTheFloorIsABound``. At the audit's corner
       ss_n40C_1v60 the same VPB error of about 1.1 fA makes 11 states of
       o32ai_4 extracted sum to a negative power. A state at or below zero
       is written as the floor, 1e-14 A times the supply, named in the
       file's comment and played back as an upper bound
       (``LibertyStep.SolveAtOrBelowZeroCarriesTheFloor`` and
       ``Playback.FloorBoundJustInsideAndPastItsAllowance``). The audit
       counts every state under the floor apart from its ratios
       (``AuditComparison.StatesUnderTheFloorHaveNoRatio``).
   * - B3
     - On a2111oi_1's tt grid VPWR has the wrong sign at 135 of 1,536
       points and VPB at 57, so a per-supply ln I fit breaks.
     - medium
     - As for L1, fit the total leakage power, at least 56 fW there.
     - Fixed. The cells' model fits the total power of every point, as
       for L1.
   * - B4
     - One Monte Carlo deck per sample costs 100 model loads, about 2,400 s
       per netlist.
     - medium
     - One deck of 100 instances, each with its own supplies. The kit draws
       mismatch per instance.
     - ``idle-nadir:unbuilt:monte-carlo``
   * - B5
     - CI had no time budget, and the planted faults alone could take 25 to
       50 minutes, because absolute paths defeat the cache in a fault's
       copy.
     - medium
     - Decks with relative paths and cache keys from contents only, each
       fault in one configuration, and a CI time table.
     - Fixed. ``Cache.CharacteriseAndPlaybackDecksHoldNoAbsolutePath``,
       ``Cache.ExtractedNetlistIsNamedFromTheRunFolder``,
       ``Cache.CopyAtAnotherPathHitsTheSameEntry`` and
       ``Cache.ByteChangedTwoLevelsDownMisses``. Each planted fault is listed
       in one configuration, and ``doc/performance.md`` keeps the CI time
       table. With one model load per cell, netlist and process, playback
       meets its 6 minutes, and the standby step met them in runs J and L
       there and missed them by 14 s in run K, which
       ``idle-nadir:budget:characterisation`` names.
   * - S1
     - A 1e15 ohm tie carries at most 1.6 fA at 1.60 V, so both tied runs
       of disabled ebufn_8 sit at the floating level, within 0.7 mV and
       0.006 pW, and the bracket compares three equal numbers.
     - high
     - Hold Z with an ideal source at 0 V and at the supply, and count that
       source's current in the current sum and its power in the total.
     - Fixed. ``Deck.HeldOutputHasItsSourceInEveryRow`` and
       ``RealSession.DisabledStateAgreesWithTheBenchDeck``, which compares
       the held values with the bench run of the leakage report's section
       "Three-state outputs". Since the held solves joined the cell's own
       session, the source reaches Z through a 10 ohm switch resistor,
       which drops 34 nV at the largest held current (3.4 nA, ebufn_8
       extracted at ff, 125 C and 1.60 V).
   * - S2
     - On a driven bus a disabled ebufn_8 leaks up to 2.44 times (hot) and
       8.42 times (cold, A low) its floating value, which the library would
       carry.
     - high
     - Write the larger of the two held values for each disabled state and
       play back that same condition. Keep the floating value in the
       report.
     - Fixed. ``ThreeState.WrittenValueIsTheLargerHeldOneInBothOrders``,
       ``LibertyStep.DisabledStatesCarryTheLargerHeldValue`` and
       ``RealSession.PlaybackOfWrongValuesMissesEveryOne``. The leakage
       report gives the floating value beside the held ones.
   * - S3
     - A floating Z shares the supply between the two off networks, so a
       correct floating value lies below both held values, and the planned
       bracket would reject it.
     - high
     - Require the floating value to be no higher than either held value
       within 1e-14 A times the supply, and confirm it by forcing Z to its
       level and finding no current in the forcing source.
     - Fixed. ``ThreeState.FloatingValueJustUnderAndPastTheLowerHeldOne``
       and ``ThreeState.ForcedCurrentJustUnderAndPastTheFloorOnEachSide``.
       In the standby job of this change the forcing sources drew 4.8 fA at
       most (ff_125C_1v60), and under 0.25 fA elsewhere. The audit's corner
       ss_n40C_1v60 showed that a free point solved at a larger ``gmin``
       than its forced point carries the junction shunts: ebufn_8 extracted
       read 0.423 pW free at 1e-15 S against 0.399 pW forced at 1e-18 S and
       0.394 pW held. There the forced solve gives the floating value
       (``ThreeState.FloatingValueComesFromTheSolveWithLessGmin``), and the
       bound is unchanged.
   * - F1
     - The kit draws mismatch when the deck is parsed, so ``setseed`` in the
       control script does not fix it. Two runs with ``setseed 7`` gave
       5.961e-13 and 5.429e-13 A for one instance.
     - high
     - ``.option seed=N`` in the deck text, so that the seed is part of the
       cache key, and a test that runs the deck twice and requires equal
       values.
     - ``idle-nadir:unbuilt:monte-carlo``
   * - F2
     - The device off current was the drain current, which for
       ``pfet_01v8_hvt`` at tt, 25 C and 1.80 V is 1.509 of 1.514 pA
       drain-to-well current, so its doubling temperature came out 402 K.
     - high
     - Take every device figure from the source (channel) current with each
       terminal on its own source, report the bulk current as its own term,
       and fit only points where the channel current exceeds 100 times
       ``gmin`` times the supply.
     - Fixed. ``FitsDevice.DoublingFollowsChannelNotBulk`` and
       ``DeviceOutputTest.CannedSessionGivesPositiveCurrentsThatAddUp``.
       ``doc/fits.md`` gives the parts of the bulk current beside the
       channel current (J1) and the range of temperature and supply that
       each fit used.
   * - F3
     - A corner written from the model off the grid misses a 0.5% playback
       (ebufn_8 at tt, 56 C and 1.60 V: -2.86%) while it meets the model's
       own bound.
     - medium
     - Play grid corners back at 0.5%, and corners written from the model
       against the model's bound, with a ``comment`` saying so.
     - Fixed. Playback of the grid corners at 0.5%
       (``Playback.JustInsideAndPastHalfAPercent``), and of a corner written
       from the model off the grid at 5% or 0.5 pA times the supply
       (``ModelPlayback.*``). Playback fails such a file whose ``comment``
       does not say that its values come from the model. The standby job
       writes ``tt_085C_1v72`` from the model, and both signoff
       configurations judge it.
   * - N5
     - Playback repeats the characterisation's 36 leakage and 36
       capacitance sessions, whose time past the model loads is mostly the
       capacitance transients, so even grouped it costs about as much as
       the characterisation and could not meet 4 minutes. The Monte Carlo
       decks and block standby had no line in the time table, which
       already summed to 60 minutes.
     - medium
     - Playback gets 6 minutes, grouped into one leakage and one
       capacitance deck for each cell, netlist and process. The table gets
       lines for the fits with Monte Carlo (3) and block standby (3), and
       the ``signoff run`` lines take the time that run G measured, which
       leaves a margin of 14 minutes.
     - Fixed. ``PlaybackGroup.MissingRowFailsThatCornerByName``,
       ``PlaybackGroup.GarbledRowFailsThatCornerByName`` and
       ``PlaybackGroup.CornersInSwappedOrderFail``. In runs J, K and L of
       ``doc/performance.md`` playback loaded the model 72 times and took
       312 s, 359 s and 315 s. The time table there is the plan's, with the
       measured time of each step.
   * - J1
     - The plan called the bulk current drain junction and GIDL, and the
       state model would add width times a unit bulk current. The parts
       scale apart. ``pfet_01v8_hvt`` carries 1.499 pA of GIDL at 1 um,
       flat in temperature, and every undrawn junction gets ngspice's fixed
       1.00018e-14 A at any width and temperature. a2111oi_1 plain at ss,
       -40 C and 1.60 V with every input low is four undrawn junctions, the
       whole 64.7 fW written, and extracted over plain reaches 48 at 125 C.
     - high
     - The device sessions print ``id``, ``igidl``, ``igisl``, ``ibd``,
       ``ibs`` and ``isub`` at every off point, and a point whose parts miss
       its bulk terminal current by more than 1e-14 A times the supply
       fails. The fit report gives GIDL, junction and impact ionisation
       columns in place of the bulk column. The leakage report and the
       README say that the extracted library is the one for a standby
       budget. Every state at the standby corners and at tt, 25 C and
       1.80 V is split into channel, GIDL, junction and other power from
       the instance currents of every transistor, held to the sources'
       power by Tellegen's theorem, and the leakage report gives each
       state's shares. The state model's terms follow.
     - Fixed for the devices, the breakdown and the reports.
       ``DeviceOutputTest.InstanceCurrentsAddUpToTheBulkCurrent``,
       ``DeviceOutputTest.PartsThatMissTheBulkCurrentFailThePoint``,
       ``DeviceParts.UndrawnJunctionDoesNotScaleWithWidth``,
       ``MechanismSession.A2111oi1SplitsIntoGidlAndChannelAndClosesTellegen``
       and ``MechanismSession.JunctionPowerOfOneStateFromTheUndrawnJunction``,
       which finds the failing case's junction power equal to four undrawn
       junctions.
       The terms are ``idle-nadir:unbuilt:state-model``.
   * - J2
     - The fit report printed the PMOS channel at -40 C and -15 C as
       8.674e-19 and 1.735e-18 A, one and two steps of 2^-60 A, where a
       deck with the source at 0 V gives 2.3e-19 and 7.9e-21 A.
     - low
     - Print every channel current at or under the floor (100 times
       ``gmin`` times the supply) as a bound, in the report and in the CSV.
     - Fixed. ``FitReport.ChannelAtOrUnderTheFloorIsPrintedAsABound``.
   * - J3
     - ``check-fits`` compared the fit with the stated hand value only. A
       stated n of 1.6106 beside a working that gives 1.5339 printed a ratio
       of 0.9495 and exited 0.
     - medium
     - ``check-fits`` works VT, n and the doubling temperature again from
       the points that the case states, with VT from the physical constants
       apart from the product's own, and fails with both numbers where a
       stated value differs from its working by more than 1e-4 of it. The
       case now states VT to six digits, and n is 1.5337.
     - Fixed. ``DeviceHandCheck.StatedValueMustEqualItsWorking``.
   * - M1
     - GIDL of ``pfet_01v8_hvt`` at tt, 25 C and 1.80 V is 2.249, 1.428,
       1.499 and 1.241 pA at 0.42, 0.64, 1.0 and 2.0 um, because the model
       is binned by width. A per-micron term would give mux4_1, whose state
       is 99% GIDL, 0.43 of its measured value.
     - high
     - The unit GIDL is a table over the drawn widths and lengths of the
       cells, each measured as its own instance, with a hand check at
       0.42 um.
     - The device sessions measure the table, a unit instance for each
       drawn size of the six cells, and the fit report prints it.
       ``DeviceParts.GidlIsNoCurrentPerMicron`` shows the binning, and
       ``MechanismSession.GidlOfTwoStatesFromTheUnitTable`` checks the
       GIDL of a2111oi_1 and mux4_1 with every input high against a hand
       calculation from the table within 2%. Its use in the state model is
       ``idle-nadir:unbuilt:state-model``.
   * - M2
     - In a2111oi_1 with A1 and A2 high, a 0 passed through PMOS sits at
       0.443 V and its two PMOS carry 34.6 fA of GIDL each, where a strong
       0 would give 1.5 pA, 20 times the whole state.
     - high
     - Levels of the switch-level pass carry a strength, a weak level adds
       no GIDL, and drain and source count apart.
     - ``idle-nadir:unbuilt:state-model``.
   * - M3
     - BSIM4's ``id`` keeps its sign in reverse conduction, ``isub`` leaves
       at the effective drain, a PMOS's ``igidl`` and ``ibd`` are normalised
       by type, and ``ibd`` already holds the junction's ``gmin``. Taken as
       terminal signs with extra ``gmin`` shunts, a2111oi_1 misses
       Tellegen's sum by 8.1e-13 W against 1.8e-14 W.
     - high
     - The plan states the conventions, and the device sessions and the
       breakdown read the parts by them. Unit cases in forward and reverse
       conduction for both polarities.
     - Fixed. ``DevicePower.NmosForward``, ``DevicePower.NmosReverse``,
       ``DevicePower.PmosForward`` and ``DevicePower.PmosReverse`` against
       hand values, and ``MechanismSession.Ebufn8HeldAndFloatingCloseTellegenAtBothStandbyCorners``
       on a real session.
   * - M4
     - Every bin sets ``permod`` 1 and ``jswgs`` 0, so the sidewall runs
       along P - W nf. A junction solve in (A, P) predicted -0.17 to -2.3
       times the simulated ``ibd`` of a2111oi_1's extracted devices.
     - high
     - Solve the junction currents in (A, P - W nf) on two drawn geometries
       and check them on a third of another width.
     - Fixed in the device sessions. ``JunctionSolve.TwoSyntheticGeometriesGiveTheKnownAnswer``,
       ``JunctionSolve.SingularPairIsRefusedByName`` and
       ``JunctionCheck.JustInsideAndJustPastTwoPercentInBothDirections``.
       The terms' use in the state model is
       ``idle-nadir:unbuilt:state-model``.
   * - M5
     - At ``reltol`` 1e-3 the instance currents of the last Newton iterate
       missed Tellegen's bound in 6 of 32 states of o32ai_4 at ff, 125 C and
       1.60 V, by up to 1.13e-13 W against 1.6e-14 W.
     - medium
     - Solve the breakdown points again at ``reltol`` 1e-6 with the same
       convergence checks and print nine digits. The bound stays 1e-14 A
       times the supply.
     - Fixed. ``MechanismSession.O32ai4AtFfHotClosesAtTheBreakdownReltolAndMissesAtTheDefault``
       closes all 32 states at 1e-6 and finds states that miss on a copy of
       the deck patched back to 1e-3 (6 of 32 in the output of the test).
       ``Tellegen.JustInsideAndJustPastTheBound``.
