word of 8 alder_slice2f0_1 driven by one alder_gcdec_1, against sg13g2_mux2_1 into sg13g2_and2_1

* Each select net (S0, S0B, S1, S1B) and GC runs across the word on Metal2, one RC
* section per slice pitch, the decoder at slice 1's end; slice 8 is the far slice.
* Even slices hold OP0 = 0, OP1 = 1, odd slices OP0 = 1, OP1 = 0, so SIN rising
* raises OUT of slices 2, 4, 6, 8 and lowers the others. Edges, GC = 0 before tgcr:
*   tsinr SIN rises: S1 rises, far OUT rises
*   tgcr  GC rises:  S1 falls, MN1 pulls N1 low, far OUT falls
*   tgcf  GC falls:  S1 rises, far OUT rises
*   tsinf SIN falls: S1 falls, S0 rises, far OUT falls to OP0
*   tgcr2, tgcf2: GC pulses again with SIN = 0, for the decoder's S0 from GC

.param tramp=0.161n cload=0.0234p
* the flow's layer RC for Metal2: 2.53519e-3 kOhm/um, 1.69121e-4 pF/um
.param pitch=5.28 rwire='pitch*2.53519' cwire='pitch*1.69121e-16'
.param tsinr=1n tgcr=3n tgcf=5n tsinf=7n tgcr2=9n tgcf2=11n tstop=13n

vdd VDD 0 {vdd}
vss VSS 0 0

* SIN and GC: straight ramps of 0.161 ns full swing (0.0966 ns from 20 to 80 %)
vsin SIN 0 pwl(0 0 {tsinr} 0 {tsinr+tramp} {vdd} {tsinf} {vdd} {tsinf+tramp} 0)
vgc GC 0 pwl(0 0 {tgcr} 0 {tgcr+tramp} {vdd} {tgcf} {vdd} {tgcf+tramp} 0
+ {tgcr2} 0 {tgcr2+tramp} {vdd} {tgcf2} {vdd} {tgcf2+tramp} 0)

xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1

* select and GC wires: the flow's layer RC for Metal2, 5.28 um per section
rs0_1 S0 S0_1 {rwire}
cs0_1 S0_1 0 {cwire}
rs0_2 S0_1 S0_2 {rwire}
cs0_2 S0_2 0 {cwire}
rs0_3 S0_2 S0_3 {rwire}
cs0_3 S0_3 0 {cwire}
rs0_4 S0_3 S0_4 {rwire}
cs0_4 S0_4 0 {cwire}
rs0_5 S0_4 S0_5 {rwire}
cs0_5 S0_5 0 {cwire}
rs0_6 S0_5 S0_6 {rwire}
cs0_6 S0_6 0 {cwire}
rs0_7 S0_6 S0_7 {rwire}
cs0_7 S0_7 0 {cwire}
rs0_8 S0_7 S0_8 {rwire}
cs0_8 S0_8 0 {cwire}

rs0b_1 S0B S0B_1 {rwire}
cs0b_1 S0B_1 0 {cwire}
rs0b_2 S0B_1 S0B_2 {rwire}
cs0b_2 S0B_2 0 {cwire}
rs0b_3 S0B_2 S0B_3 {rwire}
cs0b_3 S0B_3 0 {cwire}
rs0b_4 S0B_3 S0B_4 {rwire}
cs0b_4 S0B_4 0 {cwire}
rs0b_5 S0B_4 S0B_5 {rwire}
cs0b_5 S0B_5 0 {cwire}
rs0b_6 S0B_5 S0B_6 {rwire}
cs0b_6 S0B_6 0 {cwire}
rs0b_7 S0B_6 S0B_7 {rwire}
cs0b_7 S0B_7 0 {cwire}
rs0b_8 S0B_7 S0B_8 {rwire}
cs0b_8 S0B_8 0 {cwire}

