words of alder_gcdec_1 and alder_slice2f0_1 or alder_slice2f1_1 against sg13g2_mux2_1 into sg13g2_and2_1 or sg13g2_or2_1

* Eleven words of 8 bits side by side. Force 0: alder_gcdec_1 into 8 alder_slice2f0_1
* (alder8); two alder_gcdec_1 into 4 slices each (alder4); 8 x sg13g2_mux2_1 S -> X into
* sg13g2_and2_1 A -> X, with GC through sg13g2_inv_1 into and2_1 B (kit). Force 1:
* alder_gcdec_1 into 8 alder_slice2f1_1 on the decoder's GCB (alder8f1); 8 x mux2_1 S -> X
* into sg13g2_or2_1 A -> X, with GC straight into or2_1 B (kitf1). Force 0 with a load on
* the decoder's GCB, operands on nor4 alone: alder8 with two alder_slice2f1_1 on its
* selects and GCB, as the block's decoder has them (alder8block; bench word_gcbmax
* puts GCB's max_capacitance on alder8's GCB). Each holds its operands
* by sg13g2_nor4_1 and sg13g2_nand4_1 (nor4) or by sg13g2_inv_1 (inv1), and has its own
* sg13g2_inv_1 on SIN and on GC (review row R16), whose inputs SINN and GCN are the same
* ramps for every word; every delay runs from SINN or GCN, so each word's load on its
* drivers counts.
* Select, GC and GCB nets run across the word on Metal2, one RC section per slice pitch,
* the decoder (or the kit word's SIN driver and GC inverter or driver) at bit 1's end. In
* alder4 the second decoder sits between bits 4 and 5, on SIN carried over bits 1 to 4,
* and drives bits 5 to 8; GC runs over all 8 bits. The far OUT is bit 8's, and in alder4
* bit 4's too. The kit words' wires have the slice's pitch, though mux2_1 and and2_1 (or
* or2_1) take 15 sites to the slice's 11. In the force-0 words even bits hold OP0 = 0,
* OP1 = 1 (mux2_1 A0 = 0, A1 = 1), odd bits the reverse, so SIN rising raises the far OUT;
* in the force-1 words the other way round, so that the far OUT is 0 before GC rises.
* Edges, GC = 0 before tgcr:
*   tsinr SIN rises: S1 rises, far OUT rises (force 1: falls)
*   tgcr  GC rises:  S1 falls, MN1 pulls N1 low, far OUT falls (force 1: GCB falls, MP1
*                    pulls N1 high, far OUT rises)
*   tgcf  GC falls:  S1 rises, far OUT rises (force 1: falls)
*   tsinf SIN falls: S1 falls, S0 rises, far OUT falls to OP0 (force 1: rises)

.param tramp=0.161n cload=0.0234p
* the flow's layer RC for Metal2: 2.53519e-3 kOhm/um, 1.69121e-4 pF/um
.param pitch=5.28 rwire='pitch*2.53519' cwire='pitch*1.69121e-16'
* edges 1.25 ns apart: every delay that the deck measures came within 0.58 ps of its value
* with edges 2 ns apart (0.25 ps at typ_1p20V_25C, 0.58 at slow_1p08V_125C, 0.12 at
* fast_1p32V_m40C; ngspice, 2026-12-20), in 5.05 ns of transient instead of 9
.param tsinr=0.3n tgcr=1.55n tgcf=2.8n tsinf=4.05n tstop=5.05n

vdd VDD 0 {vdd}
vss VSS 0 0

* SINN and GCN: straight ramps of 0.161 ns full swing (0.0966 ns from 20 to 80 %), into
* each word's inv_1 drivers, so SIN rises as SINN falls
vsinn SINN 0 pwl(0 {vdd} {tsinr} {vdd} {tsinr+tramp} 0 {tsinf} 0 {tsinf+tramp} {vdd})
vgcn GCN 0 pwl(0 {vdd} {tgcr} {vdd} {tgcr+tramp} 0 {tgcf} 0 {tgcf+tramp} {vdd})

* Metal2 sections, the nor4 operand holders and bits, and alder8 on nor4
.include $ROOT/benches/word_parts.sp

* operands held at 0 and 1 in the inv1 words by inv_1
.subckt low_inv1 Y VDD VSS
x Y VDD VDD VSS sg13g2_inv_1
.ends
.subckt high_inv1 Y VDD VSS
x Y VSS VDD VSS sg13g2_inv_1
.ends

* one bit with its operands and OUT's load: even bits hold OP0 = 0, OP1 = 1
.subckt kit_even_nor4 S GCB X VDD VSS
xa0 A0 VDD VSS low_nor4
xa1 A1 VDD VSS high_nor4
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xand X M GCB VDD VSS sg13g2_and2_1
cout X 0 {cload}
.ends
.subckt kit_odd_nor4 S GCB X VDD VSS
xa0 A0 VDD VSS high_nor4
xa1 A1 VDD VSS low_nor4
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xand X M GCB VDD VSS sg13g2_and2_1
cout X 0 {cload}
.ends

