# Unseen-point lists

These small lists feed the `Unseen` tests of `tests/unit/test_cell_model.cpp`. Each one is read against the project's `config/grid.toml` and breaks one rule of `read_unseen_points`, and otherwise holds points in the last interval of both axes, so that it fails for its own reason alone.

| File | What it breaks |
|---|---|
| `garbled.toml` | A table header left open, so the file is not TOML |
| `on_grid.toml` | A point at 25 C, a temperature of the grid |
| `quarter.toml` | A point at 1.425 V, a quarter of its interval and so a fraction k/8 |
| `twice.toml` | The same point given twice |
| `no_last_temperature.toml` | No point between 100 and 125 C |