rs1_1 S1 S1_1 {rwire}
cs1_1 S1_1 0 {cwire}
rs1_2 S1_1 S1_2 {rwire}
cs1_2 S1_2 0 {cwire}
rs1_3 S1_2 S1_3 {rwire}
cs1_3 S1_3 0 {cwire}
rs1_4 S1_3 S1_4 {rwire}
cs1_4 S1_4 0 {cwire}
rs1_5 S1_4 S1_5 {rwire}
cs1_5 S1_5 0 {cwire}
rs1_6 S1_5 S1_6 {rwire}
cs1_6 S1_6 0 {cwire}
rs1_7 S1_6 S1_7 {rwire}
cs1_7 S1_7 0 {cwire}
rs1_8 S1_7 S1_8 {rwire}
cs1_8 S1_8 0 {cwire}

rs1b_1 S1B S1B_1 {rwire}
cs1b_1 S1B_1 0 {cwire}
rs1b_2 S1B_1 S1B_2 {rwire}
cs1b_2 S1B_2 0 {cwire}
rs1b_3 S1B_2 S1B_3 {rwire}
cs1b_3 S1B_3 0 {cwire}
rs1b_4 S1B_3 S1B_4 {rwire}
cs1b_4 S1B_4 0 {cwire}
rs1b_5 S1B_4 S1B_5 {rwire}
cs1b_5 S1B_5 0 {cwire}
rs1b_6 S1B_5 S1B_6 {rwire}
cs1b_6 S1B_6 0 {cwire}
rs1b_7 S1B_6 S1B_7 {rwire}
cs1b_7 S1B_7 0 {cwire}
rs1b_8 S1B_7 S1B_8 {rwire}
cs1b_8 S1B_8 0 {cwire}

rgc_1 GC GC_1 {rwire}
cgc_1 GC_1 0 {cwire}
rgc_2 GC_1 GC_2 {rwire}
cgc_2 GC_2 0 {cwire}
rgc_3 GC_2 GC_3 {rwire}
cgc_3 GC_3 0 {cwire}
rgc_4 GC_3 GC_4 {rwire}
cgc_4 GC_4 0 {cwire}
rgc_5 GC_4 GC_5 {rwire}
cgc_5 GC_5 0 {cwire}
rgc_6 GC_5 GC_6 {rwire}
cgc_6 GC_6 0 {cwire}
rgc_7 GC_6 GC_7 {rwire}
cgc_7 GC_7 0 {cwire}
rgc_8 GC_7 GC_8 {rwire}
cgc_8 GC_8 0 {cwire}

* operand drivers: the weakest drive-1 pull-up (nor4_1, 11.8 kOhm) and pull-down (nand4_1, 7.9 kOhm) of the kit
xop0_1 OP0_1 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1_1 OP1_1 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0_2 OP0_2 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1_2 OP1_2 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0_3 OP0_3 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1_3 OP1_3 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0_4 OP0_4 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1_4 OP1_4 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0_5 OP0_5 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1_5 OP1_5 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0_6 OP0_6 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1_6 OP1_6 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop0_7 OP0_7 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
xop1_7 OP1_7 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop0_8 OP0_8 VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
xop1_8 OP1_8 VSS VSS VSS VSS VDD VSS sg13g2_nor4_1

* slices, slice 1 next to the decoder
xslice_1 OP0_1 OP1_1 S0_1 S0B_1 S1_1 S1B_1 GC_1 OUT_1 VDD VSS alder_slice2f0_1
xslice_2 OP0_2 OP1_2 S0_2 S0B_2 S1_2 S1B_2 GC_2 OUT_2 VDD VSS alder_slice2f0_1
xslice_3 OP0_3 OP1_3 S0_3 S0B_3 S1_3 S1B_3 GC_3 OUT_3 VDD VSS alder_slice2f0_1
xslice_4 OP0_4 OP1_4 S0_4 S0B_4 S1_4 S1B_4 GC_4 OUT_4 VDD VSS alder_slice2f0_1
xslice_5 OP0_5 OP1_5 S0_5 S0B_5 S1_5 S1B_5 GC_5 OUT_5 VDD VSS alder_slice2f0_1
xslice_6 OP0_6 OP1_6 S0_6 S0B_6 S1_6 S1B_6 GC_6 OUT_6 VDD VSS alder_slice2f0_1
xslice_7 OP0_7 OP1_7 S0_7 S0B_7 S1_7 S1B_7 GC_7 OUT_7 VDD VSS alder_slice2f0_1
xslice_8 OP0_8 OP1_8 S0_8 S0B_8 S1_8 S1B_8 GC_8 OUT_8 VDD VSS alder_slice2f0_1

