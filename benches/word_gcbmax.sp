alder_gcdec_1 into 8 alder_slice2f0_1 with GCB's max_capacitance on the decoder's GCB

* The word bench's alder8 word on nor4 operands (benches/word_parts.sp: its inv_1 drivers
* on SIN and GC, Metal2 of one slice pitch per bit, the far OUT on bit 8), with the largest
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

.include $ROOT/benches/word_parts.sp

xalder8 SINN GCN OUT_8 GCB VDD VSS alder8_nor4
cgcb GCB 0 {cgcbmax}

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
