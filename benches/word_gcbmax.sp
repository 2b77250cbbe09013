alder_gcdec_1 into 8 alder_slice2f0_1 with GCB's max_capacitance on the decoder's GCB

* The word bench's alder8 word on nor4 operands (benches/word.sp: its inv_1 drivers on
* SIN and GC, Metal2 of one slice pitch per bit, the far OUT on bit 8), with the largest
* load that the committed Liberty allows on GCB, max_capacitance 0.3 pF, at the decoder's
* pin.  Edges come 12 ns apart, not 1.25 ns as in the word bench: the decoder's GCB on 0.3
* pF takes nanoseconds to settle, and each edge must start from settled nets.  The
* levels of GCB just before GC falls and just before SIN falls are printed as fractions
* of VDD (gcb_low, gcb_high), for the post to check that it settled.
* Edges, GC = 0 before tgcr:
*   tsinr SIN rises: S1 rises, far OUT rises
*   tgcr  GC rises:  S1 falls, MN1 pulls N1 low, far OUT falls
*   tgcf  GC falls:  S1 rises, far OUT rises
*   tsinf SIN falls: S1 falls, S0 rises, far OUT falls to OP0

.param tramp=0.161n cload=0.0234p cgcbmax=0.3p
* the flow's layer RC for Metal2: 2.53519e-3 kOhm/um, 1.69121e-4 pF/um
.param pitch=5.28 rwire='pitch*2.53519' cwire='pitch*1.69121e-16'
.param tsinr=0.3n tgcr=1.55n tgcf=13.55n tsinf=25.55n tstop=26.55n

vdd VDD 0 {vdd}
vss VSS 0 0

vsinn SINN 0 pwl(0 {vdd} {tsinr} {vdd} {tsinr+tramp} 0 {tsinf} 0 {tsinf+tramp} {vdd})
vgcn GCN 0 pwl(0 {vdd} {tgcr} {vdd} {tgcr+tramp} 0 {tgcf} 0 {tgcf+tramp} {vdd})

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

.subckt low_nor4 Y VDD VSS
x Y VDD VDD VDD VDD VDD VSS sg13g2_nand4_1
.ends
.subckt high_nor4 Y VDD VSS
x Y VSS VSS VSS VSS VDD VSS sg13g2_nor4_1
.ends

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

xsin SIN SINN VDD VSS sg13g2_inv_1
xgc GC GCN VDD VSS sg13g2_inv_1
xdec SIN GC S0 S0B S1 S1B GCB VDD VSS alder_gcdec_1
cgcb GCB 0 {cgcbmax}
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

* 5 ps steps, as in the word bench
.tran 5p {tstop}

.meas tran tpd_sin_out_rise trig v(SINN) val='vdd/2' td={tsinr} fall=1 targ v(OUT_8) val='vdd/2' td={tsinr} rise=1
.meas tran tpd_gc_out_fall trig v(GCN) val='vdd/2' td={tgcr} fall=1 targ v(OUT_8) val='vdd/2' td={tgcr} fall=1
.meas tran tpd_gc_out_rise trig v(GCN) val='vdd/2' td={tgcf} rise=1 targ v(OUT_8) val='vdd/2' td={tgcf} rise=1
.meas tran tpd_sin_out_fall trig v(SINN) val='vdd/2' td={tsinf} rise=1 targ v(OUT_8) val='vdd/2' td={tsinf} fall=1
.meas tran sin_out_rise_alder8gcbmax_nor4 param='tpd_sin_out_rise*1e9'
.meas tran gc_out_fall_alder8gcbmax_nor4 param='tpd_gc_out_fall*1e9'
.meas tran gc_out_rise_alder8gcbmax_nor4 param='tpd_gc_out_rise*1e9'
.meas tran sin_out_fall_alder8gcbmax_nor4 param='tpd_sin_out_fall*1e9'

.meas tran v_gcb_low find v(GCB) at='tgcf-1p'
.meas tran v_gcb_high find v(GCB) at='tsinf-1p'
.meas tran gcb_low param='v_gcb_low/vdd'
.meas tran gcb_high param='v_gcb_high/vdd'

.end
