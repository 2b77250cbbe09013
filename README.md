# alder-isle

Standard cells for IHP SG13G2 (`$PDK_ROOT/ihp-sg13g2`) that port the input-isolating
multiplexer (I2-MUX) of *Novel Low-Overhead Operand Isolation Techniques for Low-Power
Datapath Synthesis* (Banerjee et al.). In the gated mode (GC = 1) a cell's output is cut
off from both operands and forced to 0, forced to 1, or held, so that a shared adder or
comparator behind it stops toggling without the AND/OR gate that `sg13g2_mux2_1` needs.
The cells sit in the kit's CoreSite rows (0.48 x 3.78 um) and abut the kit's cells.

Each cell has a hand-written CDL (`cells/`), from which the generator (`alder/draw/`, Python)
places and routes the transistors and writes GDS and LEF.

## Set-up

The project runs on a machine that already has the kit and the tools below; `.ci/run`
installs only pdftotext and make (apt) and the Python packages (pip), and stops naming
any other tool that is missing.

| needs | for |
|---|---|
| Python 3.11 or later, `python3 -m pip install -e ".[test]"` | the generator, the characteriser, the Verilog writer and the tests |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | layer map, layout rules, models, the kit's cells |
| OpenROAD flow scripts in `$FLOW_HOME` (platform ihp-sg13g2), with `openroad` and `yosys` | `make block` |
| `signoff`, with KLayout, Magic, Netgen and ngspice | extraction, `make lib`, `make libcheck`, `make test` |
| OpenSTA (`sta`) | the word bench's timing (`python3 -m alder.word`), the kit's cells in the datasheets |
| Icarus Verilog (`iverilog`, `vvp`) | the Verilog model tests |
| pdftotext (poppler-utils) | the tests that read the kit's layout rules |

`PDK_ROOT` and `FLOW_HOME` must be set; the flow's own `make lvs` is not used.

The generator writes GDS with gdstk and checks a drawn cell's connectivity with
networkx. Liberty is read with liberty-parser by the Verilog writer, `make libcheck`, the
characteriser's kit functions and the tests; `alder/liberty.py` adds only tables as
floats and errors that name the file and the group, and `alder/function.py` parses
Liberty function expressions. numpy is not a dependency of the project (liberty-parser
installs it for itself); pytest runs the tests.

## Commands

    make          # draw every cell: build/gds/CELL.gds, build/lef/CELL.lef
    make test     # unit tests, then the project's sign-off

`make` also writes the Verilog models (`build/verilog/CELL.v`) from the committed typical
Liberty, and the datasheets (`build/datasheets/CELL.md`) from the committed Liberty and LEF
and the kit's Liberty. `make test` runs the unit tests and then sign-off, whose last line is the
verdict. Before sign-off it makes what sign-off reads where that is older than its
sources: `make libcheck` (section *Characterisation in CI*) and `make block`. `make
views` copies the built LEF and Verilog into the committed `lef/` and `verilog/`, and `make
datasheets` the datasheets into `datasheets/`; sign-off's `rebuilt` check compares each
committed view with the one just built.
`.ci/run` runs `make`, `make libcheck`, `make block` and `make test`, printing each
step's time.