.subckt alder_even_inv1 S0 S0B S1 S1B GC OUT VDD VSS
xop0 OP0 VDD VSS low_inv1
xop1 OP1 VDD VSS high_inv1
xslice OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS alder_slice2f0_1
cout OUT 0 {cload}
.ends
.subckt alder_odd_inv1 S0 S0B S1 S1B GC OUT VDD VSS
xop0 OP0 VDD VSS high_inv1
xop1 OP1 VDD VSS low_inv1
xslice OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS alder_slice2f0_1
cout OUT 0 {cload}
.ends
.subckt kit_even_inv1 S GCB X VDD VSS
xa0 A0 VDD VSS low_inv1
xa1 A1 VDD VSS high_inv1
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xand X M GCB VDD VSS sg13g2_and2_1
cout X 0 {cload}
.ends
.subckt kit_odd_inv1 S GCB X VDD VSS
xa0 A0 VDD VSS high_inv1
xa1 A1 VDD VSS low_inv1
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xand X M GCB VDD VSS sg13g2_and2_1
cout X 0 {cload}
.ends

* the words, each with its inv_1 on SIN and GC
.subckt alder4_nor4 SINN GCN OUT_4 OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xwsin SIN SIN_1 SIN_2 SIN_3 SIN_4 metal2_4
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xdec_1 SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xdec_2 SIN_4 GC_4 T0 T0B T1 T1B TGCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 metal2_4
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 metal2_4
xws1 S1 S1_1 S1_2 S1_3 S1_4 metal2_4
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 metal2_4
xwt0 T0 S0_5 S0_6 S0_7 S0_8 metal2_4
xwt0b T0B S0B_5 S0B_6 S0B_7 S0B_8 metal2_4
xwt1 T1 S1_5 S1_6 S1_7 S1_8 metal2_4
xwt1b T1B S1B_5 S1B_6 S1B_7 S1B_8 metal2_4
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GC_1 OUT_1 VDD VSS alder_odd_nor4
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GC_2 OUT_2 VDD VSS alder_even_nor4
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GC_3 OUT_3 VDD VSS alder_odd_nor4
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GC_4 OUT_4 VDD VSS alder_even_nor4
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GC_5 OUT_5 VDD VSS alder_odd_nor4
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GC_6 OUT_6 VDD VSS alder_even_nor4
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GC_7 OUT_7 VDD VSS alder_odd_nor4
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GC_8 OUT_8 VDD VSS alder_even_nor4
.ends
.subckt kit_nor4 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xgcb GCB GC VDD VSS sg13g2_inv_1
xwsin SIN SIN_1 SIN_2 SIN_3 SIN_4 SIN_5 SIN_6 SIN_7 SIN_8 metal2_8
xwgcb GCB GCB_1 GCB_2 GCB_3 GCB_4 GCB_5 GCB_6 GCB_7 GCB_8 metal2_8
xbit_1 SIN_1 GCB_1 OUT_1 VDD VSS kit_odd_nor4
xbit_2 SIN_2 GCB_2 OUT_2 VDD VSS kit_even_nor4
xbit_3 SIN_3 GCB_3 OUT_3 VDD VSS kit_odd_nor4
xbit_4 SIN_4 GCB_4 OUT_4 VDD VSS kit_even_nor4
xbit_5 SIN_5 GCB_5 OUT_5 VDD VSS kit_odd_nor4
xbit_6 SIN_6 GCB_6 OUT_6 VDD VSS kit_even_nor4
xbit_7 SIN_7 GCB_7 OUT_7 VDD VSS kit_odd_nor4
xbit_8 SIN_8 GCB_8 OUT_8 VDD VSS kit_even_nor4
.ends

