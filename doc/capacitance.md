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
| Largest time step | 10 ps | Halving it to 5 ps moved no side state by more than 0.071% over a2111oi_1, o32ai_4, xnor3_1, fa_2 and ebufn_8 at the tt standby corners. |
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

## In the written library

The standby job runs one capacitance session per cell and process beside the leakage session. Every input is measured over every side state of the other inputs, and ebufn_8's Z over the states with TE_B high. The library writes `capacitance` as the mean of rise and fall, and `rise_capacitance` and `fall_capacitance` as well where the two differ by more than 1% of the smaller. `idle-nadir playback` measures every written capacitance again in a transient deck of its own, `templates/playback_capacitance.sp`, and requires each within 0.5%. The leakage report gives every pin's rise and fall at the six standby corners.
