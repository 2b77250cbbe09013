# Characteriser cross-checks

Three figures of the characteriser's Liberty for alder_slice2f0_1 at typ_1p20V_25C are
each checked at one point against a value made without the characteriser (alder-isle:
architecture, section 6): OUT's delay slope against INV2's drive, OP0's capacitance
against a hand sum, and the internal energy of OP0 → OUT against a second, hand-written
simulation. `tests/test_crosschecks.py` holds the Liberty to the hand and
second-simulation values below within a factor of 1.5, so a figure off by a factor of 2
fails. A swapped edge fails the energy check by size and the delay check by order
(section 1). A fourth check holds the load slopes of alder_gcdec_1's S0 rise through its
NOR2's series pull-up and its S1B fall through its NAND2's series pull-down to those
stacks' drive (section 4). A fifth holds the delays
that the characteriser itself writes for a test inverter to the inverter's drive
(section 5). A sixth holds the decoder's delays in a word, from which the characteriser
places the slice's partner edges, to the same delays in the word bench (section 6).

The figures below are of alder_slice2f0_1 and alder_gcdec_1 as drawn before issue 43,
which redrew both with their pins off the cells' sides; the devices are unchanged. The
hand and second-simulation values in `tests/test_crosschecks.py` are those of the runs
below, and the tests hold the Liberty of `make lib` of 2026-12-26 to them.

## Runs

| figures | command | date |
|---|---|---|
| Liberty alder_typ_1p20V_25C | `make lib` (every drawn cell, three corners; issue 32) | 2026-12-21 |
| saturation currents of MI2N, MI2P | `ngspice -b idsat.sp`, deck in section 1 | 2026-12-20 |
| second-simulation energies | `signoff sim signoff/alder.toml crosscheck_energy --corner typ_1p20V_25C` | 2026-12-20 |
| currents of alder_gcdec_1's S0 pull-up and S1B pull-down | `ngspice -b idsat_dec.sp`, deck in section 4 (issue 32) | 2026-12-21 |
| saturation currents of t_inv's devices | `ngspice -b idsat_inv.sp`, deck in section 5 | 2026-12-20 |
| t_inv's delays at one point | `run.characterise` as in `test_inverter_delay_in_ngspice_matches_its_drive` (`tests/test_char.py`) | 2026-12-20 |
| alder_gcdec_1's delays in the word, characteriser's run | `offsets.measure` as in `test_decoder_delay_in_the_word_matches_the_word_bench` (`tests/test_crosschecks.py`; issue 32) | 2026-12-21 |
| alder_gcdec_1's delays in the word bench | `signoff sim signoff/alder.toml word --corner typ_1p20V_25C` (issue 32) | 2026-12-21 |

The runs use the kit's typical models (`cornerMOSlv.lib`, section `mos_tt`, which
leaves TOXO, TOXOVO and the junction values of `sg13g2_moslv_parm.lib` unscaled) at
1.2 V and 25 C. Sections 1 to 3 use the extracted netlist of
`signoff extract signoff/alder.toml alder_slice2f0_1`, section 4 that of alder_gcdec_1,
section 5 the characteriser's test netlist t_inv. The hand sum of section 2 takes
its device values from the same model card and its areas, perimeters and wiring
capacitors from the same netlist.

## 1. Delay slope against INV2's drive

INV2 drives OUT: MI2N 700 nm pulls it down, MI2P 1080 nm pulls it up, L 130 nm. At a
fast input edge, the extra delay per unit of extra load is INV2's alone, so the slope
is 0.69·R_eff, with R_eff = (3/4)·VDD/I_dsat. cell_fall is compared with the NMOS and
cell_rise with the PMOS. The Liberty slope is the delay at 0.3 pF less the delay at
0.18 pF, over 0.12 pF, at input slew 0.0186 ns.