.subckt alder8_inv1 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S0_8 metal2_8
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 S0B_5 S0B_6 S0B_7 S0B_8 metal2_8
xws1 S1 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 metal2_8
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7 S1B_8 metal2_8
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GC_1 OUT_1 VDD VSS alder_odd_inv1
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GC_2 OUT_2 VDD VSS alder_even_inv1
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GC_3 OUT_3 VDD VSS alder_odd_inv1
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GC_4 OUT_4 VDD VSS alder_even_inv1
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GC_5 OUT_5 VDD VSS alder_odd_inv1
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GC_6 OUT_6 VDD VSS alder_even_inv1
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GC_7 OUT_7 VDD VSS alder_odd_inv1
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GC_8 OUT_8 VDD VSS alder_even_inv1
.ends
.subckt alder4_inv1 SINN GCN OUT_4 OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xwsin SIN SIN_1 SIN_2 SIN_3 SIN_4 metal2_4
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xdec_1 SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xdec_2 SIN_4 GC_4 T0 T0B T1 T1B TGCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 metal2_4
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 metal2_4
xws1 S1 S1_1 S1_2 S1_3 S1_4 metal2_4
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 metal2_4
xwt0 T0 S0_5 S0_6 S0_7 S0_8 metal2_4
xwt0b T0B S0B_5 S0B_6 S0B_7 S0B_8 metal2_4
xwt1 T1 S1_5 S1_6 S1_7 S1_8 metal2_4
xwt1b T1B S1B_5 S1B_6 S1B_7 S1B_8 metal2_4
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GC_1 OUT_1 VDD VSS alder_odd_inv1
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GC_2 OUT_2 VDD VSS alder_even_inv1
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GC_3 OUT_3 VDD VSS alder_odd_inv1
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GC_4 OUT_4 VDD VSS alder_even_inv1
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GC_5 OUT_5 VDD VSS alder_odd_inv1
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GC_6 OUT_6 VDD VSS alder_even_inv1
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GC_7 OUT_7 VDD VSS alder_odd_inv1
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GC_8 OUT_8 VDD VSS alder_even_inv1
.ends
.subckt kit_inv1 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xgcb GCB GC VDD VSS sg13g2_inv_1
xwsin SIN SIN_1 SIN_2 SIN_3 SIN_4 SIN_5 SIN_6 SIN_7 SIN_8 metal2_8
xwgcb GCB GCB_1 GCB_2 GCB_3 GCB_4 GCB_5 GCB_6 GCB_7 GCB_8 metal2_8
xbit_1 SIN_1 GCB_1 OUT_1 VDD VSS kit_odd_inv1
xbit_2 SIN_2 GCB_2 OUT_2 VDD VSS kit_even_inv1
xbit_3 SIN_3 GCB_3 OUT_3 VDD VSS kit_odd_inv1
xbit_4 SIN_4 GCB_4 OUT_4 VDD VSS kit_even_inv1
xbit_5 SIN_5 GCB_5 OUT_5 VDD VSS kit_odd_inv1
xbit_6 SIN_6 GCB_6 OUT_6 VDD VSS kit_even_inv1
xbit_7 SIN_7 GCB_7 OUT_7 VDD VSS kit_odd_inv1
xbit_8 SIN_8 GCB_8 OUT_8 VDD VSS kit_even_inv1
.ends

* force-1 bits: even bits hold OP0 = 1, OP1 = 0 (mux2_1 A0 = 1, A1 = 0), odd bits the
* reverse, so that the far OUT is 0 while SIN = 1, before GC rises
.subckt alder_f1_even_nor4 S0 S0B S1 S1B GCB OUT VDD VSS
xop0 OP0 VDD VSS high_nor4
xop1 OP1 VDD VSS low_nor4
xslice OP0 OP1 S0 S0B S1 S1B GCB OUT VDD VSS alder_slice2f1_1
cout OUT 0 {cload}
.ends
.subckt alder_f1_odd_nor4 S0 S0B S1 S1B GCB OUT VDD VSS
xop0 OP0 VDD VSS low_nor4
xop1 OP1 VDD VSS high_nor4
xslice OP0 OP1 S0 S0B S1 S1B GCB OUT VDD VSS alder_slice2f1_1
cout OUT 0 {cload}
.ends
.subckt kit_f1_even_nor4 S GC X VDD VSS
xa0 A0 VDD VSS high_nor4
xa1 A1 VDD VSS low_nor4
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xor X M GC VDD VSS sg13g2_or2_1
cout X 0 {cload}
.ends
.subckt kit_f1_odd_nor4 S GC X VDD VSS
xa0 A0 VDD VSS low_nor4
xa1 A1 VDD VSS high_nor4
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xor X M GC VDD VSS sg13g2_or2_1
cout X 0 {cload}
.ends

.subckt alder_f1_even_inv1 S0 S0B S1 S1B GCB OUT VDD VSS
xop0 OP0 VDD VSS high_inv1
xop1 OP1 VDD VSS low_inv1
xslice OP0 OP1 S0 S0B S1 S1B GCB OUT VDD VSS alder_slice2f1_1
cout OUT 0 {cload}
.ends
.subckt alder_f1_odd_inv1 S0 S0B S1 S1B GCB OUT VDD VSS
xop0 OP0 VDD VSS low_inv1
xop1 OP1 VDD VSS high_inv1
xslice OP0 OP1 S0 S0B S1 S1B GCB OUT VDD VSS alder_slice2f1_1
cout OUT 0 {cload}
.ends
.subckt kit_f1_even_inv1 S GC X VDD VSS
xa0 A0 VDD VSS high_inv1
xa1 A1 VDD VSS low_inv1
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xor X M GC VDD VSS sg13g2_or2_1
cout X 0 {cload}
.ends
.subckt kit_f1_odd_inv1 S GC X VDD VSS
xa0 A0 VDD VSS low_inv1
xa1 A1 VDD VSS high_inv1
xmux M A0 A1 S VDD VSS sg13g2_mux2_1
xor X M GC VDD VSS sg13g2_or2_1
cout X 0 {cload}
.ends