`make block` places and routes the block in `block/` (ORFS, platform ihp-sg13g2, the
flow under `$FLOW_HOME`) in `build/block/`: registered operand words, operand A through
4 alder_mux2f0_1 and 4 alder_mux2f0_2, operand B through 8 alder_slice2f0_1 behind one
alder_gcdec_1, an 8-bit adder, and a 4-bit operand C through 2 alder_slice2f1_1 on the
same decoder's GCB and 2 alder_mux2f1_1 into a registered AND. It prints the instances by
master, the core area and utilisation, the detailed router's and the antenna check's
violations and the worst setup and hold slack, and fails on any routing or antenna
violation, on negative slack, and on a figure that it cannot read: sign-off's `routed`
check runs only the kit's DRC and LVS on `build/block/6_final.gds`, and no antenna
rules. In `make block` of 2026-12-26 (issue 43, with the block's constraints disabling
the decoder's GC arcs to the selects) the block met its 3.0 ns clock at typ_1p20V_25C
with 1.281 ns of setup slack and 0.388 ns of hold slack, on 9,253.4 um2 of core at
52.0 % utilisation, with no routing or antenna violation.

Liberty is made apart from these, before it is committed:

    make lib                  # every drawn cell at every corner: lib/alder_CORNER.lib
    make lib CELLS=alder_slice2f0_1 CORNERS=typ_1p20V_25C
    make kitref               # the same characteriser on five kit cells: lib/kitref/

`make lib` draws and extracts every drawn cell with `signoff extract`, characterises the
netlists of CELLS in ngspice (`alder/char/`), one process per cell, related pin and
corner (and one more per pin for its moves that switch no output), on `nproc` workers,
and merges the fragments of every drawn cell into `lib/alder_CORNER.lib`. A fragment
(`build/lib/alder/CORNER/CELL.lib`) is reused while its netlist, the characteriser's
sources (with `alder/function.py` and `alder/liberty.py`), the grid, the cell's function and the kit cells that hold its operands are
unchanged. The merge checks each fragment against today's netlist in the same way, and
stops naming a cell whose fragment is stale, so an edit of one cell's CDL cannot leave
its old tables in a library made for another cell.

A cell's function is written once, beside its devices: a `*.FUNCTION OUTPUT = EXPRESSION`
line in its CDL, in Liberty's syntax. The kit cells of `make kitref` take theirs from
the kit's typical Liberty.

Each grid point is one transient in its own window after the input ramp: 0.5 ns plus
25 ns per pF of load, doubled (at most four times) where an output has not come within
0.5 % of VDD of its rail, so an output that rises through a series stack at the largest
load and slowest slew gets the time it needs. The transient's step follows the local
truncation error up to 200 ps (`chgtol` 1e-17 C, `trtol` 1, `reltol` 1e-4: at ngspice's
default `chgtol` of 1e-14 C, above the charge of a femtofarad node, a 200 ps step jumped
over output edges in a trial on alder_slice2f0_1). Energy
is the supply's charge less leakage and less the charge that went into the load of each
rising output, both integrated over the same time points. The library uses the kit's
7 x 7 index; `make kitref` adds midpoints where a light load meets a slow input, since
sign-off also checks a kit-cell table halfway between its points. The kit reference
holds sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1 (whose output rises through three
series PMOS), sg13g2_mux2_1 and sg13g2_and2_1.

`make lib` of 2026-12-21 (issue 36, after the slices' select arcs took the word that their
slew names), from scratch, on 8 workers, took 20.2 min (1,203 s of characterisation):

| cell | corner | simulations | CPU s | longest process (s) |
|---|---|---|---|---|
| alder_gcdec_1 | typ_1p20V_25C | 1,058 | 540 | 460 |
| alder_gcdec_1 | slow_1p08V_125C | 1,129 | 496 | 403 |
| alder_gcdec_1 | fast_1p32V_m40C | 1,058 | 491 | 426 |
| alder_mux2f0_1 | typ_1p20V_25C | 692 | 386 | 125 |
| alder_mux2f0_1 | slow_1p08V_125C | 692 | 341 | 126 |
| alder_mux2f0_1 | fast_1p32V_m40C | 692 | 289 | 104 |
| alder_mux2f0_2 | typ_1p20V_25C | 692 | 478 | 160 |
| alder_mux2f0_2 | slow_1p08V_125C | 692 | 402 | 139 |
| alder_mux2f0_2 | fast_1p32V_m40C | 692 | 404 | 155 |
| alder_mux2f1_1 | typ_1p20V_25C | 692 | 404 | 126 |
| alder_mux2f1_1 | slow_1p08V_125C | 692 | 347 | 103 |
| alder_mux2f1_1 | fast_1p32V_m40C | 692 | 408 | 142 |
| alder_slice2f0_1 | typ_1p20V_25C | 946 | 467 | 126 |
| alder_slice2f0_1 | slow_1p08V_125C | 946 | 413 | 99 |
| alder_slice2f0_1 | fast_1p32V_m40C | 946 | 505 | 138 |
| alder_slice2f1_1 | typ_1p20V_25C | 946 | 390 | 110 |
| alder_slice2f1_1 | slow_1p08V_125C | 946 | 388 | 100 |
| alder_slice2f1_1 | fast_1p32V_m40C | 946 | 523 | 131 |

A simulation is one copy of the cell through one transient. The eighteen fragments took
15,149 simulations and 7,672 CPU s, 426 CPU s per cell and corner, over the plan's 400.
The three own-decoder cells, whose decks did not change and whose groups came out equal to
the committed ones, took 1.3 to 1.7 times the CPU s of the same decks in `make lib` of
issue 32 on 7 workers; on 8 workers each ngspice run shares this machine's 8 cores with
seven others. The decoder's longest process is its setup and hold, 896 simulations of its
own; its count differs between corners because its windows were doubled where its
outputs had not settled. The slices' select arcs hold only the moves that SIN makes, each
at three slews of SIN, and their gating arcs the moves that GC makes; each slice's
fragment adds 27 decoder runs in ngspice for the partners' edges (9 words at 3 slews). A
slice that the Liberty does not yet hold has no pin capacitance for its select loads: the
first pass takes the wire alone, the merge writes the slice's capacitance, and a second
`make lib` characterises the slice again with it.

`make lib` of 2026-12-26 (issue 43) re-made the three cells that the side keepout of port
Metal1 redrew (review row R36) and reused the own-decoder cells' fragments. alder_gcdec_1
took 1,058 to 1,129 simulations and 220 to 254 CPU s per corner. Each slice took 946
simulations per corner and pass, 184 to 244 CPU s: a slice is characterised twice
where its redrawn pins' capacitances move the select loads of its decoder runs, since the
first pass takes them from the committed Liberty.

### Characterisation in CI

The full grid stays in `make lib`, outside CI: re-characterising every table of ten
cells would not fit the specification's 60 minutes on two cores. CI runs `make
libcheck` instead. It extracts every drawn cell from the layout just built and re-runs,
with the same characteriser, one point of every table of every arc of every drawn cell
at every corner: the middle slew and the middle load (0.3294 ns, 0.0648 pF), with the
pins' own energy at the middle slew, the decoder's setup and hold of SIN at their middle
point (1.263 ns, 1.263 ns), and every pin capacitance and leakage state at
typ_1p20V_25C. A delay or slew table's value at that point is taken at the side state
that was slowest there when the committed table was made, which the committed Liberty
records in each timing group (`alder_slowest_cell_rise` and its three siblings, declared
by `define` in the header). Each point runs in the same deck, with the same window, as
in `make lib`, so on an unchanged layout the fresh values equal the committed ones.

`make libcheck` writes `build/lib/alder_CORNER.lib`: the committed Liberty with exactly
those values replaced, its first line saying so. It compares nothing itself; a
`[[rebuilt]]` entry in `signoff/alder.toml` pairs `lib/alder_*.lib` with
`build/lib/alder_*.lib`, and sign-off's `rebuilt` check holds the two within 1 % or
0.5 ps. A drawn cell missing from the committed Liberty, a run that cannot give its
figures, a committed table that cannot be read, an arc that one side has and the other
lacks, and a recorded side state that is no move of the fresh run each stop it.

### CI budget

The specification gives CI 60 minutes on two cores. A clean clone of main at d9d98a8
(issue 43), run on 2026-12-26 with `.ci/run` pinned to two cores (`taskset -c 0,1`), an
empty HOME and CI=true, passed in 2,039 s (34.0 min) with six cells drawn:

| step | six cells (s) |
|---|---|
| apt, tools | 0 |
| pip | 10 |
| make | 64 |
| make libcheck | 372 |
| make block | 154 |
| make test | 1,440 |
| in all | 2,039 |

In `make test`, pytest took 120 s. Inside the library's sign-off the checks run side by
side; their own times add up to 2,394 s: faults 656, spec 639, arcs 488, logic 287,
abutment 144, routed 123, drc 46 and 11 for the rest. The clone of 17bc406 took 1,779 s
on 2026-12-22. `make libcheck` now runs each slice's decoder in 9 words at 3 slews, the
widest near 0.3 pF with events spaced to settle it, where it ran 5 words before; during
this run's `make test`, three ngspice runs of a probe bench shared the machine's other
six cores. The four cells still to be drawn add to each per-cell check and to the spec
rows of their benches; alder_mux4f0_1, with seven inputs, weighs most on logic and arcs.
`make -j1 -B gds` draws the six cells in 106 s on one core (2026-12-21): alder_mux2f1_1
76.8 s, alder_mux2f0_2 10.9 s, alder_mux2f0_1 9.4 s, alder_gcdec_1 5.4 s,
alder_slice2f0_1 2.2 s, alder_slice2f1_1 1.6 s.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project does not
write or wrap. `make test` runs `signoff run signoff/kitref.toml` (the characteriser's
tables of five kit cells against the kit's own) and then `signoff run signoff/alder.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While cells, views
and benches are still to come it ends `SIGNOFF OPEN`: every item that fails is then a row
of `signoff/pending`, which says why. The specification is `signoff/alder.limits.toml`,
locked; the paths that follow the implementation are in `signoff/alder.toml`.

Sign-off plants each fault of the specification (patches in `tests/cases/faults/`) in a
copy of the project and its build, and builds it with `make gds CELLS=CELL`, CELL being
the cell that the patch damages. That redraws CELL where the patch touches the generator
or CELL's CDL, and leaves the other cells' layouts as the copy holds them
(`tests/test_make.py` runs it dry on such a copy). One more fault, in
`signoff/alder.toml`, edits the middle point of a committed delay table and builds with
`make libcheck`; sign-off's `rebuilt` check must then find the committed and the fresh
Liberty apart. In `signoff run signoff/alder.toml --only faults` of 2026-12-20 (issue
14) it was caught: 0.417 against 0.379079 ns.

The force-1 faults tie MP1's gate to GC in alder_mux2f1_1: `mp1_gate_gc_layout` in the
layout alone (the generator's path for that cell), `mp1_gate_gc_design` in the CDL, so in
schematic and layout alike. In `signoff run signoff/alder.toml --only faults` of
2026-12-20 (issue 17) LVS caught the first ("port GC also has 1 sg13_lv_pmos gate") and
the logic check the second: with GC = 1 and the operands at 0, OUT stayed at 0 V where
the model says 1.

## Cells drawn so far

Sizes from `make` of 2026-12-26 for alder_gcdec_1 and the two slices (issue 43) and of
2026-12-20 for the own-decoder cells (issue 17 for alder_mux2f1_1, issue 8 for the
rest); the six cells pass the kit's DRC, LVS, the LEF and abutment checks in `signoff run
signoff/alder.toml` of 2026-12-26. Every pin that only reaches gates is a Metal1 bar
0.21 um wide, room for a Via1 with its enclosures: with 0.16 um bars the detailed router
found no access point on alder_mux2f0_1's SIN and alder_slice2f0_1's S0 and S0B, and the
slice needs one site more for the wider bars.

A port's Metal1 keeps 0.195 um from the cell's left and right sides
(`tech.EDGE_PORT_METAL1_NM`), the rails aside. The detailed router may centre a Via1_XX
on a pin, whose Metal1 reaches 0.145 um across the cell, and the flow's fillers
(sg13g2_fill_1, fill_2, decap_4 and decap_8) are placed after routing, so the router
never sees them; sg13g2_decap_4 keeps its Metal1 0.13 um inside its side, and the via
must leave M1.b (0.18 um) to it (review row R36). The router, the placer's port straps
and a check of the generator hold it. The slices stand with their output inverters at
the left. alder_slice2f0_1 is a site wider than its routing needs: as routed in 11
sites, GC's wiring beside N1 slowed OUT's fall from GC in a word on strong operand
holders, which the gating arc does not follow (`alder/draw/cells/i2mux.py`).

| cell | function | sites | area (um2) | against the kit cells it replaces |
|---|---|---|---|---|
| alder_slice2f0_1 | OUT = !GC & (S0&OP0 \| S1&OP1) (force-0 slice; GC pulls N1 to VSS) | 12 | 21.773 | mux2_1 + and2_1: 15 sites, 27.216 um2 |
| alder_gcdec_1 | S0 = !(SIN\|GC), S1 = !(!SIN\|GC), S0B = NAND(!SIN, !GC), S1B = NAND(SIN, !GC), GCB = !GC from an inverter of its own | 24 | 43.546 | 3 inv_1 + 2 nor2_1 + 2 nand2_1: 25 sites, 45.360 um2 |
| alder_mux2f0_1 | OUT = !GC & (SIN ? OP1 : OP0), own decoder | 26 | 47.174 | mux2_1 + and2_1: 15 sites, 27.216 um2 |
| alder_mux2f0_2 | as alder_mux2f0_1, drive 2 | 30 | 54.432 | mux2_2 + and2_2: 17 sites, 30.845 um2 |
| alder_slice2f1_1 | OUT = !GCB \| S0&OP0 \| S1&OP1 (force-1 slice; MP1 on GCB pulls N1 to VDD) | 11 | 19.958 | mux2_1 + or2_1: 15 sites, 27.216 um2 |
| alder_mux2f1_1 | OUT = GC \| (SIN ? OP1 : OP0), own decoder with a GC inverter for GCB | 29 | 52.618 | mux2_1 + or2_1: 15 sites, 27.216 um2 |

The own-decoder cells are larger than the pairs they replace, as the architecture expects
of a cell that carries a whole decoder; the saving is per word. A word of 8 slices and
one decoder takes 217.7 um2 in force 0, against 223.2 um2 for 8 mux2_1 + and2_1 and the
inverter for GCB, and 203.2 um2 in force 1, against 217.7 um2 for 8 mux2_1 + or2_1,
which GC drives directly.

alder_gcdec_1 makes each complement with its own NAND2 (issue 16), so that every select
is at most two gate stages from SIN and from GC; its CDL gives the sizing sweep
(`benches/decoder_sizing.py`) that chose it. The NAND2s take GC's complement from an
inverter inside the cell (GCBI), and the GCB pin has an inverter of its own on GC
(issue 32): a load on GCB, such as a word's force-1 slices, cannot slow S0B and S1B,
which the force-0 slices' Liberty could not see. The own-decoder cells keep S0B and S1B
inverted from S0 and S1: with the NAND2s the generator found no clean layout for
alder_mux2f0_1 in 55 column orders at spreads 2 to 7 (issue 16), since each gate's
output joins its NMOS and PMOS across the channel and the cell's other nets can pass it
only on GatPoly.

The six cells have Liberty at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C
(`lib/`, from `make lib` of 2026-12-26, issue 43, which reused the own-decoder cells'
fragments of 2026-12-21) and Verilog models (`verilog/`). Each slice's function is
written with its gating pin, GC for alder_slice2f0_1 and GCB for alder_slice2f1_1, so
its Liberty has gating arcs through MN1 or MP1 beside the S0 and S1 arcs. Those arcs
move the decoder's other outputs as alder_gcdec_1 drives them (`alder/char/offsets.py`):
each partner's edge comes at the decoder's delay from its SIN or GC pin, which the
characteriser measures in ngspice on the extracted decoder in words of 1, 2, 4, 8, 10,
16, 32 and 64 slices and in the widest word that alder_gcdec_1's max_capacitance (0.3
pF) admits on every select that the slice takes (122 to 128 slices by slice and corner,
on the committed Liberty), each output that the slice takes on that many slice pins and
5.28 um of Metal2 per slice (the width of alder_slice2f1_1; alder_slice2f0_1 is 5.76
um), the others open. A decoder without a readable max_capacitance, or one that admits
fewer slices than the gating arc's word of 8, stops `make lib`.

| arc | word | partners | SIN or GC |
|---|---|---|---|
| S0, S1 (moves that SIN makes) | at each slew of the table, the word whose related select has that slew, between the two nearest | each on its own slew | SIN at 0.0186, 0.0966 and 0.3294 ns, the slowest counting |
| GC of alder_slice2f0_1, GCB of alder_slice2f1_1 (moves that GC makes) | 8 slices | at the gating pin's ramp | GC at 0.0966 ns |

OpenSTA's slew on a select thus names the word for the select arcs: a word of one slice
moves its selects against each other otherwise than a word of 8. A move that GC makes
belongs to the gating arc alone, its selects following GC. OP0 and OP1 are held by
sg13g2_nor4_1 (at 1) and sg13g2_nand4_1 (at 0), the kit's weakest drive-1 pull-up and
pull-down. The gating arcs hold in a word of 8 slices on those holders alone: OpenSTA is
faster than ngspice by more than the specification's 5 % from GC in a force-0 slice with
stronger holders or a slower GC, and in a force-1 slice in the block's word of 10 slices
with 2 on GCB (bench `word_context`, below). Sign-off
simulates only the slices' OP0 and OP1 arcs, and notes the others as not simulated; the
word benches below hold them to ngspice.

A word is timed with the decoder's arcs from GC to the selects disabled, as OpenSTA
takes them:

```
foreach pin {S0 S0B S1 S1B} { set_disable_timing -from GC -to $pin [get_cells DECODER] }
```

The slice's GC arc already holds the selects' lag behind GC, so a path from GC through a
select would count that lag twice, with a table made for SIN's moves. The word bench's
OpenSTA run (`alder/word.py`) and the block's constraints (`block/constraint.sdc`) do
so. The decoder's arc from GC to GCB stays: it is a force-1 word's path from GC to its
slices' gating pin.

alder_gcdec_1's Liberty carries SIN's setup and hold to GC rising
(`non_seq_setup_rising` and `non_seq_hold_rising` on pin SIN, on the kit's
CONSTRAINT_4x4 index of SIN's slew by GC's; `alder/char/constraint.py`). A SIN edge
that comes before GCBI has fallen pulls down the complement that it selects
(S1B = NAND(SIN, GCBI), S0B = NAND(SINB, GCBI)), opening that transmission gate's PMOS
after gating has begun. The hold is the earliest SIN edge after GC, both at 50 %, at
which that complement stays within 10 % of VDD; the setup is the latest SIN edge before
GC at which it still comes within 10 % of VSS. Each is found by bisection in 12 steps
with every output loaded by 0.0234 pF, and written on the safe side of the last step.
`make libcheck` re-makes the point at 1.263 ns and 1.263 ns the same way. Sign-off's
arcs check does not simulate these groups; the bench `benches/sin_after_gc.sp` shows
them in a force-0 word. The own-decoder cells have none: their complements follow S0
and S1, which GC holds low.

Two benches run on the extracted netlists at every corner. `benches/forced.sp` raises
GC while the selected operand is at the rail opposite to the forced one (1 for the
force-0 cells, 0 for the force-1 cells), so that MN1 or MP1 must move N1, and then
toggles OP0 and OP1 out of phase at 500 MHz for 20 cycles (spec rows forced0 and
forced1). In `signoff run signoff/alder.toml` of 2026-12-26 (issue 43) OUT's largest
excursion from VSS, in % of VDD, was:

| cell | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| alder_mux2f0_1 | 0.185 | 0.283 | 0.134 |
| alder_mux2f0_2 | 0.034 | 0.051 | 0.025 |
| alder_slice2f0_1 behind alder_gcdec_1 | 0.024 | 0.029 | 0.019 |

and OUT's largest excursion from VDD, in % of VDD:

| cell | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| alder_mux2f1_1 | 0.153 | 0.230 | 0.112 |
| alder_slice2f1_1 behind alder_gcdec_1 | 0.040 | 0.060 | 0.029 |

`benches/word.sp` runs words of 8 bits side by side, with select, GC and GCB nets on
5.28 um of Metal2 per slice:

| word | force | cells | gating |
|---|---|---|---|
| alder8 | 0 | alder_gcdec_1 into 8 alder_slice2f0_1 | GC to every slice |
| alder4 | 0 | two alder_gcdec_1 into 4 alder_slice2f0_1 each | GC to every slice and both decoders |
| kit | 0 | 8 sg13g2_mux2_1 S -> X into sg13g2_and2_1 A -> X | GC through sg13g2_inv_1 into and2_1 B |
| alder8f1 | 1 | alder_gcdec_1 into 8 alder_slice2f1_1 | the decoder's GCB to every slice |
| kitf1 | 1 | 8 sg13g2_mux2_1 S -> X into sg13g2_or2_1 A -> X | GC straight into or2_1 B |
| alder8block | 0 and 1 | alder8, and 2 alder_slice2f1_1 further on its selects and GCB, as in the block | GC to the 8 force-0 slices, the decoder's GCB to the 2 force-1 slices |

Each word but alder8block is in the bench twice, with its operands held by sg13g2_nor4_1
and sg13g2_nand4_1 (nor4) and by sg13g2_inv_1 (inv1); alder8block is on nor4 alone.
Each copy has SIN and GC from its own sg13g2_inv_1. The far
slice holds OP0 = 0 and OP1 = 1 in a force-0 word, OP0 = 1 and OP1 = 0 in a force-1 word
(so that its OUT is 0 before GC rises), and SIN rising, GC rising, GC falling and SIN
falling each move its OUT. The bench's post, `python3 -m alder.word`, times alder8 and
alder8f1 on nor4 with OpenSTA through the committed Liberty and prints each arc's gap to
ngspice; `gap_pct`, the larger of the two words' largest gaps, is spec row word_gap (in
`signoff/alder.toml`). It also compares each alder word with the kit word of its force
on the same drivers (figures `*_vs_kit_*_pct`). It times alder8block the same way and
prints OpenSTA's optimism, (ngspice - OpenSTA) / ngspice with its sign, above 0 where
OpenSTA is faster; the largest over the arcs to the far force-0 OUT is spec row
word_gcb_block. The bench `benches/word_gcbmax.sp` runs the same alder8 on nor4 (both
decks include it and its parts from `benches/word_parts.sp`) with GCB's
max_capacitance in the Liberty, 0.3 pF, on the decoder's GCB, its edges 12 ns apart so
that GCB settles (its post checks that GCB is within 1 % of its rail before GC and SIN
fall), and its optimism is spec row word_gcb_max. Both rows hold OpenSTA to at most 5 %
faster than ngspice.

In `signoff run signoff/alder.toml` of 2026-12-26 (issue 43), benches `word` and
`word_gcbmax`, at each corner, the gap (|OpenSTA - ngspice| / ngspice, largest arc) and
OpenSTA's optimism ((ngspice - OpenSTA) / ngspice, largest arc, negative where OpenSTA
is slower on every arc) were, in %:

| corner | gap, alder8 | gap, alder8f1 | optimism, alder8block | optimism, GCB on 0.3 pF |
|---|---|---|---|---|
| typ_1p20V_25C | 7.093 | 4.59 | -0.3279 | -1.383 |
| slow_1p08V_125C | 6.189 | 4.648 | 3.417 | 2.331 |
| fast_1p32V_m40C | 9.448 | 7.702 | -3.251 | -4.332 |

word_gap is the larger gap of each corner, within its bound of 10 % (review row R12);
word_gcb_block and word_gcb_max hold the optimism to 5 % (review row R33). The force-0
word's delay against the kit's mux2_1 and and2_1 is over its budget and in
`signoff/pending` (review row R8).

`benches/word_context.sp` (written by `python3 -m alder.context deck`) runs words that
the characterisation does not build, each with its own alder_gcdec_1, 7 fF on each select
and on GCB where force-1 slices take it (28 fF in the word of 32), every OUT into
sg13g2_xor2_1 A and sg13g2_and2_1 A, and SIN and GC from kit buffers fed by 0.1 ns ramps:

| word | slices | operands held by | SIN and GC from |
|---|---|---|---|
| f0x8buf1, f0x8buf4, f0x8buf16 | 8 alder_slice2f0_1 | sg13g2_buf_1, buf_4, buf_16 | sg13g2_buf_1 |
| blockbuf1 | 8 alder_slice2f0_1 and 2 alder_slice2f1_1 on GCB, as in the block | sg13g2_buf_1 | sg13g2_buf_1 |
| blocknor4 | as blockbuf1 | sg13g2_nor4_1 and sg13g2_nand4_1 | sg13g2_buf_2 |
| blockslowgc | as blockbuf1, with 0.05 pF more on GC, as the block's other GC pins | sg13g2_nor4_1 and sg13g2_nand4_1 | SIN from sg13g2_buf_2, GC from sg13g2_buf_1 |
| onef0, onef1 | one alder_slice2f0_1, or one alder_slice2f1_1 on GCB | sg13g2_nor4_1 and sg13g2_nand4_1 | sg13g2_buf_2 |
| f0x32nor4 | 32 alder_slice2f0_1 | sg13g2_nor4_1 and sg13g2_nand4_1 | SIN from sg13g2_buf_2; GC at 0 |

Every slice holds OP0 = 0 and OP1 = 1, except the block's force-1 slices and every other
slice of f0x32nor4, from the first, which hold OP0 = 1 and OP1 = 0. The bench starts at
SIN = 1 and GC = 0; GC rises, GC falls, SIN falls and SIN rises, 1.5 ns apart; in
f0x32nor4 GC stays at 0. Each delay runs from the word's SIN or GC net to the slowest OUT
that the edge moves. The post, `python3 -m alder.context post`, times each word with
OpenSTA on the committed and the kit's Liberty, from the buffer's output, with the
decoder's GC arcs to the selects disabled, and prints OpenSTA's optimism per arc and word.
Rows word_drivers (the four words on buffers), word_mixed (blocknor4 and blockslowgc),
word_one (onef0 and onef1) and word_wide (f0x32nor4) hold the largest optimism of their
words to 5 %. In `signoff run signoff/alder.toml` of 2026-12-26 (issue 43), bench
`word_context`, on the Liberty of `make lib` of the same day, the rows gave, in %:

| corner | word_drivers | word_mixed | word_one | word_wide |
|---|---|---|---|---|
| typ_1p20V_25C | 16.48 | 18.09 | 2.828 | -9.072 |
| slow_1p08V_125C | 17.56 | 19.94 | 3.387 | -8.24 |
| fast_1p32V_m40C | 12.27 | 14.99 | -0.01752 | -10.21 |

word_one and word_wide are met; in the word of 32 slices OpenSTA is slower than ngspice
on every arc. word_drivers and word_mixed fail at every corner, through the gating arcs
alone: the largest arcs are GC rising to a force-0 OUT on sg13g2_buf_16 holders
(word_drivers) and in blockslowgc (word_mixed), where MN1 fights the operand's holder
through a transmission gate that the decoder turns off later than the arc holds; in
blocknor4 the largest is GC falling to a force-1 OUT, whose selects carry 10 slices to
GCB's 2. Both rows are in `signoff/pending` (review row R34). On the slices as drawn
before issue 43, in `signoff sim signoff/alder.toml word_context` of 2026-12-21,
word_drivers gave 15.07, 15.95 and 10.91 % and word_mixed 17.42, 19.39 and 14.13 %. In
the redrawn force-0 slice GC's wiring couples more to N1, and word_drivers is 9 to 13 %
of its figure worse.

The force-1 words' far OUT took, in ps (ngspice, bench `word` in `signoff run
signoff/alder.toml` of 2026-12-26):

| word | corner | SIN rising | SIN falling | GC rising | GC falling |
|---|---|---|---|---|---|
| alder8f1, nor4 | typ_1p20V_25C | 432.0 | 447.2 | 411.6 | 421.4 |
| kitf1, nor4 | typ_1p20V_25C | 536.6 | 438.3 | 266.6 | 269.4 |
| alder8f1, inv1 | typ_1p20V_25C | 405.9 | 411.3 | 410.6 | 393.3 |
| kitf1, inv1 | typ_1p20V_25C | 533.2 | 435.7 | 266.6 | 269.4 |
| alder8f1, nor4 | slow_1p08V_125C | 679.4 | 700.2 | 669.7 | 661.9 |
| kitf1, nor4 | slow_1p08V_125C | 833.0 | 687.5 | 400.5 | 412.3 |
| alder8f1, inv1 | slow_1p08V_125C | 636.4 | 641.4 | 668.1 | 614.9 |
| kitf1, inv1 | slow_1p08V_125C | 827.2 | 682.9 | 400.5 | 412.3 |
| alder8f1, nor4 | fast_1p32V_m40C | 287.4 | 297.0 | 277.9 | 281.5 |
| kitf1, nor4 | fast_1p32V_m40C | 354.3 | 300.9 | 182.2 | 189.6 |
| alder8f1, inv1 | fast_1p32V_m40C | 269.8 | 275.1 | 277.2 | 262.9 |
| kitf1, inv1 | fast_1p32V_m40C | 352.3 | 299.4 | 182.2 | 189.6 |

As in force 0, the alder word is faster than the kit's from SIN (except SIN falling on
nor4 at typ and slow, 2 % slower) and 39 to 67 % slower from GC, whose path in the kit
word is one or2_1.

## Documents and tests

`datasheets/CELL.md` is each drawn cell's datasheet: function, pins, area, delay,
transition and energy at the kit's reference point (0.0966 ns, 0.0234 pF) and leakage in the
gated and the active state, each against the kit cells that the cell replaces (for a slice
and the decoder, per bit of a word of 8 slices with its share of one alder_gcdec_1). The
writer (`alder/views/datasheet.py`) keeps, by cell, what each datasheet says beyond the
Liberty and LEF and the kit cells it is set against, so a newly drawn cell needs a row
there. The kit's cells in series are timed by OpenSTA on a netlist of those cells. The
datasheets of `make datasheets` of 2026-12-26 (issue 43) are made from the Liberty of `make
lib` of the same day.

`doc/design_review.rst` is the review table: each finding of the design reviews, with its
failing case, severity, fix and the test or run that covers it. `doc/crosschecks.md`
holds three of the characteriser's figures against a hand calculation or a second
simulation. `signoff/pending` lists what is not built or not met yet.

Test inputs that the project writes itself (planted fault patches, DEF cases) are in
`tests/cases/`; no test input is taken from elsewhere yet, so there is no `tests/fixtures/`.