I_dsat is the drain current at |VGS| = |VDS| = 1.2 V, body at source, from one DC
operating point. The deck runs in a folder whose `.spiceinit` holds
`set num_threads=1` and the kit's four OSDI files (psp103, psp103_nqs, r3_cmc, mosvar)
by absolute path under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi`; `$PDK_ROOT` is
written out in the `.lib` line. The instance parameters are those of the extracted
netlist.

```
saturation current of INV2's devices at VDD = 1.2 V, 25 C, mos_tt
.lib '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.temp 25
vd dn 0 1.2
vg gn 0 1.2
xn dn gn 0 0 sg13_lv_nmos w=0.7u l=0.13u ad=0.238p pd=2.08u as=0.14525p ps=1.165u pre_layout=0
vdp dp 0 0
vgp gp 0 0
vs sp 0 1.2
xp dp gp sp sp sg13_lv_pmos w=1.08u l=0.13u ad=0.3672p pd=2.84u as=0.2236p ps=1.545u pre_layout=0
.control
op
let idsat_n = -i(vd)
let idsat_p = -i(vs)
print idsat_n idsat_p
.endc
.end
```

| figure | device | I_dsat (uA) | R_eff (kOhm) | hand 0.69·R_eff (ns/pF) | Liberty (ns/pF) | Liberty / hand |
|---|---|---|---|---|---|---|
| cell_fall slope, OP0 → OUT | MI2N, 700 nm | 273.2 | 3.294 | 2.273 | 2.333 | 1.03 |
| cell_rise slope, OP0 → OUT | MI2P, 1080 nm | 228.4 | 3.941 | 2.719 | 2.855 | 1.05 |

The Liberty slopes come from cell_fall 0.494626 and 0.774582 ns and cell_rise 0.594541
and 0.937128 ns at 0.18 and 0.3 pF.

The agreement is closer than the method deserves. The factors 3/4 and 0.69 are the usual
averages for a step input and a linear RC; the estimate ignores the input edge, the
slope of N1B (INV1 drives INV2 with a finite edge) and the fall of the drain current
below I_dsat as VDS shrinks. It is good for a factor of 2, not for 5 %.

The two estimates differ by a factor of only 1.20, less than the test's tolerance of
1.5, so a swapped edge would pass the size check. The test therefore also holds the
order: the PMOS estimate is the larger, so the Liberty's rise slope must exceed its fall
slope. In the Liberty it does, by a factor of 1.22.

## 2. OP0 capacitance against a hand sum

In the selected state (S0 = 1, S0B = 0, S1 = 0, S1B = 1, GC = 0) OP0 charges N1 through
TG0. The Liberty figure is the charge that OP0's source gives over one full edge, divided
by VDD (alder-isle: architecture, section 1.1), so it counts everything that this
charge fills: INV1's gates, TG0's channels, the diffusions on OP0 and N1, the overlaps
to gates that stay put, and the wiring.

Model card values:

| value | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| TOXO = TOXOVO (nm) | 2.2404 | 1.9704 |
| Cox = 3.9·ε0/TOXO (fF/µm²) | 15.41 | 17.52 |
| LAP, channel length lost per side (nm) | 29.42 | 25.25 |
| LOV at pre_layout = 0 (nm) | 20.42 | 16.40 |
| Cov = Cox·LOV (fF per µm of width) | 0.315 | 0.287 |
| CJORBOT (fF/µm²) | 0.976 | 0.863 |
| CJORSTI (fF/µm) | 0.0253 | 0.0319 |
| CJORGAT (fF/µm) | 0.0300 | 0.0275 |

Rules of the sum:

- A channel counts Cox·W·(L − 2·LAP), L 130 nm, over the whole swing.
- An overlap counts Cov·W per side. INV1's drain sides face N1B, which swings against
  N1, so they count twice.
- A junction counts CJORBOT·A + CJORSTI·(P − W) + CJORGAT·W at zero bias, with A and P
  the AD, PD (or AS, PS) of the extracted netlist. The card's SWJUNCAP = 3 splits the
  perimeter this way: W along the gate, the rest along the isolation.
- Wiring counts every extracted capacitor from OP0 or N1 to a third net; the one between
  OP0 and N1 carries no charge, as both nets move together. Those to N1B count twice.

| term | inputs | fF |
|---|---|---|
| INV1 channels | MI1N 420 nm, MI1P 640 nm | 1.352 |
| INV1 overlaps | both devices, source side once, drain side twice | 0.949 |
| TG0 channels | MT0N, MT0P, 500 nm each | 1.245 |
| overlaps to gates that stay put | TG0 both sides; TG1 (500 nm) and MN1 (150 nm) on N1 | 0.951 |
| TG diffusions on N1 | TG0, TG1: four of A 0.095 µm², P 0.88 µm, W 0.5 µm | 0.450 |
| MN1's drain | A 0.10875 µm², P 1.45 µm, W 0.15 µm | 0.144 |
| TG0 diffusions on OP0 | two of A 0.17 µm², P 1.68 µm, W 0.5 µm | 0.409 |
| wiring on OP0 | 0.744 fF to GC, OP1, S0, S0B, VDD, VSS; 0.030 fF to N1B | 0.804 |
| wiring on N1 | 1.087 fF to GC, OP1, S0, S0B, S1, S1B, VDD, VSS; 0.081 fF to N1B | 1.249 |
| sum | | 7.55 |

| figure | hand (fF) | Liberty (fF) | Liberty / hand |
|---|---|---|---|
| OP0 rise_capacitance | 7.55 | 5.941 | 0.79 |
| OP0 fall_capacitance | 7.55 | 5.941 | 0.79 |

The agreement is loose, and the sum is high for known reasons. Each channel is taken
whole over the whole swing, while a TG0 channel conducts only while OP0 is more than a
threshold from the far rail, and each of INV1's channels only over part of the swing;
Cox from TOXO leaves out the poly depletion and the inversion layer's depth. The
junctions are taken at zero bias, while the NMOS junctions go from 0 to 1.2 V reverse
bias and the PMOS junctions from 1.2 V to 0. Against these, the sum leaves out the
model's outer fringe capacitance (CFRW). With the hand value at 7.55 fF, a Liberty
figure twice as large (11.9 fF) or half as large (3.0 fF) lies outside the factor of
1.5.

## 3. Internal energy against a second simulation

The bench `benches/crosscheck_energy.sp` is a plain deck in the project's bench form,
run by sign-off on the extracted netlist. It holds one alder_slice2f0_1 selected on OP0
(S0 = 1, S0B = 0, S1 = 0, S1B = 1, GC = 0, OP1 = 0) with 0.0234 pF on OUT and its own
VDD source. OP0 rises at 0.5 ns and falls at 3.5 ns, straight ramps of 0.161 ns full
swing (0.0966 ns from 20 to 80 %). For each edge it integrates the VDD current over
2 ns from the start of the ramp, subtracts the leakage over those 2 ns, and for OUT
rising subtracts C·VDD² (33.7 fJ). The leakage is the mean supply current over the last
0.5 ns of the state that the edge leads to: 69.98 pW with OUT high, 94.33 pW with OUT
low. OUT is at its rail at the end of each window (100 % of VDD, and below 0.001 %).

| figure | second simulation (fJ) | Liberty, index (1, 1) (fJ) | Liberty / second simulation |
|---|---|---|---|
| rise_power, OUT from OP0 | 2.388 | 2.388 | 1.00 |
| fall_power, OUT from OP0 | 7.592 | 7.594 | 1.00 |

Index (1, 1) is input slew 0.0966 ns and load 0.0234 pF. OUT falling costs more: INV1
then charges N1B and INV2's gates from VDD, while for OUT rising the supply charge to
OUT is subtracted and INV1 discharges N1B to VSS. The two differ by a factor of 3.18, so
a swapped edge fails the check.

The bench shares with the characteriser the netlist, the models, the ramp and the
definition of internal energy; it differs in everything the characteriser's deck writer
and arithmetic decide. It is written by hand, its window is 2 ns where the
characteriser's runs to 1.085 ns after the ramp at this load, its leakage is a mean over
0.5 ns at the end of the state that the edge leads to where the characteriser's is the
current before the first edge, it subtracts C·VDD² where the characteriser subtracts the
load's charge integrated beside the supply's, it holds OP1 at 0 where the characteriser
averages OP1 = 0 and 1, and it steps at 1 ps where the characteriser's step follows the
truncation error up to 200 ps. It therefore catches a wrong sign, unit, window or load
term, but not an error of the netlist or of the definition.

## 4. Decoder S0 rise and S1B fall against their series stacks

alder_gcdec_1 makes S0 = NOR(SIN, GC) and S1B = NAND(SIN, GCBI), GCBI being GC's
complement inside the cell. S0 rises
through two PMOS in series, MS0PB (gate GC) at VDD and MS0PA (gate SIN) at S0, 1160 nm
each. S1B falls through two NMOS in series, MS1BNB (gate GCBI) at S1B and MS1BNA (gate
SIN) at VSS, 800 nm each. As in section 1, the delay per unit of extra load at the
fastest input edge is the stack's alone, 0.69·R with R = (3/4)·VDD/I, and the slope
leaves out the decoder's own capacitance on the net. The Liberty slope is the delay at
0.3 pF less the delay at 0.18 pF, over 0.12 pF, at input slew 0.0186 ns: S0's cell_rise
from GC and S1B's cell_fall from SIN.

I is the current of the whole stack into its output held at the far rail, from one DC
operating point of the extracted decoder (`signoff extract signoff/alder.toml
alder_gcdec_1`). The deck runs as in section 1, with `$PDK_ROOT` and the project's root
written out.

```
pull-up of S0 and pull-down of S1B of alder_gcdec_1 at VDD = 1.2 V, 25 C, mos_tt
.lib '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.include '$ROOT/build/extracted/alder_gcdec_1.spice'
.temp 25
vdd VDD 0 1.2
vss VSS 0 0