* the force-1 words: the decoder's GCB on Metal2 like the selects, GC into the decoder
* alone; the kit's GC straight into or2_1 B
.subckt alder8f1_nor4 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S0_8 metal2_8
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 S0B_5 S0B_6 S0B_7 S0B_8 metal2_8
xws1 S1 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 metal2_8
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7 S1B_8 metal2_8
xwgcb GCB GCB_1 GCB_2 GCB_3 GCB_4 GCB_5 GCB_6 GCB_7 GCB_8 metal2_8
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GCB_1 OUT_1 VDD VSS alder_f1_odd_nor4
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GCB_2 OUT_2 VDD VSS alder_f1_even_nor4
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GCB_3 OUT_3 VDD VSS alder_f1_odd_nor4
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GCB_4 OUT_4 VDD VSS alder_f1_even_nor4
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GCB_5 OUT_5 VDD VSS alder_f1_odd_nor4
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GCB_6 OUT_6 VDD VSS alder_f1_even_nor4
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GCB_7 OUT_7 VDD VSS alder_f1_odd_nor4
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GCB_8 OUT_8 VDD VSS alder_f1_even_nor4
.ends
.subckt kitf1_nor4 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xwsin SIN SIN_1 SIN_2 SIN_3 SIN_4 SIN_5 SIN_6 SIN_7 SIN_8 metal2_8
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xbit_1 SIN_1 GC_1 OUT_1 VDD VSS kit_f1_odd_nor4
xbit_2 SIN_2 GC_2 OUT_2 VDD VSS kit_f1_even_nor4
xbit_3 SIN_3 GC_3 OUT_3 VDD VSS kit_f1_odd_nor4
xbit_4 SIN_4 GC_4 OUT_4 VDD VSS kit_f1_even_nor4
xbit_5 SIN_5 GC_5 OUT_5 VDD VSS kit_f1_odd_nor4
xbit_6 SIN_6 GC_6 OUT_6 VDD VSS kit_f1_even_nor4
xbit_7 SIN_7 GC_7 OUT_7 VDD VSS kit_f1_odd_nor4
xbit_8 SIN_8 GC_8 OUT_8 VDD VSS kit_f1_even_nor4
.ends

.subckt alder8f1_inv1 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S0_8 metal2_8
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 S0B_5 S0B_6 S0B_7 S0B_8 metal2_8
xws1 S1 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 metal2_8
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7 S1B_8 metal2_8
xwgcb GCB GCB_1 GCB_2 GCB_3 GCB_4 GCB_5 GCB_6 GCB_7 GCB_8 metal2_8
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GCB_1 OUT_1 VDD VSS alder_f1_odd_inv1
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GCB_2 OUT_2 VDD VSS alder_f1_even_inv1
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GCB_3 OUT_3 VDD VSS alder_f1_odd_inv1
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GCB_4 OUT_4 VDD VSS alder_f1_even_inv1
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GCB_5 OUT_5 VDD VSS alder_f1_odd_inv1
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GCB_6 OUT_6 VDD VSS alder_f1_even_inv1
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GCB_7 OUT_7 VDD VSS alder_f1_odd_inv1
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GCB_8 OUT_8 VDD VSS alder_f1_even_inv1
.ends
.subckt kitf1_inv1 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xwsin SIN SIN_1 SIN_2 SIN_3 SIN_4 SIN_5 SIN_6 SIN_7 SIN_8 metal2_8
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xbit_1 SIN_1 GC_1 OUT_1 VDD VSS kit_f1_odd_inv1
xbit_2 SIN_2 GC_2 OUT_2 VDD VSS kit_f1_even_inv1
xbit_3 SIN_3 GC_3 OUT_3 VDD VSS kit_f1_odd_inv1
xbit_4 SIN_4 GC_4 OUT_4 VDD VSS kit_f1_even_inv1
xbit_5 SIN_5 GC_5 OUT_5 VDD VSS kit_f1_odd_inv1
xbit_6 SIN_6 GC_6 OUT_6 VDD VSS kit_f1_even_inv1
xbit_7 SIN_7 GC_7 OUT_7 VDD VSS kit_f1_odd_inv1
xbit_8 SIN_8 GC_8 OUT_8 VDD VSS kit_f1_even_inv1
.ends

