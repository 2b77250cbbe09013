* alder8 of the word benches (benches/word.sp, benches/word_gcbmax.sp) and its parts:
* alder_gcdec_1 into 8 alder_slice2f0_1 on Metal2, operands on nor4, SIN and GC each from
* sg13g2_inv_1; GCB is a port. The including deck sets rwire, cwire and cload.

* Metal2 of one slice pitch, and of 4 and 8
.subckt metal2 A B
rwire A B {rwire}
cwire B 0 {cwire}
.ends
.subckt metal2_4 A B1 B2 B3 B4
x1 A B1 metal2
x2 B1 B2 metal2
x3 B2 B3 metal2
x4 B3 B4 metal2
.ends
.subckt metal2_8 A B1 B2 B3 B4 B5 B6 B7 B8
x1 A B1 B2 B3 B4 metal2_4
x2 B4 B5 B6 B7 B8 metal2_4
.ends

* operands held at 0 and 1 by the kit's weakest drive-1 pull-down (nand4_1, 7.9 kOhm)
* and pull-up (nor4_1, 11.8 kOhm)
.subckt low_nor4 Y VDD VSS
x Y VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
.ends
.subckt high_nor4 Y VDD VSS
x Y VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
.ends

* one bit with its operands and OUT's load: even bits hold OP0 = 0, OP1 = 1
.subckt alder_even_nor4 S0 S0B S1 S1B GC OUT VDD VSS
xop0 OP0 VDD VSS low_nor4
xop1 OP1 VDD VSS high_nor4
xslice OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS alder_slice2f0_1
cout OUT 0 {cload}
.ends
.subckt alder_odd_nor4 S0 S0B S1 S1B GC OUT VDD VSS
xop0 OP0 VDD VSS high_nor4
xop1 OP1 VDD VSS low_nor4
xslice OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS alder_slice2f0_1
cout OUT 0 {cload}
.ends

.subckt alder8_nor4 SINN GCN OUT_8 GCB VDD VSS
xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
xws0 S0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S0_8 metal2_8
xws0b S0B S0B_1 S0B_2 S0B_3 S0B_4 S0B_5 S0B_6 S0B_7 S0B_8 metal2_8
xws1 S1 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 metal2_8
xws1b S1B S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7 S1B_8 metal2_8
xwgc GC GC_1 GC_2 GC_3 GC_4 GC_5 GC_6 GC_7 GC_8 metal2_8
xbit_1 S0_1 S0B_1 S1_1 S1B_1 GC_1 OUT_1 VDD VSS alder_odd_nor4
xbit_2 S0_2 S0B_2 S1_2 S1B_2 GC_2 OUT_2 VDD VSS alder_even_nor4
xbit_3 S0_3 S0B_3 S1_3 S1B_3 GC_3 OUT_3 VDD VSS alder_odd_nor4
xbit_4 S0_4 S0B_4 S1_4 S1B_4 GC_4 OUT_4 VDD VSS alder_even_nor4
xbit_5 S0_5 S0B_5 S1_5 S1B_5 GC_5 OUT_5 VDD VSS alder_odd_nor4
xbit_6 S0_6 S0B_6 S1_6 S1B_6 GC_6 OUT_6 VDD VSS alder_even_nor4
xbit_7 S0_7 S0B_7 S1_7 S1B_7 GC_7 OUT_7 VDD VSS alder_odd_nor4
xbit_8 S0_8 S0B_8 S1_8 S1B_8 GC_8 OUT_8 VDD VSS alder_even_nor4
.ends