* S0 held at VSS with SIN = GC = 0: the series pull-up MS0PA, MS0PB
vsin_a SIN_A 0 0
vgc_a GC_A 0 0
vs0_a S0_A 0 0
xa SIN_A GC_A S0_A S0B_A S1_A S1B_A GCB_A VDD VSS alder_gcdec_1

* S1B held at VDD with SIN = 1, GC = 0 (GCBI = 1): the series pull-down of NAND2 S1B
vsin_b SIN_B 0 1.2
vgc_b GC_B 0 0
vs1b_b S1B_B 0 1.2
xb SIN_B GC_B S0_B S0B_B S1_B S1B_B GCB_B VDD VSS alder_gcdec_1
.control
op
let i_s0_pullup = i(vs0_a)
let i_s1b_pulldown = -i(vs1b_b)
print i_s0_pullup i_s1b_pulldown
.endc
.end
```

| figure | stack | I (uA) | R (kOhm) | hand 0.69·R (ns/pF) | Liberty (ns/pF) | Liberty / hand |
|---|---|---|---|---|---|---|
| S0 cell_rise slope from GC | MS0PA, MS0PB in series | 113.92 | 7.900 | 5.451 | 5.539 | 1.02 |
| S1B cell_fall slope from SIN | MS1BNA, MS1BNB in series | 167.29 | 5.380 | 3.712 | 3.727 | 1.00 |

The Liberty slopes come from S0's cell_rise of 1.03131 and 1.69597 ns and S1B's cell_fall
of 0.696892 and 1.14413 ns at 0.18 and 0.3 pF. The two estimates differ by a factor of
1.47, just inside the tolerance, so the test also holds their order: the weaker stack,
S0's PMOS pair, must give the steeper slope.

Until issue 16 this section held the inverter-complement decoder's S0 rise at a word's
select load, with a hand sum of the decoder's own capacitance on S0; that decoder is
gone, and the slope form needs no such sum.

## 5. Test inverter delay against its drive

The characteriser's tests run one cell through ngspice: t_inv, a test netlist with the
devices of the kit's sg13g2_inv_1 (XN 740 nm, XP 1120 nm, L 130 nm, areas and perimeters
rounded) and 0.5 fF on Y. It is not the kit cell. The test characterises t_inv at one
point, input slew 0.0186 ns and load 0.18 pF at typ_1p20V_25C, reads cell_fall and
cell_rise from the fragment that the characteriser writes, and holds each to 0.69·R·C
within a factor of 1.5, with R = (3/4)·VDD/I_dsat as in section 1 and C the load. The
inverter's own output capacitance is left out: CY, the drain junctions (0.72 fF by the
rules of section 2) and the drain overlaps counted twice (1.11 fF at pre_layout = 0) add
to 2.33 fF, 1.3 % of the load.

The deck runs as in section 1, with t_inv's instance parameters:

```
saturation current of t_inv's devices at VDD = 1.2 V, 25 C, mos_tt
.lib '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib' mos_tt
.temp 25
vd dn 0 1.2
vg gn 0 1.2
xn dn gn 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.25p pd=2.16u as=0.25p ps=2.16u
vdp dp 0 0
vgp gp 0 0
vs sp 0 1.2
xp dp gp sp sp sg13_lv_pmos w=1.12u l=0.13u ad=0.38p pd=2.92u as=0.38p ps=2.92u
.control
op
let idsat_n = -i(vd)
let idsat_p = -i(vs)
print idsat_n idsat_p
.endc
.end
```

| figure | device | I_dsat (uA) | R_eff (kOhm) | hand 0.69·R_eff·C (ns) | characteriser (ns) | characteriser / hand |
|---|---|---|---|---|---|---|
| cell_fall, A → Y | XN, 740 nm | 289.97 | 3.104 | 0.3855 | 0.4140 | 1.07 |
| cell_rise, A → Y | XP, 1120 nm | 236.71 | 3.802 | 0.4722 | 0.5171 | 1.10 |

The two estimates differ by a factor of 1.22, inside the tolerance, so the test also
holds the order: the edge of the weaker device, here the PMOS, must be the slower. The
characteriser's rise is 1.25 times its fall.

## 6. Decoder delays in the word against the word bench

The slice's S0, S1 and GC arcs move their partners at alder_gcdec_1's delays in a word of
8 slices (`alder/char/offsets.py`). The characteriser takes those delays from one ngspice
run of the extracted decoder alone: each select on 8 times the slice's pin capacitance in
the committed Liberty plus 7.14 fF of Metal2 (S0 18.47 fF, S0B 18.23 fF, S1 18.12 fF,
S1B 14.96 fF at typ_1p20V_25C), GCB open, SIN and GC as straight ramps of 0.0966 ns from
20 to 80 %. The word bench measures the same delays on the decoder of its 8-slice word on
sg13g2_nor4_1 and sg13g2_nand4_1 (measures `dec_*` in `benches/word.sp`), from the
decoder's own SIN or GC pin, which sg13g2_inv_1 drives, to its outputs, which carry the
slices through the Metal2 RC sections. Both are taken at 50 % of VDD. SIN moves with GC
low; GC moves with SIN high, where S1 and S1B switch.

| input edge | output | characteriser's run (ps) | word bench (ps) | run / bench |
|---|---|---|---|---|
| SIN rising | S1B falling | 111.8 | 87.4 | 1.28 |
| SIN rising | S1 rising | 204.2 | 165.6 | 1.23 |
| SIN falling | S1B rising | 117.0 | 84.2 | 1.39 |
| SIN falling | S1 falling | 176.1 | 141.3 | 1.25 |
| GC rising | S1 falling | 120.4 | 120.1 | 1.00 |
| GC rising | S1B rising | 166.1 | 175.4 | 0.95 |
| GC falling | S1 rising | 157.9 | 133.8 | 1.18 |
| GC falling | S1B falling | 171.8 | 159.4 | 1.08 |

The SIN delays of the run are the longer ones because the word's SIN, driven by
sg13g2_inv_1 into the decoder alone, switches faster than the run's 0.0966 ns ramp:
OpenSTA gives it 0.054 ns rising. The offsets are differences of these delays, and the
leading output is the same in both: S1B for SIN, S1 for GC. `tests/test_crosschecks.py`
runs the characteriser's decoder run on the extracted decoder and holds each delay to the
word bench's within a factor of 1.5, and each pair to the word bench's order, so a
swapped input or a missing load fails. The table's run figures are the test's values of
2026-12-21, on the decoder whose GCB has an inverter of its own (issue 32).