* the block's word, whose decoder's GCB also carries operand C's two force-1 slices
* (alder8block): alder8's decoder and slices, the selects and GCB carried on over bits 9
* and 10, which hold alder_slice2f1_1
.subckt alder8block_nor4 SINN GCN OUT_8 VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S0_8 metal2_8
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 S0B_5 S0B_6 S0B_7 S0B_8 metal2_8
xws1 S1 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 metal2_8
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7 S1B_8 metal2_8
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xwgcb GCB GCB_1 GCB_2 GCB_3 GCB_4 GCB_5 GCB_6 GCB_7 GCB_8 metal2_8
xws0_9 S0_8 S0_9 metal2
xws0_10 S0_9 S0_10 metal2
xws0b_9 S0B_8 S0B_9 metal2
xws0b_10 S0B_9 S0B_10 metal2
xws1_9 S1_8 S1_9 metal2
xws1_10 S1_9 S1_10 metal2
xws1b_9 S1B_8 S1B_9 metal2
xws1b_10 S1B_9 S1B_10 metal2
xwgcb_9 GCB_8 GCB_9 metal2
xwgcb_10 GCB_9 GCB_10 metal2
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GC_1 OUT_1 VDD VSS alder_odd_nor4
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GC_2 OUT_2 VDD VSS alder_even_nor4
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GC_3 OUT_3 VDD VSS alder_odd_nor4
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GC_4 OUT_4 VDD VSS alder_even_nor4
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GC_5 OUT_5 VDD VSS alder_odd_nor4
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GC_6 OUT_6 VDD VSS alder_even_nor4
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GC_7 OUT_7 VDD VSS alder_odd_nor4
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GC_8 OUT_8 VDD VSS alder_even_nor4
xbit_9 S0_9 S0B_9 S1_9 S1B_9 GCB_9 OUT_9 VDD VSS alder_f1_odd_nor4
xbit_10 S0_10 S0B_10 S1_10 S1B_10 GCB_10 OUT_10 VDD VSS alder_f1_even_nor4
.ends

xalder8_nor4 SINN GCN OUT8_ALDER8_NOR4 GCB_ALDER8_NOR4 VDD VSS alder8_nor4
xalder8_inv1 SINN GCN OUT8_ALDER8_INV1 VDD VSS alder8_inv1
xalder4_nor4 SINN GCN OUT4_ALDER4_NOR4 OUT8_ALDER4_NOR4 VDD VSS alder4_nor4
xalder4_inv1 SINN GCN OUT4_ALDER4_INV1 OUT8_ALDER4_INV1 VDD VSS alder4_inv1
xkit_nor4 SINN GCN OUT8_KIT_NOR4 VDD VSS kit_nor4
xkit_inv1 SINN GCN OUT8_KIT_INV1 VDD VSS kit_inv1
xalder8f1_nor4 SINN GCN OUT8_ALDER8F1_NOR4 VDD VSS alder8f1_nor4
xalder8f1_inv1 SINN GCN OUT8_ALDER8F1_INV1 VDD VSS alder8f1_inv1
xkitf1_nor4 SINN GCN OUT8_KITF1_NOR4 VDD VSS kitf1_nor4
xkitf1_inv1 SINN GCN OUT8_KITF1_INV1 VDD VSS kitf1_inv1
xalder8block_nor4 SINN GCN OUT8_ALDER8BLOCK_NOR4 VDD VSS alder8block_nor4

* 5 ps steps: on the word deck of d884f6b at typ_1p20V_25C (ngspice, 2026-12-20) they gave
* the far OUT's delays of 1 ps steps within 0.2 ps, in a fifth of the time
.tran 5p {tstop}

