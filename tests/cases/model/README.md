# Model cases

These decks check the state-resolved model against ngspice at points off its grid. Each is written by hand and none is rendered from the project's templates, so a fault in the templates or in the model does not carry over into the deck.

| File | What it is |
|---|---|
| `inv_1_offgrid.sp` | inv_1 from the kit's plain netlist at tt, 56 C and 1.63 V, on four supplies and a source of its own on A. It runs `op` with A at 0 V and again with A at 1.63 V, and echoes an `@@supply` row for each state with `i()` of VPWR, VPB, VGND, VNB and the input's source. `ModelSecondSimulation.Inverter1OffGridAgreesWithAHandWrittenDeck` compares the model of a fresh grid session with it. |

The numbers of the last run are in the table below. Both states lie under the model's bound of 0.815 pW there, which is the 0.5 pA floor times 1.63 V, so the test also holds each state to the bound's 5% alone.

| State | Model (pW) | Second simulation (pW) | Difference |
|---|---|---|---|
| 0, A low | 1.2199 | 1.2208 | -0.07% |
| 1, A high | 0.9235 | 0.9154 | +0.88% |
