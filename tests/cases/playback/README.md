# Playback deck outputs

These files feed `Playback.CasesRetriedInARealDeckTakeTheNextStep`. We generated them with `idle-nadir playback --cell sky130_fd_sc_hd__a2111oi_1 --netlist extracted` from a project whose standby store and Liberty were in place, and copied the deck and its log from `build/runs/playback/worker-1/`. The test renders the same deck from `templates/playback.sp` and fails when it differs, so a change to the template needs both files generated again.

| File | What it is |
|---|---|
| `a2111oi_1_extracted_tt.sp` | The leakage playback deck of a2111oi_1, extracted netlist, tt at 125 C and 1.60 V and at -40 C and 1.95 V, every state free |
| `a2111oi_1_extracted_tt.out` | Its real merged output stream. States 15, 23, 27, 30 and 31 at -40 C find no operating point at 1e-18 S and are solved again in the deck at 1e-17 S after `reset`. |