* far OUT from SINN or GCN at 50 %, in s (tpd_), then in ns under the plain name; alder4's
* with the bit, 4 or 8
.meas tran tpd_sin_out_rise_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER8_NOR4) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder8_nor4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER8_NOR4) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder8_nor4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER8_NOR4) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER8_NOR4) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_alder8_inv1 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER8_INV1) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder8_inv1 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER8_INV1) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder8_inv1 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER8_INV1) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder8_inv1 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER8_INV1) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_alder4_nor4_bit4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT4_ALDER4_NOR4) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder4_nor4_bit4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT4_ALDER4_NOR4) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder4_nor4_bit4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT4_ALDER4_NOR4) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder4_nor4_bit4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT4_ALDER4_NOR4) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_alder4_nor4_bit8 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER4_NOR4) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder4_nor4_bit8 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER4_NOR4) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder4_nor4_bit8 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER4_NOR4) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder4_nor4_bit8 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER4_NOR4) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_alder4_inv1_bit4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT4_ALDER4_INV1) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder4_inv1_bit4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT4_ALDER4_INV1) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder4_inv1_bit4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT4_ALDER4_INV1) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder4_inv1_bit4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT4_ALDER4_INV1) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_alder4_inv1_bit8 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER4_INV1) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder4_inv1_bit8 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER4_INV1) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder4_inv1_bit8 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER4_INV1) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder4_inv1_bit8 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER4_INV1) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_kit_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_KIT_NOR4) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_kit_nor4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_KIT_NOR4) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_kit_nor4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_KIT_NOR4) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_kit_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_KIT_NOR4) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_rise_kit_inv1 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_KIT_INV1) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_kit_inv1 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_KIT_INV1) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_kit_inv1 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_KIT_INV1) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_kit_inv1 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_KIT_INV1) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_out_fall_alder8f1_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER8F1_NOR4) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_out_rise_alder8f1_nor4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER8F1_NOR4) val='vdd/2' td={tgcr} rise=1
.meas tran tpd_gc_out_fall_alder8f1_nor4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER8F1_NOR4) val='vdd/2' td={tgcf} fall=1
.meas tran tpd_sin_out_rise_alder8f1_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER8F1_NOR4) val='vdd/2' td={tsinf} rise=1
.meas tran tpd_sin_out_fall_alder8f1_inv1 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER8F1_INV1) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_out_rise_alder8f1_inv1 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER8F1_INV1) val='vdd/2' td={tgcr} rise=1
.meas tran tpd_gc_out_fall_alder8f1_inv1 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER8F1_INV1) val='vdd/2' td={tgcf} fall=1
.meas tran tpd_sin_out_rise_alder8f1_inv1 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER8F1_INV1) val='vdd/2' td={tsinf} rise=1
.meas tran tpd_sin_out_fall_kitf1_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_KITF1_NOR4) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_out_rise_kitf1_nor4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_KITF1_NOR4) val='vdd/2' td={tgcr} rise=1
.meas tran tpd_gc_out_fall_kitf1_nor4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_KITF1_NOR4) val='vdd/2' td={tgcf} fall=1
.meas tran tpd_sin_out_rise_kitf1_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_KITF1_NOR4) val='vdd/2' td={tsinf} rise=1
.meas tran tpd_sin_out_fall_kitf1_inv1 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_KITF1_INV1) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_out_rise_kitf1_inv1 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_KITF1_INV1) val='vdd/2' td={tgcr} rise=1
.meas tran tpd_gc_out_fall_kitf1_inv1 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_KITF1_INV1) val='vdd/2' td={tgcf} fall=1
.meas tran tpd_sin_out_rise_kitf1_inv1 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_KITF1_INV1) val='vdd/2' td={tsinf} rise=1
.meas tran sin_out_rise_alder8_nor4 param='tpd_sin_out_rise_alder8_nor4*1e9'
.meas tran gc_out_fall_alder8_nor4 param='tpd_gc_out_fall_alder8_nor4*1e9'
.meas tran gc_out_rise_alder8_nor4 param='tpd_gc_out_rise_alder8_nor4*1e9'
.meas tran sin_out_fall_alder8_nor4 param='tpd_sin_out_fall_alder8_nor4*1e9'
.meas tran sin_out_rise_alder8_inv1 param='tpd_sin_out_rise_alder8_inv1*1e9'
.meas tran gc_out_fall_alder8_inv1 param='tpd_gc_out_fall_alder8_inv1*1e9'
.meas tran gc_out_rise_alder8_inv1 param='tpd_gc_out_rise_alder8_inv1*1e9'
.meas tran sin_out_fall_alder8_inv1 param='tpd_sin_out_fall_alder8_inv1*1e9'
.meas tran sin_out_rise_alder4_nor4_bit4 param='tpd_sin_out_rise_alder4_nor4_bit4*1e9'
.meas tran gc_out_fall_alder4_nor4_bit4 param='tpd_gc_out_fall_alder4_nor4_bit4*1e9'
.meas tran gc_out_rise_alder4_nor4_bit4 param='tpd_gc_out_rise_alder4_nor4_bit4*1e9'
.meas tran sin_out_fall_alder4_nor4_bit4 param='tpd_sin_out_fall_alder4_nor4_bit4*1e9'
.meas tran sin_out_rise_alder4_nor4_bit8 param='tpd_sin_out_rise_alder4_nor4_bit8*1e9'
.meas tran gc_out_fall_alder4_nor4_bit8 param='tpd_gc_out_fall_alder4_nor4_bit8*1e9'
.meas tran gc_out_rise_alder4_nor4_bit8 param='tpd_gc_out_rise_alder4_nor4_bit8*1e9'
.meas tran sin_out_fall_alder4_nor4_bit8 param='tpd_sin_out_fall_alder4_nor4_bit8*1e9'
.meas tran sin_out_rise_alder4_inv1_bit4 param='tpd_sin_out_rise_alder4_inv1_bit4*1e9'
.meas tran gc_out_fall_alder4_inv1_bit4 param='tpd_gc_out_fall_alder4_inv1_bit4*1e9'
.meas tran gc_out_rise_alder4_inv1_bit4 param='tpd_gc_out_rise_alder4_inv1_bit4*1e9'
.meas tran sin_out_fall_alder4_inv1_bit4 param='tpd_sin_out_fall_alder4_inv1_bit4*1e9'
.meas tran sin_out_rise_alder4_inv1_bit8 param='tpd_sin_out_rise_alder4_inv1_bit8*1e9'
.meas tran gc_out_fall_alder4_inv1_bit8 param='tpd_gc_out_fall_alder4_inv1_bit8*1e9'
.meas tran gc_out_rise_alder4_inv1_bit8 param='tpd_gc_out_rise_alder4_inv1_bit8*1e9'
.meas tran sin_out_fall_alder4_inv1_bit8 param='tpd_sin_out_fall_alder4_inv1_bit8*1e9'
.meas tran sin_out_rise_kit_nor4 param='tpd_sin_out_rise_kit_nor4*1e9'
.meas tran gc_out_fall_kit_nor4 param='tpd_gc_out_fall_kit_nor4*1e9'
.meas tran gc_out_rise_kit_nor4 param='tpd_gc_out_rise_kit_nor4*1e9'
.meas tran sin_out_fall_kit_nor4 param='tpd_sin_out_fall_kit_nor4*1e9'
.meas tran sin_out_rise_kit_inv1 param='tpd_sin_out_rise_kit_inv1*1e9'
.meas tran gc_out_fall_kit_inv1 param='tpd_gc_out_fall_kit_inv1*1e9'
.meas tran gc_out_rise_kit_inv1 param='tpd_gc_out_rise_kit_inv1*1e9'
.meas tran sin_out_fall_kit_inv1 param='tpd_sin_out_fall_kit_inv1*1e9'

