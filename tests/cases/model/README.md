# Model cases

These files feed the tests of the state-resolved model.

## Unseen-point lists

These small lists feed the `Unseen` tests of `tests/unit/test_cell_model.cpp`. Each one is read against the project's `config/grid.toml` and breaks one rule of `read_unseen_points`, and otherwise holds points in the last interval of both axes, so that it fails for its own reason alone.

| File | What it breaks |
|---|---|
| `garbled.toml` | A table header left open, so the file is not TOML |
| `on_grid.toml` | A point at 25 C, a temperature of the grid |
| `quarter.toml` | A point at 1.425 V, a quarter of its interval and so a fraction k/8 |
| `twice.toml` | The same point given twice |
| `no_last_temperature.toml` | No point between 100 and 125 C |

## A deck off the grid

This deck checks the model against ngspice at a point off its grid. It is written by hand and not rendered from the project's templates, so a fault in the templates or in the model does not carry over into it.

| File | What it is |
|---|---|
| `inv_1_offgrid.sp` | inv_1 from the kit's plain netlist at tt, 56 C and 1.63 V, on four supplies and a source of its own on A. It runs `op` with A at 0 V and again with A at 1.63 V, and echoes an `@@supply` row for each state with `i()` of VPWR, VPB, VGND, VNB and the input's source. `ModelSecondSimulation.Inverter1OffGridAgreesWithAHandWrittenDeck` compares the model of a fresh grid session with it. |

Both states lie under the model's bound of 0.815 pW there, which is the 0.5 pA floor times 1.63 V, so the test also holds each state to the bound's 5% alone. In the test's run on this machine the two agreed as follows.

| State | Model (pW) | Second simulation (pW) | Difference |
|---|---|---|---|
| 0, A low | 1.2199 | 1.2208 | -0.07% |
| 1, A high | 0.9235 | 0.9154 | +0.88% |