cout_1 OUT_1 0 {cload}
cout_2 OUT_2 0 {cload}
cout_3 OUT_3 0 {cload}
cout_4 OUT_4 0 {cload}
cout_5 OUT_5 0 {cload}
cout_6 OUT_6 0 {cload}
cout_7 OUT_7 0 {cload}
cout_8 OUT_8 0 {cload}

* kit reference: mux2_1 selecting 1 on SIN = 1, then and2_1 with B = !GC
xkit_mux KIT_MUX VSS VDD SIN VDD VSS sg13g2_mux2_1
xkit_gcb KIT_GCB GC VDD VSS sg13g2_inv_1
xkit_and KIT_OUT KIT_MUX KIT_GCB VDD VSS sg13g2_and2_1
ckit KIT_OUT 0 {cload}

.tran 1p {tstop}

* delays in s (tpd_), then in ns under the plain name
* far slice, at 50 %
.meas tran tpd_sin_out_rise trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(OUT_8) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall trig v(GC) val='vdd/2' td={tgcr} rise=1 targ v(OUT_8) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(OUT_8) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(OUT_8) val='vdd/2' td={tsinf} fall=1
.meas tran sin_out_rise param='tpd_sin_out_rise*1e9'
.meas tran gc_out_fall param='tpd_gc_out_fall*1e9'
.meas tran gc_out_rise param='tpd_gc_out_rise*1e9'
.meas tran sin_out_fall param='tpd_sin_out_fall*1e9'

* kit reference
.meas tran tpd_kit_sin_rise trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(KIT_OUT) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_kit_sin_fall trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(KIT_OUT) val='vdd/2' td={tsinf} fall=1
.meas tran kit_sin_rise param='tpd_kit_sin_rise*1e9'
.meas tran kit_sin_fall param='tpd_kit_sin_fall*1e9'

* decoder outputs at the far slice
.meas tran tpd_sin_s1_rise trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(S1_8) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_sin_s1b_fall trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(S1B_8) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_sin_s0_fall trig v(SIN) val='vdd/2' td={tsinr} rise=1 targ v(S0_8) val='vdd/2' td={tsinr} fall=1
.meas tran tpd_gc_s1_fall trig v(GC) val='vdd/2' td={tgcr} rise=1 targ v(S1_8) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_s1_rise trig v(GC) val='vdd/2' td={tgcf} fall=1 targ v(S1_8) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_s1_fall trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(S1_8) val='vdd/2' td={tsinf} fall=1
.meas tran tpd_sin_s0_rise trig v(SIN) val='vdd/2' td={tsinf} fall=1 targ v(S0_8) val='vdd/2' td={tsinf} rise=1
.meas tran tpd_gc_s0_fall trig v(GC) val='vdd/2' td={tgcr2} rise=1 targ v(S0_8) val='vdd/2' td={tgcr2} fall=1
.meas tran tpd_gc_s0_rise trig v(GC) val='vdd/2' td={tgcf2} fall=1 targ v(S0_8) val='vdd/2' td={tgcf2} rise=1
.meas tran sin_s1_rise param='tpd_sin_s1_rise*1e9'
.meas tran sin_s1b_fall param='tpd_sin_s1b_fall*1e9'
.meas tran sin_s0_fall param='tpd_sin_s0_fall*1e9'
.meas tran gc_s1_fall param='tpd_gc_s1_fall*1e9'
.meas tran gc_s1_rise param='tpd_gc_s1_rise*1e9'
.meas tran sin_s1_fall param='tpd_sin_s1_fall*1e9'
.meas tran sin_s0_rise param='tpd_sin_s0_rise*1e9'
.meas tran gc_s0_fall param='tpd_gc_s0_fall*1e9'
.meas tran gc_s0_rise param='tpd_gc_s0_rise*1e9'

.end