.meas tran sin_out_fall_alder8f1_nor4 param='tpd_sin_out_fall_alder8f1_nor4*1e9'
.meas tran gc_out_rise_alder8f1_nor4 param='tpd_gc_out_rise_alder8f1_nor4*1e9'
.meas tran gc_out_fall_alder8f1_nor4 param='tpd_gc_out_fall_alder8f1_nor4*1e9'
.meas tran sin_out_rise_alder8f1_nor4 param='tpd_sin_out_rise_alder8f1_nor4*1e9'
.meas tran sin_out_fall_alder8f1_inv1 param='tpd_sin_out_fall_alder8f1_inv1*1e9'
.meas tran gc_out_rise_alder8f1_inv1 param='tpd_gc_out_rise_alder8f1_inv1*1e9'
.meas tran gc_out_fall_alder8f1_inv1 param='tpd_gc_out_fall_alder8f1_inv1*1e9'
.meas tran sin_out_rise_alder8f1_inv1 param='tpd_sin_out_rise_alder8f1_inv1*1e9'
.meas tran sin_out_fall_kitf1_nor4 param='tpd_sin_out_fall_kitf1_nor4*1e9'
.meas tran gc_out_rise_kitf1_nor4 param='tpd_gc_out_rise_kitf1_nor4*1e9'
.meas tran gc_out_fall_kitf1_nor4 param='tpd_gc_out_fall_kitf1_nor4*1e9'
.meas tran sin_out_rise_kitf1_nor4 param='tpd_sin_out_rise_kitf1_nor4*1e9'
.meas tran sin_out_fall_kitf1_inv1 param='tpd_sin_out_fall_kitf1_inv1*1e9'
.meas tran gc_out_rise_kitf1_inv1 param='tpd_gc_out_rise_kitf1_inv1*1e9'
.meas tran gc_out_fall_kitf1_inv1 param='tpd_gc_out_fall_kitf1_inv1*1e9'
.meas tran sin_out_rise_kitf1_inv1 param='tpd_sin_out_rise_kitf1_inv1*1e9'

.meas tran tpd_sin_out_rise_alder8block_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT8_ALDER8BLOCK_NOR4) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall_alder8block_nor4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT8_ALDER8BLOCK_NOR4) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_alder8block_nor4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT8_ALDER8BLOCK_NOR4) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall_alder8block_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT8_ALDER8BLOCK_NOR4) val='vdd/2' td={tsinf} fall=1
.meas tran sin_out_rise_alder8block_nor4 param='tpd_sin_out_rise_alder8block_nor4*1e9'
.meas tran gc_out_fall_alder8block_nor4 param='tpd_gc_out_fall_alder8block_nor4*1e9'
.meas tran gc_out_rise_alder8block_nor4 param='tpd_gc_out_rise_alder8block_nor4*1e9'
.meas tran sin_out_fall_alder8block_nor4 param='tpd_sin_out_fall_alder8block_nor4*1e9'

