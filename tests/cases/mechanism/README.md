# Leakage by mechanism

| File | What it is |
|---|---|
| `gate_currents.sp` | An nfet_01v8 and a pfet_01v8_hvt at tt, 25 C and 1.80 V, each on and off with every terminal on its own source, printing the five BSIM4 gate currents (`igs`, `igd`, `igb`, `igcs`, `igcd`) and the gate source's current. `MechanismSession.GateCurrentsAreZeroInBothFlavoursOnAndOff` runs it. |
