# Review table

Each finding of the design review of the architecture (one round, 2026-12-19), and the
test or run that shows its fix holds, or "open" with the step that will close it. Runs
are named by the command and the date they were made; a figure comes from that run.

## First review (R1 to R11)

| id | finding, in short | fix in the plan | holds by | status |
|---|---|---|---|---|
| R1 | ABC folds the isolation gate; alder cells leak into the kit-only baseline | baseline stage as kit cells in a kept module; `abc -dont_use alder_*`; the pass groups words and fails on an unmapped marked word | the study (section 8 of the architecture): its pass tests and `study/report.md` | open: the study is not built |
| R2 | the kit's `.spiceinit` loads OSDI through `$PDK`, another kit here | a `.spiceinit` per run folder with absolute paths under `$PDK_ROOT/ihp-sg13g2` | the characteriser's test that a missing model stops it | open: the characteriser is issue 3 |
| R3 | alder_tbuf_2's GC and GCB are free pins to sign-off's logic check | `legal = "GC ^ GCB"` in `signoff/alder.toml` | sign-off's logic item for alder_tbuf_2 | open: alder_tbuf_2 is not drawn |
| R4 | slices: only OP0/OP1 move under a decoder-consistent `legal`; storage closes at S0/S1 falling | slice functions on their own pins; select and GC arcs tested by the project (gcdec + 8 slices in ngspice against OpenSTA) | `legal` for the slices in `signoff/alder.toml` and the decoder-plus-8-slices bench | open: issue 3 adds `legal`; the bench needs alder_gcdec_1 |
| R5 | the routed block's one-of-each instances are deleted as dead logic | every extra instance on ports of its own; `make block` fails unless every alder_ master is in the final database | `make block` | open: the routed block is not built |
| R6 | `[[rebuilt]]` cannot pass when the generator writes into the committed `lef/` | generator writes `build/lef/`; `make views` copies into `lef/` | `signoff run signoff/alder.toml` of 2026-12-19 (issue 2): `rebuilt` passes for both drawn cells, `lef/*.lef` equal to `build/lef/*.lef` | holds for LEF; Verilog comes with issue 3 |
| R7 | `make lib` over budget, no per-cell target | per-cell, per-corner fragments reused by hash | the characteriser's timed run | open: issue 3 |
| R8 | one drive-1 decoder per gating net breaks equal timing | a SIN-to-OUT budget at 8 slices; one decoder per at most N slices | the study's slack rows and the pass's N | open: the study is not built |
| R9 | the study drops N1's charge through the TG | OP0/OP1 capacitance as charge over swing, rise and fall apart | the characteriser's pin-capacitance cross-check | open: issue 3 |
| R10 | the CI budget row did not follow from the plan | CI at most 90 min on 2 cores; each step's time printed | `.ci/run` prints each step's wall time | holds for the printing; the budget is set from timed runs as the steps grow |
| R11 | transistor counts left out the GCB inverter | counts corrected | `tests/test_netlist.py` counts each drawn cell's devices; sign-off's lvs of 2026-12-19 matched 9 devices in alder_slice2f0_1 and 25 in alder_mux2f0_1 (the architecture's 23, with INV2's NMOS and PMOS each drawn as two parallel halves) | holds for the two drawn cells |

## Second review (issue 5: cases read from the plan, nothing simulated by the reviewer)

| case | what could go wrong | what was done | status |
|---|---|---|---|
| 1 | select and GC arcs characterised with ideal operand sources miss the operand driver's charge of N1 | rule added to the characteriser's plan (below); the case stands in `signoff/pending` | not built yet |
| 2 | alder_tbuf_2 has no arcs from GCB, which controls its pull-down | rule added to the tbuf's plan (below); the case stands in `signoff/pending` | not built yet |
| 3 | LEF without antenna data: routers cannot protect MN1's gate | `alder/lef.py` writes ANTENNAGATEAREA (gate area a pin reaches) and ANTENNADIFFAREA (drain and source Activ a pin reaches) from the drawn devices; `tests/test_lef_cells.py` checks each pin's gate area against the CDL; the OpenROAD antenna check on an overlong GC net needs the routed block, and stands in `signoff/pending` | fixed in LEF; the routed test is not built yet |

Rules carried into the plans of parts not built yet:

- Characteriser (case 1): select and GC arcs of the slices and own-decoder cells are
  characterised with OP0 and OP1 held by the weakest kit driver that the datasheet
  allows (not an ideal source), and the decoder-plus-8-slices check uses the same
  drivers.
- alder_tbuf_2 (case 2): three_state_enable and three_state_disable arcs from GCB as
  well as GC, characterised with the other enable pin already switched; one
  decoder-plus-tbuf path in ngspice against OpenSTA.