* alder8_nor4's decoder outputs at the far slice, from SINN or GCN
.meas tran tpd_sin_s1_rise_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(xalder8_nor4.S1_8) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_sin_s1b_fall_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(xalder8_nor4.S1B_8) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_sin_s0_fall_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(xalder8_nor4.S0_8) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_s1_fall_alder8_nor4 trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(xalder8_nor4.S1_8) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_s1_rise_alder8_nor4 trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(xalder8_nor4.S1_8) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_s1_fall_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(xalder8_nor4.S1_8) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_s0_rise_alder8_nor4 trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(xalder8_nor4.S0_8) val='vdd/2' td={tsinf} rise=1
.meas tran sin_s1_rise_alder8_nor4 param='tpd_sin_s1_rise_alder8_nor4*1e9'
.meas tran sin_s1b_fall_alder8_nor4 param='tpd_sin_s1b_fall_alder8_nor4*1e9'
.meas tran sin_s0_fall_alder8_nor4 param='tpd_sin_s0_fall_alder8_nor4*1e9'
.meas tran gc_s1_fall_alder8_nor4 param='tpd_gc_s1_fall_alder8_nor4*1e9'
.meas tran gc_s1_rise_alder8_nor4 param='tpd_gc_s1_rise_alder8_nor4*1e9'
.meas tran sin_s1_fall_alder8_nor4 param='tpd_sin_s1_fall_alder8_nor4*1e9'
.meas tran sin_s0_rise_alder8_nor4 param='tpd_sin_s0_rise_alder8_nor4*1e9'

* alder8_nor4's decoder from its own SIN or GC pin to its outputs, both at 50 %, as the
* characteriser's partner offsets take them (Characteriser cross-checks, section 6)
.meas tran tpd_dec_sin_rise_s1_rise trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinr} rise=1 targ v(xalder8_nor4.S1) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_dec_sin_rise_s1b_fall trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinr} rise=1 targ v(xalder8_nor4.S1B) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_dec_sin_rise_s0_fall trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinr} rise=1 targ v(xalder8_nor4.S0) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_dec_sin_rise_s0b_rise trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinr} rise=1 targ v(xalder8_nor4.S0B) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_dec_sin_fall_s1_fall trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinf} fall=1 targ v(xalder8_nor4.S1) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_dec_sin_fall_s1b_rise trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinf} fall=1 targ v(xalder8_nor4.S1B) val='vdd/2' td={tsinf} rise=1
.meas tran tpd_dec_sin_fall_s0_rise trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinf} fall=1 targ v(xalder8_nor4.S0) val='vdd/2' td={tsinf} rise=1
.meas tran tpd_dec_sin_fall_s0b_fall trig v(xalder8_nor4.SIN) val='vdd/2' td={tsinf} fall=1 targ v(xalder8_nor4.S0B) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_dec_gc_rise_s1_fall trig v(xalder8_nor4.GC) val='vdd/2' td={tgcr} rise=1 targ v(xalder8_nor4.S1) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_dec_gc_rise_s1b_rise trig v(xalder8_nor4.GC) val='vdd/2' td={tgcr} rise=1 targ v(xalder8_nor4.S1B) val='vdd/2' td={tgcr} rise=1
.meas tran tpd_dec_gc_fall_s1_rise trig v(xalder8_nor4.GC) val='vdd/2' td={tgcf} fall=1 targ v(xalder8_nor4.S1) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_dec_gc_fall_s1b_fall trig v(xalder8_nor4.GC) val='vdd/2' td={tgcf} fall=1 targ v(xalder8_nor4.S1B) val='vdd/2' td={tgcf} fall=1
.meas tran dec_sin_rise_s1_rise param='tpd_dec_sin_rise_s1_rise*1e9'
.meas tran dec_sin_rise_s1b_fall param='tpd_dec_sin_rise_s1b_fall*1e9'
.meas tran dec_sin_rise_s0_fall param='tpd_dec_sin_rise_s0_fall*1e9'
.meas tran dec_sin_rise_s0b_rise param='tpd_dec_sin_rise_s0b_rise*1e9'
.meas tran dec_sin_fall_s1_fall param='tpd_dec_sin_fall_s1_fall*1e9'
.meas tran dec_sin_fall_s1b_rise param='tpd_dec_sin_fall_s1b_rise*1e9'
.meas tran dec_sin_fall_s0_rise param='tpd_dec_sin_fall_s0_rise*1e9'
.meas tran dec_sin_fall_s0b_fall param='tpd_dec_sin_fall_s0b_fall*1e9'
.meas tran dec_gc_rise_s1_fall param='tpd_dec_gc_rise_s1_fall*1e9'
.meas tran dec_gc_rise_s1b_rise param='tpd_dec_gc_rise_s1b_rise*1e9'
.meas tran dec_gc_fall_s1_rise param='tpd_dec_gc_fall_s1_rise*1e9'
.meas tran dec_gc_fall_s1b_fall param='tpd_dec_gc_fall_s1b_fall*1e9'

.end
