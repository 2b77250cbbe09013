Select decoder sizing: alder_gcdec_1 driving 8 and 4 alder_slice2f0_1, against sg13g2_mux2_1 into sg13g2_and2_1

* The word bench's word twice, each with its own decoder: W8 of 8 slices and W4 of 4,
* slice 1 next to the decoder. Each select net and GC runs across its word on Metal2,
* one RC section per slice pitch. Even slices hold OP0 = 0, OP1 = 1, odd slices the
* reverse, so the far slice of either word passes OP1 while SIN = 1.
* The kit word: SIN on sg13g2_mux2_1 (A0 = 0, A1 = 1) into sg13g2_and2_1 A; GC through
* sg13g2_inv_1 onto the B pins of 8 sg13g2_and2_1 on the same Metal2, the far one
* measured. Edges, GC = 0 before tgcr:
*   tsinr SIN rises: far OUT rises
*   tgcr  GC rises:  far OUT falls (MN1; the kit's and2_1 B)
*   tgcf  GC falls:  far OUT rises
*   tsinf SIN falls: far OUT falls to OP0

.param tramp=0.161n cload=0.0234p
* the flow's layer RC for Metal2: 2.53519e-3 kOhm/um, 1.69121e-4 pF/um
.param pitch=5.28 rwire='pitch*2.53519' cwire='pitch*1.69121e-16'
.param tsinr=1n tgcr=3n tgcf=5n tsinf=7n tstop=9n

vdd VDD 0 {vdd}
vss VSS 0 0

* SIN and GC: straight ramps of 0.161 ns full swing (0.0966 ns from 20 to 80 %)
vsin SIN 0 pwl(0 0 {tsinr} 0 {tsinr+tramp} {vdd} {tsinf} {vdd} {tsinf+tramp} 0)
vgc GC 0 pwl(0 0 {tgcr} 0 {tgcr+tramp} {vdd} {tgcf} {vdd} {tgcf+tramp} 0)

* word of 8: decoder, select and GC wires, operand drivers, slices
xdec_w8 SIN GC S0W8 S0BW8 S1W8 S1BW8 GCBW8 VDD VSS alder_gcdec_1
rs0w8_1 S0W8 S0W8_1 {rwire}
cs0w8_1 S0W8_1 0 {cwire}
rs0w8_2 S0W8_1 S0W8_2 {rwire}
cs0w8_2 S0W8_2 0 {cwire}
rs0w8_3 S0W8_2 S0W8_3 {rwire}
cs0w8_3 S0W8_3 0 {cwire}
rs0w8_4 S0W8_3 S0W8_4 {rwire}
cs0w8_4 S0W8_4 0 {cwire}
rs0w8_5 S0W8_4 S0W8_5 {rwire}
cs0w8_5 S0W8_5 0 {cwire}
rs0w8_6 S0W8_5 S0W8_6 {rwire}
cs0w8_6 S0W8_6 0 {cwire}
rs0w8_7 S0W8_6 S0W8_7 {rwire}
cs0w8_7 S0W8_7 0 {cwire}
rs0w8_8 S0W8_7 S0W8_8 {rwire}
cs0w8_8 S0W8_8 0 {cwire}
rs0bw8_1 S0BW8 S0BW8_1 {rwire}
cs0bw8_1 S0BW8_1 0 {cwire}
rs0bw8_2 S0BW8_1 S0BW8_2 {rwire}
cs0bw8_2 S0BW8_2 0 {cwire}
rs0bw8_3 S0BW8_2 S0BW8_3 {rwire}
cs0bw8_3 S0BW8_3 0 {cwire}
rs0bw8_4 S0BW8_3 S0BW8_4 {rwire}
cs0bw8_4 S0BW8_4 0 {cwire}
rs0bw8_5 S0BW8_4 S0BW8_5 {rwire}
cs0bw8_5 S0BW8_5 0 {cwire}
rs0bw8_6 S0BW8_5 S0BW8_6 {rwire}
cs0bw8_6 S0BW8_6 0 {cwire}
rs0bw8_7 S0BW8_6 S0BW8_7 {rwire}
cs0bw8_7 S0BW8_7 0 {cwire}
rs0bw8_8 S0BW8_7 S0BW8_8 {rwire}
cs0bw8_8 S0BW8_8 0 {cwire}
rs1w8_1 S1W8 S1W8_1 {rwire}
cs1w8_1 S1W8_1 0 {cwire}
rs1w8_2 S1W8_1 S1W8_2 {rwire}
cs1w8_2 S1W8_2 0 {cwire}
rs1w8_3 S1W8_2 S1W8_3 {rwire}
cs1w8_3 S1W8_3 0 {cwire}
rs1w8_4 S1W8_3 S1W8_4 {rwire}
cs1w8_4 S1W8_4 0 {cwire}
rs1w8_5 S1W8_4 S1W8_5 {rwire}
cs1w8_5 S1W8_5 0 {cwire}
rs1w8_6 S1W8_5 S1W8_6 {rwire}
cs1w8_6 S1W8_6 0 {cwire}
rs1w8_7 S1W8_6 S1W8_7 {rwire}
cs1w8_7 S1W8_7 0 {cwire}
rs1w8_8 S1W8_7 S1W8_8 {rwire}
cs1w8_8 S1W8_8 0 {cwire}
rs1bw8_1 S1BW8 S1BW8_1 {rwire}
cs1bw8_1 S1BW8_1 0 {cwire}
rs1bw8_2 S1BW8_1 S1BW8_2 {rwire}
cs1bw8_2 S1BW8_2 0 {cwire}
rs1bw8_3 S1BW8_2 S1BW8_3 {rwire}
cs1bw8_3 S1BW8_3 0 {cwire}
rs1bw8_4 S1BW8_3 S1BW8_4 {rwire}
cs1bw8_4 S1BW8_4 0 {cwire}
rs1bw8_5 S1BW8_4 S1BW8_5 {rwire}
cs1bw8_5 S1BW8_5 0 {cwire}
rs1bw8_6 S1BW8_5 S1BW8_6 {rwire}
cs1bw8_6 S1BW8_6 0 {cwire}
rs1bw8_7 S1BW8_6 S1BW8_7 {rwire}
cs1bw8_7 S1BW8_7 0 {cwire}
rs1bw8_8 S1BW8_7 S1BW8_8 {rwire}
cs1bw8_8 S1BW8_8 0 {cwire}
rgcw8_1 GC GCW8_1 {rwire}
cgcw8_1 GCW8_1 0 {cwire}
rgcw8_2 GCW8_1 GCW8_2 {rwire}
cgcw8_2 GCW8_2 0 {cwire}
rgcw8_3 GCW8_2 GCW8_3 {rwire}
cgcw8_3 GCW8_3 0 {cwire}
rgcw8_4 GCW8_3 GCW8_4 {rwire}
cgcw8_4 GCW8_4 0 {cwire}
rgcw8_5 GCW8_4 GCW8_5 {rwire}
cgcw8_5 GCW8_5 0 {cwire}
rgcw8_6 GCW8_5 GCW8_6 {rwire}
cgcw8_6 GCW8_6 0 {cwire}
rgcw8_7 GCW8_6 GCW8_7 {rwire}
cgcw8_7 GCW8_7 0 {cwire}
rgcw8_8 GCW8_7 GCW8_8 {rwire}
cgcw8_8 GCW8_8 0 {cwire}
xop0w8_1 OP0W8_1 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1w8_1 OP1W8_1 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0w8_2 OP0W8_2 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1w8_2 OP1W8_2 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0w8_3 OP0W8_3 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1w8_3 OP1W8_3 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0w8_4 OP0W8_4 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1w8_4 OP1W8_4 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0w8_5 OP0W8_5 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1w8_5 OP1W8_5 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0w8_6 OP0W8_6 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1w8_6 OP1W8_6 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0w8_7 OP0W8_7 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1w8_7 OP1W8_7 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0w8_8 OP0W8_8 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1w8_8 OP1W8_8 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xslicew8_1 OP0W8_1 OP1W8_1 S0W8_1 S0BW8_1 S1W8_1 S1BW8_1 GCW8_1 OUTW8_1 VDD VSS alder_slice2f0_1
coutw8_1 OUTW8_1 0 {cload}
xslicew8_2 OP0W8_2 OP1W8_2 S0W8_2 S0BW8_2 S1W8_2 S1BW8_2 GCW8_2 OUTW8_2 VDD VSS alder_slice2f0_1
coutw8_2 OUTW8_2 0 {cload}
xslicew8_3 OP0W8_3 OP1W8_3 S0W8_3 S0BW8_3 S1W8_3 S1BW8_3 GCW8_3 OUTW8_3 VDD VSS alder_slice2f0_1
coutw8_3 OUTW8_3 0 {cload}
xslicew8_4 OP0W8_4 OP1W8_4 S0W8_4 S0BW8_4 S1W8_4 S1BW8_4 GCW8_4 OUTW8_4 VDD VSS alder_slice2f0_1
coutw8_4 OUTW8_4 0 {cload}
xslicew8_5 OP0W8_5 OP1W8_5 S0W8_5 S0BW8_5 S1W8_5 S1BW8_5 GCW8_5 OUTW8_5 VDD VSS alder_slice2f0_1
coutw8_5 OUTW8_5 0 {cload}
xslicew8_6 OP0W8_6 OP1W8_6 S0W8_6 S0BW8_6 S1W8_6 S1BW8_6 GCW8_6 OUTW8_6 VDD VSS alder_slice2f0_1
coutw8_6 OUTW8_6 0 {cload}
xslicew8_7 OP0W8_7 OP1W8_7 S0W8_7 S0BW8_7 S1W8_7 S1BW8_7 GCW8_7 OUTW8_7 VDD VSS alder_slice2f0_1
coutw8_7 OUTW8_7 0 {cload}
xslicew8_8 OP0W8_8 OP1W8_8 S0W8_8 S0BW8_8 S1W8_8 S1BW8_8 GCW8_8 OUTW8_8 VDD VSS alder_slice2f0_1
coutw8_8 OUTW8_8 0 {cload}

* word of 4: decoder, select and GC wires, operand drivers, slices
xdec_w4 SIN GC S0W4 S0BW4 S1W4 S1BW4 GCBW4 VDD VSS alder_gcdec_1
rs0w4_1 S0W4 S0W4_1 {rwire}
cs0w4_1 S0W4_1 0 {cwire}
rs0w4_2 S0W4_1 S0W4_2 {rwire}
cs0w4_2 S0W4_2 0 {cwire}
rs0w4_3 S0W4_2 S0W4_3 {rwire}
cs0w4_3 S0W4_3 0 {cwire}
rs0w4_4 S0W4_3 S0W4_4 {rwire}
cs0w4_4 S0W4_4 0 {cwire}
rs0bw4_1 S0BW4 S0BW4_1 {rwire}
cs0bw4_1 S0BW4_1 0 {cwire}
rs0bw4_2 S0BW4_1 S0BW4_2 {rwire}
cs0bw4_2 S0BW4_2 0 {cwire}
rs0bw4_3 S0BW4_2 S0BW4_3 {rwire}
cs0bw4_3 S0BW4_3 0 {cwire}
rs0bw4_4 S0BW4_3 S0BW4_4 {rwire}
cs0bw4_4 S0BW4_4 0 {cwire}
rs1w4_1 S1W4 S1W4_1 {rwire}
cs1w4_1 S1W4_1 0 {cwire}
rs1w4_2 S1W4_1 S1W4_2 {rwire}
cs1w4_2 S1W4_2 0 {cwire}
rs1w4_3 S1W4_2 S1W4_3 {rwire}
cs1w4_3 S1W4_3 0 {cwire}
rs1w4_4 S1W4_3 S1W4_4 {rwire}
cs1w4_4 S1W4_4 0 {cwire}
rs1bw4_1 S1BW4 S1BW4_1 {rwire}
cs1bw4_1 S1BW4_1 0 {cwire}
rs1bw4_2 S1BW4_1 S1BW4_2 {rwire}
cs1bw4_2 S1BW4_2 0 {cwire}
rs1bw4_3 S1BW4_2 S1BW4_3 {rwire}
cs1bw4_3 S1BW4_3 0 {cwire}
rs1bw4_4 S1BW4_3 S1BW4_4 {rwire}
cs1bw4_4 S1BW4_4 0 {cwire}
rgcw4_1 GC GCW4_1 {rwire}
cgcw4_1 GCW4_1 0 {cwire}
rgcw4_2 GCW4_1 GCW4_2 {rwire}
cgcw4_2 GCW4_2 0 {cwire}
rgcw4_3 GCW4_2 GCW4_3 {rwire}
cgcw4_3 GCW4_3 0 {cwire}
rgcw4_4 GCW4_3 GCW4_4 {rwire}
cgcw4_4 GCW4_4 0 {cwire}
xop0w4_1 OP0W4_1 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1w4_1 OP1W4_1 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0w4_2 OP0W4_2 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1w4_2 OP1W4_2 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0w4_3 OP0W4_3 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1w4_3 OP1W4_3 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0w4_4 OP0W4_4 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1w4_4 OP1W4_4 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xslicew4_1 OP0W4_1 OP1W4_1 S0W4_1 S0BW4_1 S1W4_1 S1BW4_1 GCW4_1 OUTW4_1 VDD VSS alder_slice2f0_1
coutw4_1 OUTW4_1 0 {cload}
xslicew4_2 OP0W4_2 OP1W4_2 S0W4_2 S0BW4_2 S1W4_2 S1BW4_2 GCW4_2 OUTW4_2 VDD VSS alder_slice2f0_1
coutw4_2 OUTW4_2 0 {cload}
xslicew4_3 OP0W4_3 OP1W4_3 S0W4_3 S0BW4_3 S1W4_3 S1BW4_3 GCW4_3 OUTW4_3 VDD VSS alder_slice2f0_1
coutw4_3 OUTW4_3 0 {cload}
xslicew4_4 OP0W4_4 OP1W4_4 S0W4_4 S0BW4_4 S1W4_4 S1BW4_4 GCW4_4 OUTW4_4 VDD VSS alder_slice2f0_1
coutw4_4 OUTW4_4 0 {cload}

* kit word: mux2_1 selecting 1 on SIN = 1, and2_1 with B = !GC on the GCB wire
xkit_mux KIT_MUX VSS VDD SIN VDD VSS sg13g2_mux2_1
xkit_gcb KIT_GCB GC VDD VSS sg13g2_inv_1
rkit_gcb_1 KIT_GCB KIT_GCB_1 {rwire}
ckit_gcb_1 KIT_GCB_1 0 {cwire}
rkit_gcb_2 KIT_GCB_1 KIT_GCB_2 {rwire}
ckit_gcb_2 KIT_GCB_2 0 {cwire}
rkit_gcb_3 KIT_GCB_2 KIT_GCB_3 {rwire}
ckit_gcb_3 KIT_GCB_3 0 {cwire}
rkit_gcb_4 KIT_GCB_3 KIT_GCB_4 {rwire}
ckit_gcb_4 KIT_GCB_4 0 {cwire}
rkit_gcb_5 KIT_GCB_4 KIT_GCB_5 {rwire}
ckit_gcb_5 KIT_GCB_5 0 {cwire}
rkit_gcb_6 KIT_GCB_5 KIT_GCB_6 {rwire}
ckit_gcb_6 KIT_GCB_6 0 {cwire}
rkit_gcb_7 KIT_GCB_6 KIT_GCB_7 {rwire}
ckit_gcb_7 KIT_GCB_7 0 {cwire}
rkit_gcb_8 KIT_GCB_7 KIT_GCB_8 {rwire}
ckit_gcb_8 KIT_GCB_8 0 {cwire}
xkit_and_1 KIT_OUT_1 VDD KIT_GCB_1 VDD VSS sg13g2_and2_1
ckit_1 KIT_OUT_1 0 {cload}
xkit_and_2 KIT_OUT_2 VDD KIT_GCB_2 VDD VSS sg13g2_and2_1
ckit_2 KIT_OUT_2 0 {cload}
xkit_and_3 KIT_OUT_3 VDD KIT_GCB_3 VDD VSS sg13g2_and2_1
ckit_3 KIT_OUT_3 0 {cload}
xkit_and_4 KIT_OUT_4 VDD KIT_GCB_4 VDD VSS sg13g2_and2_1
ckit_4 KIT_OUT_4 0 {cload}
xkit_and_5 KIT_OUT_5 VDD KIT_GCB_5 VDD VSS sg13g2_and2_1
ckit_5 KIT_OUT_5 0 {cload}
xkit_and_6 KIT_OUT_6 VDD KIT_GCB_6 VDD VSS sg13g2_and2_1
ckit_6 KIT_OUT_6 0 {cload}
xkit_and_7 KIT_OUT_7 VDD KIT_GCB_7 VDD VSS sg13g2_and2_1
ckit_7 KIT_OUT_7 0 {cload}
xkit_and_8 KIT_OUT KIT_MUX KIT_GCB_8 VDD VSS sg13g2_and2_1
ckit_8 KIT_OUT 0 {cload}

.tran 1p {tstop}

* far slice and the kit's far and2_1, at 50 %, in s (tpd_) and in ns under the plain name
.meas tran tpd_sin_out_rise trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(OUTW8_8) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_sin_out_fall trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(OUTW8_8) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_gc_out_fall trig v(GC) val='vdd/2' td={tgcr} rise=1 targ v(OUTW8_8) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(OUTW8_8) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_rise_4 trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(OUTW4_4) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_sin_out_fall_4 trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(OUTW4_4) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_gc_out_fall_4 trig v(GC) val='vdd/2' td={tgcr} rise=1 targ v(OUTW4_4) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise_4 trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(OUTW4_4) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_kit_sin_out_rise trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(KIT_OUT) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_kit_sin_out_fall trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(KIT_OUT) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_kit_gc_out_fall trig v(GC) val='vdd/2' td={tgcr} rise=1 targ v(KIT_OUT) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_kit_gc_out_rise trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(KIT_OUT) val='vdd/2' td={tgcf} rise=1
.meas tran sin_out_rise param='tpd_sin_out_rise*1e9'
.meas tran sin_out_fall param='tpd_sin_out_fall*1e9'
.meas tran gc_out_fall param='tpd_gc_out_fall*1e9'
.meas tran gc_out_rise param='tpd_gc_out_rise*1e9'
.meas tran sin_out_rise_4 param='tpd_sin_out_rise_4*1e9'
.meas tran sin_out_fall_4 param='tpd_sin_out_fall_4*1e9'
.meas tran gc_out_fall_4 param='tpd_gc_out_fall_4*1e9'
.meas tran gc_out_rise_4 param='tpd_gc_out_rise_4*1e9'
.meas tran kit_sin_out_rise param='tpd_kit_sin_out_rise*1e9'
.meas tran kit_sin_out_fall param='tpd_kit_sin_out_fall*1e9'
.meas tran kit_gc_out_fall param='tpd_kit_gc_out_fall*1e9'
.meas tran kit_gc_out_rise param='tpd_kit_gc_out_rise*1e9'

* the decoder's S1 and S1B at the far slice of W8
.meas tran tpd_sin_s1_rise trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(S1W8_8) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_sin_s1b_fall trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(S1BW8_8) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_s1b_rise trig v(GC) val='vdd/2' td={tgcr} rise=1 targ v(S1BW8_8) val='vdd/2' td={tgcr} rise=1
.meas tran tpd_gc_s1_rise trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(S1W8_8) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_gc_s1b_fall trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(S1BW8_8) val='vdd/2' td={tgcf} fall=1
.meas tran tpd_sin_s0_rise trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(S0W8_8) val='vdd/2' td={tsinf} rise=1
.meas tran sin_s1_rise param='tpd_sin_s1_rise*1e9'
.meas tran sin_s1b_fall param='tpd_sin_s1b_fall*1e9'
.meas tran gc_s1b_rise param='tpd_gc_s1b_rise*1e9'
.meas tran gc_s1_rise param='tpd_gc_s1_rise*1e9'
.meas tran gc_s1b_fall param='tpd_gc_s1b_fall*1e9'
.meas tran sin_s0_rise param='tpd_sin_s0_rise*1e9'

.end
