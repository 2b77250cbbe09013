force-0 word: SIN moves a set time after GC rises, while GCB has not yet fallen

* alder_gcdec_1 driving 8 alder_slice2f0_1 on Metal2, as in the word bench, twice: word r has
* OP0 = 0 and OP1 = 1 with SIN rising, so that S1B = NAND(SIN, GCB) dips and TG1's PMOS
* passes 1 into N1; word f has OP0 = 1 and OP1 = 0 with SIN falling, so that S0B =
* NAND(SINB, GCB) dips and TG0's PMOS passes 1. Operands are tied to the rails, the strongest
* driver there is, and GCB is open, as in a force-0 word. SIN is a straight ramp of 0.0186 ns
* from 20 to 80 %, GC one of 0.0186 ns or 1.263 ns, points of the decoder's setup and hold
* tables. For each GC slew and each delay of SIN after GC (both at 50 %): the largest
* excursion of OUT from VSS at the near and the far slice, the least level of the dipping
* complement and the highest level of its select (S1 or S0, which GC holds at VSS) at the
* decoder, in % of VDD. OUT starts at VSS, since the selected operand is 0.

.param tsin='0.0186n/0.6' tgcedge='0.0186n/0.6' tgc=1.6n delay=0 cload=0.0234p
* the flow's layer RC for Metal2: 2.53519e-3 kOhm/um, 1.69121e-4 pF/um
.param pitch=5.28 rwire='pitch*2.53519' cwire='pitch*1.69121e-16'

vdd VDD 0 {vdd}
vss VSS 0 0
vgc GC 0 pwl(0 0 {tgc-tgcedge/2} 0 {tgc+tgcedge/2} {vdd})
vsinr SINR 0 pwl(0 0 {tgc+delay-tsin/2} 0 {tgc+delay+tsin/2} {vdd})
vsinf SINF 0 pwl(0 {vdd} {tgc+delay-tsin/2} {vdd} {tgc+delay+tsin/2} 0)

* word r
xdecr SINR GC RS0 RS0B RS1 RS1B RGCB VDD VSS alder_gcdec_1
rrs0_1 RS0 RS0_1 {rwire}
crs0_1 RS0_1 0 {cwire}
rrs0_2 RS0_1 RS0_2 {rwire}
crs0_2 RS0_2 0 {cwire}
rrs0_3 RS0_2 RS0_3 {rwire}
crs0_3 RS0_3 0 {cwire}
rrs0_4 RS0_3 RS0_4 {rwire}
crs0_4 RS0_4 0 {cwire}
rrs0_5 RS0_4 RS0_5 {rwire}
crs0_5 RS0_5 0 {cwire}
rrs0_6 RS0_5 RS0_6 {rwire}
crs0_6 RS0_6 0 {cwire}
rrs0_7 RS0_6 RS0_7 {rwire}
crs0_7 RS0_7 0 {cwire}
rrs0_8 RS0_7 RS0_8 {rwire}
crs0_8 RS0_8 0 {cwire}
rrs0b_1 RS0B RS0B_1 {rwire}
crs0b_1 RS0B_1 0 {cwire}
rrs0b_2 RS0B_1 RS0B_2 {rwire}
crs0b_2 RS0B_2 0 {cwire}
rrs0b_3 RS0B_2 RS0B_3 {rwire}
crs0b_3 RS0B_3 0 {cwire}
rrs0b_4 RS0B_3 RS0B_4 {rwire}
crs0b_4 RS0B_4 0 {cwire}
rrs0b_5 RS0B_4 RS0B_5 {rwire}
crs0b_5 RS0B_5 0 {cwire}
rrs0b_6 RS0B_5 RS0B_6 {rwire}
crs0b_6 RS0B_6 0 {cwire}
rrs0b_7 RS0B_6 RS0B_7 {rwire}
crs0b_7 RS0B_7 0 {cwire}
rrs0b_8 RS0B_7 RS0B_8 {rwire}
crs0b_8 RS0B_8 0 {cwire}
rrs1_1 RS1 RS1_1 {rwire}
crs1_1 RS1_1 0 {cwire}
rrs1_2 RS1_1 RS1_2 {rwire}
crs1_2 RS1_2 0 {cwire}
rrs1_3 RS1_2 RS1_3 {rwire}
crs1_3 RS1_3 0 {cwire}
rrs1_4 RS1_3 RS1_4 {rwire}
crs1_4 RS1_4 0 {cwire}
rrs1_5 RS1_4 RS1_5 {rwire}
crs1_5 RS1_5 0 {cwire}
rrs1_6 RS1_5 RS1_6 {rwire}
crs1_6 RS1_6 0 {cwire}
rrs1_7 RS1_6 RS1_7 {rwire}
crs1_7 RS1_7 0 {cwire}
rrs1_8 RS1_7 RS1_8 {rwire}
crs1_8 RS1_8 0 {cwire}
rrs1b_1 RS1B RS1B_1 {rwire}
crs1b_1 RS1B_1 0 {cwire}
rrs1b_2 RS1B_1 RS1B_2 {rwire}
crs1b_2 RS1B_2 0 {cwire}
rrs1b_3 RS1B_2 RS1B_3 {rwire}
crs1b_3 RS1B_3 0 {cwire}
rrs1b_4 RS1B_3 RS1B_4 {rwire}
crs1b_4 RS1B_4 0 {cwire}
rrs1b_5 RS1B_4 RS1B_5 {rwire}
crs1b_5 RS1B_5 0 {cwire}
rrs1b_6 RS1B_5 RS1B_6 {rwire}
crs1b_6 RS1B_6 0 {cwire}
rrs1b_7 RS1B_6 RS1B_7 {rwire}
crs1b_7 RS1B_7 0 {cwire}
rrs1b_8 RS1B_7 RS1B_8 {rwire}
crs1b_8 RS1B_8 0 {cwire}
rrgc_1 GC RGC_1 {rwire}
crgc_1 RGC_1 0 {cwire}
rrgc_2 RGC_1 RGC_2 {rwire}
crgc_2 RGC_2 0 {cwire}
rrgc_3 RGC_2 RGC_3 {rwire}
crgc_3 RGC_3 0 {cwire}
rrgc_4 RGC_3 RGC_4 {rwire}
crgc_4 RGC_4 0 {cwire}
rrgc_5 RGC_4 RGC_5 {rwire}
crgc_5 RGC_5 0 {cwire}
rrgc_6 RGC_5 RGC_6 {rwire}
crgc_6 RGC_6 0 {cwire}
rrgc_7 RGC_6 RGC_7 {rwire}
crgc_7 RGC_7 0 {cwire}
rrgc_8 RGC_7 RGC_8 {rwire}
crgc_8 RGC_8 0 {cwire}
xrslice_1 VSS VDD RS0_1 RS0B_1 RS1_1 RS1B_1 RGC_1 ROUT_1 VDD VSS alder_slice2f0_1
xrslice_2 VSS VDD RS0_2 RS0B_2 RS1_2 RS1B_2 RGC_2 ROUT_2 VDD VSS alder_slice2f0_1
xrslice_3 VSS VDD RS0_3 RS0B_3 RS1_3 RS1B_3 RGC_3 ROUT_3 VDD VSS alder_slice2f0_1
xrslice_4 VSS VDD RS0_4 RS0B_4 RS1_4 RS1B_4 RGC_4 ROUT_4 VDD VSS alder_slice2f0_1
xrslice_5 VSS VDD RS0_5 RS0B_5 RS1_5 RS1B_5 RGC_5 ROUT_5 VDD VSS alder_slice2f0_1
xrslice_6 VSS VDD RS0_6 RS0B_6 RS1_6 RS1B_6 RGC_6 ROUT_6 VDD VSS alder_slice2f0_1
xrslice_7 VSS VDD RS0_7 RS0B_7 RS1_7 RS1B_7 RGC_7 ROUT_7 VDD VSS alder_slice2f0_1
xrslice_8 VSS VDD RS0_8 RS0B_8 RS1_8 RS1B_8 RGC_8 ROUT_8 VDD VSS alder_slice2f0_1
crout_1 ROUT_1 0 {cload}
crout_2 ROUT_2 0 {cload}
crout_3 ROUT_3 0 {cload}
crout_4 ROUT_4 0 {cload}
crout_5 ROUT_5 0 {cload}
crout_6 ROUT_6 0 {cload}
crout_7 ROUT_7 0 {cload}
crout_8 ROUT_8 0 {cload}

* word f
xdecf SINF GC FS0 FS0B FS1 FS1B FGCB VDD VSS alder_gcdec_1
rfs0_1 FS0 FS0_1 {rwire}
cfs0_1 FS0_1 0 {cwire}
rfs0_2 FS0_1 FS0_2 {rwire}
cfs0_2 FS0_2 0 {cwire}
rfs0_3 FS0_2 FS0_3 {rwire}
cfs0_3 FS0_3 0 {cwire}
rfs0_4 FS0_3 FS0_4 {rwire}
cfs0_4 FS0_4 0 {cwire}
rfs0_5 FS0_4 FS0_5 {rwire}
cfs0_5 FS0_5 0 {cwire}
rfs0_6 FS0_5 FS0_6 {rwire}
cfs0_6 FS0_6 0 {cwire}
rfs0_7 FS0_6 FS0_7 {rwire}
cfs0_7 FS0_7 0 {cwire}
rfs0_8 FS0_7 FS0_8 {rwire}
cfs0_8 FS0_8 0 {cwire}
rfs0b_1 FS0B FS0B_1 {rwire}
cfs0b_1 FS0B_1 0 {cwire}
rfs0b_2 FS0B_1 FS0B_2 {rwire}
cfs0b_2 FS0B_2 0 {cwire}
rfs0b_3 FS0B_2 FS0B_3 {rwire}
cfs0b_3 FS0B_3 0 {cwire}
rfs0b_4 FS0B_3 FS0B_4 {rwire}
cfs0b_4 FS0B_4 0 {cwire}
rfs0b_5 FS0B_4 FS0B_5 {rwire}
cfs0b_5 FS0B_5 0 {cwire}
rfs0b_6 FS0B_5 FS0B_6 {rwire}
cfs0b_6 FS0B_6 0 {cwire}
rfs0b_7 FS0B_6 FS0B_7 {rwire}
cfs0b_7 FS0B_7 0 {cwire}
rfs0b_8 FS0B_7 FS0B_8 {rwire}
cfs0b_8 FS0B_8 0 {cwire}
rfs1_1 FS1 FS1_1 {rwire}
cfs1_1 FS1_1 0 {cwire}
rfs1_2 FS1_1 FS1_2 {rwire}
cfs1_2 FS1_2 0 {cwire}
rfs1_3 FS1_2 FS1_3 {rwire}
cfs1_3 FS1_3 0 {cwire}
rfs1_4 FS1_3 FS1_4 {rwire}
cfs1_4 FS1_4 0 {cwire}
rfs1_5 FS1_4 FS1_5 {rwire}
cfs1_5 FS1_5 0 {cwire}
rfs1_6 FS1_5 FS1_6 {rwire}
cfs1_6 FS1_6 0 {cwire}
rfs1_7 FS1_6 FS1_7 {rwire}
cfs1_7 FS1_7 0 {cwire}
rfs1_8 FS1_7 FS1_8 {rwire}
cfs1_8 FS1_8 0 {cwire}
rfs1b_1 FS1B FS1B_1 {rwire}
cfs1b_1 FS1B_1 0 {cwire}
rfs1b_2 FS1B_1 FS1B_2 {rwire}
cfs1b_2 FS1B_2 0 {cwire}
rfs1b_3 FS1B_2 FS1B_3 {rwire}
cfs1b_3 FS1B_3 0 {cwire}
rfs1b_4 FS1B_3 FS1B_4 {rwire}
cfs1b_4 FS1B_4 0 {cwire}
rfs1b_5 FS1B_4 FS1B_5 {rwire}
cfs1b_5 FS1B_5 0 {cwire}
rfs1b_6 FS1B_5 FS1B_6 {rwire}
cfs1b_6 FS1B_6 0 {cwire}
rfs1b_7 FS1B_6 FS1B_7 {rwire}
cfs1b_7 FS1B_7 0 {cwire}
rfs1b_8 FS1B_7 FS1B_8 {rwire}
cfs1b_8 FS1B_8 0 {cwire}
rfgc_1 GC FGC_1 {rwire}
cfgc_1 FGC_1 0 {cwire}
rfgc_2 FGC_1 FGC_2 {rwire}
cfgc_2 FGC_2 0 {cwire}
rfgc_3 FGC_2 FGC_3 {rwire}
cfgc_3 FGC_3 0 {cwire}
rfgc_4 FGC_3 FGC_4 {rwire}
cfgc_4 FGC_4 0 {cwire}
rfgc_5 FGC_4 FGC_5 {rwire}
cfgc_5 FGC_5 0 {cwire}
rfgc_6 FGC_5 FGC_6 {rwire}
cfgc_6 FGC_6 0 {cwire}
rfgc_7 FGC_6 FGC_7 {rwire}
cfgc_7 FGC_7 0 {cwire}
rfgc_8 FGC_7 FGC_8 {rwire}
cfgc_8 FGC_8 0 {cwire}
xfslice_1 VDD VSS FS0_1 FS0B_1 FS1_1 FS1B_1 FGC_1 FOUT_1 VDD VSS alder_slice2f0_1
xfslice_2 VDD VSS FS0_2 FS0B_2 FS1_2 FS1B_2 FGC_2 FOUT_2 VDD VSS alder_slice2f0_1
xfslice_3 VDD VSS FS0_3 FS0B_3 FS1_3 FS1B_3 FGC_3 FOUT_3 VDD VSS alder_slice2f0_1
xfslice_4 VDD VSS FS0_4 FS0B_4 FS1_4 FS1B_4 FGC_4 FOUT_4 VDD VSS alder_slice2f0_1
xfslice_5 VDD VSS FS0_5 FS0B_5 FS1_5 FS1B_5 FGC_5 FOUT_5 VDD VSS alder_slice2f0_1
xfslice_6 VDD VSS FS0_6 FS0B_6 FS1_6 FS1B_6 FGC_6 FOUT_6 VDD VSS alder_slice2f0_1
xfslice_7 VDD VSS FS0_7 FS0B_7 FS1_7 FS1B_7 FGC_7 FOUT_7 VDD VSS alder_slice2f0_1
xfslice_8 VDD VSS FS0_8 FS0B_8 FS1_8 FS1B_8 FGC_8 FOUT_8 VDD VSS alder_slice2f0_1
cfout_1 FOUT_1 0 {cload}
cfout_2 FOUT_2 0 {cload}
cfout_3 FOUT_3 0 {cload}
cfout_4 FOUT_4 0 {cload}
cfout_5 FOUT_5 0 {cload}
cfout_6 FOUT_6 0 {cload}
cfout_7 FOUT_7 0 {cload}
cfout_8 FOUT_8 0 {cload}

.csparam vddc='vdd'
.control
alterparam tgcedge=0.031n
alterparam delay=0p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_0ps_gc18p6ps max v(ROUT_1)
let out_near_max_pct_rise_0ps_gc18p6ps = out_near_max_rise_0ps_gc18p6ps / vddc * 100
print out_near_max_pct_rise_0ps_gc18p6ps
meas tran out_far_max_rise_0ps_gc18p6ps max v(ROUT_8)
let out_far_max_pct_rise_0ps_gc18p6ps = out_far_max_rise_0ps_gc18p6ps / vddc * 100
print out_far_max_pct_rise_0ps_gc18p6ps
meas tran s1b_min_rise_0ps_gc18p6ps min v(RS1B)
let s1b_min_pct_rise_0ps_gc18p6ps = s1b_min_rise_0ps_gc18p6ps / vddc * 100
print s1b_min_pct_rise_0ps_gc18p6ps
meas tran s1_max_rise_0ps_gc18p6ps max v(RS1)
let s1_max_pct_rise_0ps_gc18p6ps = s1_max_rise_0ps_gc18p6ps / vddc * 100
print s1_max_pct_rise_0ps_gc18p6ps
meas tran out_near_max_fall_0ps_gc18p6ps max v(FOUT_1)
let out_near_max_pct_fall_0ps_gc18p6ps = out_near_max_fall_0ps_gc18p6ps / vddc * 100
print out_near_max_pct_fall_0ps_gc18p6ps
meas tran out_far_max_fall_0ps_gc18p6ps max v(FOUT_8)
let out_far_max_pct_fall_0ps_gc18p6ps = out_far_max_fall_0ps_gc18p6ps / vddc * 100
print out_far_max_pct_fall_0ps_gc18p6ps
meas tran s0b_min_fall_0ps_gc18p6ps min v(FS0B)
let s0b_min_pct_fall_0ps_gc18p6ps = s0b_min_fall_0ps_gc18p6ps / vddc * 100
print s0b_min_pct_fall_0ps_gc18p6ps
meas tran s0_max_fall_0ps_gc18p6ps max v(FS0)
let s0_max_pct_fall_0ps_gc18p6ps = s0_max_fall_0ps_gc18p6ps / vddc * 100
print s0_max_pct_fall_0ps_gc18p6ps
destroy all
alterparam delay=20p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_20ps_gc18p6ps max v(ROUT_1)
let out_near_max_pct_rise_20ps_gc18p6ps = out_near_max_rise_20ps_gc18p6ps / vddc * 100
print out_near_max_pct_rise_20ps_gc18p6ps
meas tran out_far_max_rise_20ps_gc18p6ps max v(ROUT_8)
let out_far_max_pct_rise_20ps_gc18p6ps = out_far_max_rise_20ps_gc18p6ps / vddc * 100
print out_far_max_pct_rise_20ps_gc18p6ps
meas tran s1b_min_rise_20ps_gc18p6ps min v(RS1B)
let s1b_min_pct_rise_20ps_gc18p6ps = s1b_min_rise_20ps_gc18p6ps / vddc * 100
print s1b_min_pct_rise_20ps_gc18p6ps
meas tran s1_max_rise_20ps_gc18p6ps max v(RS1)
let s1_max_pct_rise_20ps_gc18p6ps = s1_max_rise_20ps_gc18p6ps / vddc * 100
print s1_max_pct_rise_20ps_gc18p6ps
meas tran out_near_max_fall_20ps_gc18p6ps max v(FOUT_1)
let out_near_max_pct_fall_20ps_gc18p6ps = out_near_max_fall_20ps_gc18p6ps / vddc * 100
print out_near_max_pct_fall_20ps_gc18p6ps
meas tran out_far_max_fall_20ps_gc18p6ps max v(FOUT_8)
let out_far_max_pct_fall_20ps_gc18p6ps = out_far_max_fall_20ps_gc18p6ps / vddc * 100
print out_far_max_pct_fall_20ps_gc18p6ps
meas tran s0b_min_fall_20ps_gc18p6ps min v(FS0B)
let s0b_min_pct_fall_20ps_gc18p6ps = s0b_min_fall_20ps_gc18p6ps / vddc * 100
print s0b_min_pct_fall_20ps_gc18p6ps
meas tran s0_max_fall_20ps_gc18p6ps max v(FS0)
let s0_max_pct_fall_20ps_gc18p6ps = s0_max_fall_20ps_gc18p6ps / vddc * 100
print s0_max_pct_fall_20ps_gc18p6ps
destroy all
alterparam delay=40p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_40ps_gc18p6ps max v(ROUT_1)
let out_near_max_pct_rise_40ps_gc18p6ps = out_near_max_rise_40ps_gc18p6ps / vddc * 100
print out_near_max_pct_rise_40ps_gc18p6ps
meas tran out_far_max_rise_40ps_gc18p6ps max v(ROUT_8)
let out_far_max_pct_rise_40ps_gc18p6ps = out_far_max_rise_40ps_gc18p6ps / vddc * 100
print out_far_max_pct_rise_40ps_gc18p6ps
meas tran s1b_min_rise_40ps_gc18p6ps min v(RS1B)
let s1b_min_pct_rise_40ps_gc18p6ps = s1b_min_rise_40ps_gc18p6ps / vddc * 100
print s1b_min_pct_rise_40ps_gc18p6ps
meas tran s1_max_rise_40ps_gc18p6ps max v(RS1)
let s1_max_pct_rise_40ps_gc18p6ps = s1_max_rise_40ps_gc18p6ps / vddc * 100
print s1_max_pct_rise_40ps_gc18p6ps
meas tran out_near_max_fall_40ps_gc18p6ps max v(FOUT_1)
let out_near_max_pct_fall_40ps_gc18p6ps = out_near_max_fall_40ps_gc18p6ps / vddc * 100
print out_near_max_pct_fall_40ps_gc18p6ps
meas tran out_far_max_fall_40ps_gc18p6ps max v(FOUT_8)
let out_far_max_pct_fall_40ps_gc18p6ps = out_far_max_fall_40ps_gc18p6ps / vddc * 100
print out_far_max_pct_fall_40ps_gc18p6ps
meas tran s0b_min_fall_40ps_gc18p6ps min v(FS0B)
let s0b_min_pct_fall_40ps_gc18p6ps = s0b_min_fall_40ps_gc18p6ps / vddc * 100
print s0b_min_pct_fall_40ps_gc18p6ps
meas tran s0_max_fall_40ps_gc18p6ps max v(FS0)
let s0_max_pct_fall_40ps_gc18p6ps = s0_max_fall_40ps_gc18p6ps / vddc * 100
print s0_max_pct_fall_40ps_gc18p6ps
destroy all
alterparam delay=60p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_60ps_gc18p6ps max v(ROUT_1)
let out_near_max_pct_rise_60ps_gc18p6ps = out_near_max_rise_60ps_gc18p6ps / vddc * 100
print out_near_max_pct_rise_60ps_gc18p6ps
meas tran out_far_max_rise_60ps_gc18p6ps max v(ROUT_8)
let out_far_max_pct_rise_60ps_gc18p6ps = out_far_max_rise_60ps_gc18p6ps / vddc * 100
print out_far_max_pct_rise_60ps_gc18p6ps
meas tran s1b_min_rise_60ps_gc18p6ps min v(RS1B)
let s1b_min_pct_rise_60ps_gc18p6ps = s1b_min_rise_60ps_gc18p6ps / vddc * 100
print s1b_min_pct_rise_60ps_gc18p6ps
meas tran s1_max_rise_60ps_gc18p6ps max v(RS1)
let s1_max_pct_rise_60ps_gc18p6ps = s1_max_rise_60ps_gc18p6ps / vddc * 100
print s1_max_pct_rise_60ps_gc18p6ps
meas tran out_near_max_fall_60ps_gc18p6ps max v(FOUT_1)
let out_near_max_pct_fall_60ps_gc18p6ps = out_near_max_fall_60ps_gc18p6ps / vddc * 100
print out_near_max_pct_fall_60ps_gc18p6ps
meas tran out_far_max_fall_60ps_gc18p6ps max v(FOUT_8)
let out_far_max_pct_fall_60ps_gc18p6ps = out_far_max_fall_60ps_gc18p6ps / vddc * 100
print out_far_max_pct_fall_60ps_gc18p6ps
meas tran s0b_min_fall_60ps_gc18p6ps min v(FS0B)
let s0b_min_pct_fall_60ps_gc18p6ps = s0b_min_fall_60ps_gc18p6ps / vddc * 100
print s0b_min_pct_fall_60ps_gc18p6ps
meas tran s0_max_fall_60ps_gc18p6ps max v(FS0)
let s0_max_pct_fall_60ps_gc18p6ps = s0_max_fall_60ps_gc18p6ps / vddc * 100
print s0_max_pct_fall_60ps_gc18p6ps
destroy all
alterparam delay=80p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_80ps_gc18p6ps max v(ROUT_1)
let out_near_max_pct_rise_80ps_gc18p6ps = out_near_max_rise_80ps_gc18p6ps / vddc * 100
print out_near_max_pct_rise_80ps_gc18p6ps
meas tran out_far_max_rise_80ps_gc18p6ps max v(ROUT_8)
let out_far_max_pct_rise_80ps_gc18p6ps = out_far_max_rise_80ps_gc18p6ps / vddc * 100
print out_far_max_pct_rise_80ps_gc18p6ps
meas tran s1b_min_rise_80ps_gc18p6ps min v(RS1B)
let s1b_min_pct_rise_80ps_gc18p6ps = s1b_min_rise_80ps_gc18p6ps / vddc * 100
print s1b_min_pct_rise_80ps_gc18p6ps
meas tran s1_max_rise_80ps_gc18p6ps max v(RS1)
let s1_max_pct_rise_80ps_gc18p6ps = s1_max_rise_80ps_gc18p6ps / vddc * 100
print s1_max_pct_rise_80ps_gc18p6ps
meas tran out_near_max_fall_80ps_gc18p6ps max v(FOUT_1)
let out_near_max_pct_fall_80ps_gc18p6ps = out_near_max_fall_80ps_gc18p6ps / vddc * 100
print out_near_max_pct_fall_80ps_gc18p6ps
meas tran out_far_max_fall_80ps_gc18p6ps max v(FOUT_8)
let out_far_max_pct_fall_80ps_gc18p6ps = out_far_max_fall_80ps_gc18p6ps / vddc * 100
print out_far_max_pct_fall_80ps_gc18p6ps
meas tran s0b_min_fall_80ps_gc18p6ps min v(FS0B)
let s0b_min_pct_fall_80ps_gc18p6ps = s0b_min_fall_80ps_gc18p6ps / vddc * 100
print s0b_min_pct_fall_80ps_gc18p6ps
meas tran s0_max_fall_80ps_gc18p6ps max v(FS0)
let s0_max_pct_fall_80ps_gc18p6ps = s0_max_fall_80ps_gc18p6ps / vddc * 100
print s0_max_pct_fall_80ps_gc18p6ps
destroy all
alterparam delay=100p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_100ps_gc18p6ps max v(ROUT_1)
let out_near_max_pct_rise_100ps_gc18p6ps = out_near_max_rise_100ps_gc18p6ps / vddc * 100
print out_near_max_pct_rise_100ps_gc18p6ps
meas tran out_far_max_rise_100ps_gc18p6ps max v(ROUT_8)
let out_far_max_pct_rise_100ps_gc18p6ps = out_far_max_rise_100ps_gc18p6ps / vddc * 100
print out_far_max_pct_rise_100ps_gc18p6ps
meas tran s1b_min_rise_100ps_gc18p6ps min v(RS1B)
let s1b_min_pct_rise_100ps_gc18p6ps = s1b_min_rise_100ps_gc18p6ps / vddc * 100
print s1b_min_pct_rise_100ps_gc18p6ps
meas tran s1_max_rise_100ps_gc18p6ps max v(RS1)
let s1_max_pct_rise_100ps_gc18p6ps = s1_max_rise_100ps_gc18p6ps / vddc * 100
print s1_max_pct_rise_100ps_gc18p6ps
meas tran out_near_max_fall_100ps_gc18p6ps max v(FOUT_1)
let out_near_max_pct_fall_100ps_gc18p6ps = out_near_max_fall_100ps_gc18p6ps / vddc * 100
print out_near_max_pct_fall_100ps_gc18p6ps
meas tran out_far_max_fall_100ps_gc18p6ps max v(FOUT_8)
let out_far_max_pct_fall_100ps_gc18p6ps = out_far_max_fall_100ps_gc18p6ps / vddc * 100
print out_far_max_pct_fall_100ps_gc18p6ps
meas tran s0b_min_fall_100ps_gc18p6ps min v(FS0B)
let s0b_min_pct_fall_100ps_gc18p6ps = s0b_min_fall_100ps_gc18p6ps / vddc * 100
print s0b_min_pct_fall_100ps_gc18p6ps
meas tran s0_max_fall_100ps_gc18p6ps max v(FS0)
let s0_max_pct_fall_100ps_gc18p6ps = s0_max_fall_100ps_gc18p6ps / vddc * 100
print s0_max_pct_fall_100ps_gc18p6ps
destroy all
alterparam tgcedge=2.105n
alterparam delay=0p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_0ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_0ps_gc1263ps = out_near_max_rise_0ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_0ps_gc1263ps
meas tran out_far_max_rise_0ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_0ps_gc1263ps = out_far_max_rise_0ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_0ps_gc1263ps
meas tran s1b_min_rise_0ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_0ps_gc1263ps = s1b_min_rise_0ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_0ps_gc1263ps
meas tran s1_max_rise_0ps_gc1263ps max v(RS1)
let s1_max_pct_rise_0ps_gc1263ps = s1_max_rise_0ps_gc1263ps / vddc * 100
print s1_max_pct_rise_0ps_gc1263ps
meas tran out_near_max_fall_0ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_0ps_gc1263ps = out_near_max_fall_0ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_0ps_gc1263ps
meas tran out_far_max_fall_0ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_0ps_gc1263ps = out_far_max_fall_0ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_0ps_gc1263ps
meas tran s0b_min_fall_0ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_0ps_gc1263ps = s0b_min_fall_0ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_0ps_gc1263ps
meas tran s0_max_fall_0ps_gc1263ps max v(FS0)
let s0_max_pct_fall_0ps_gc1263ps = s0_max_fall_0ps_gc1263ps / vddc * 100
print s0_max_pct_fall_0ps_gc1263ps
destroy all
alterparam delay=50p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_50ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_50ps_gc1263ps = out_near_max_rise_50ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_50ps_gc1263ps
meas tran out_far_max_rise_50ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_50ps_gc1263ps = out_far_max_rise_50ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_50ps_gc1263ps
meas tran s1b_min_rise_50ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_50ps_gc1263ps = s1b_min_rise_50ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_50ps_gc1263ps
meas tran s1_max_rise_50ps_gc1263ps max v(RS1)
let s1_max_pct_rise_50ps_gc1263ps = s1_max_rise_50ps_gc1263ps / vddc * 100
print s1_max_pct_rise_50ps_gc1263ps
meas tran out_near_max_fall_50ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_50ps_gc1263ps = out_near_max_fall_50ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_50ps_gc1263ps
meas tran out_far_max_fall_50ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_50ps_gc1263ps = out_far_max_fall_50ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_50ps_gc1263ps
meas tran s0b_min_fall_50ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_50ps_gc1263ps = s0b_min_fall_50ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_50ps_gc1263ps
meas tran s0_max_fall_50ps_gc1263ps max v(FS0)
let s0_max_pct_fall_50ps_gc1263ps = s0_max_fall_50ps_gc1263ps / vddc * 100
print s0_max_pct_fall_50ps_gc1263ps
destroy all
alterparam delay=100p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_100ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_100ps_gc1263ps = out_near_max_rise_100ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_100ps_gc1263ps
meas tran out_far_max_rise_100ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_100ps_gc1263ps = out_far_max_rise_100ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_100ps_gc1263ps
meas tran s1b_min_rise_100ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_100ps_gc1263ps = s1b_min_rise_100ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_100ps_gc1263ps
meas tran s1_max_rise_100ps_gc1263ps max v(RS1)
let s1_max_pct_rise_100ps_gc1263ps = s1_max_rise_100ps_gc1263ps / vddc * 100
print s1_max_pct_rise_100ps_gc1263ps
meas tran out_near_max_fall_100ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_100ps_gc1263ps = out_near_max_fall_100ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_100ps_gc1263ps
meas tran out_far_max_fall_100ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_100ps_gc1263ps = out_far_max_fall_100ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_100ps_gc1263ps
meas tran s0b_min_fall_100ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_100ps_gc1263ps = s0b_min_fall_100ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_100ps_gc1263ps
meas tran s0_max_fall_100ps_gc1263ps max v(FS0)
let s0_max_pct_fall_100ps_gc1263ps = s0_max_fall_100ps_gc1263ps / vddc * 100
print s0_max_pct_fall_100ps_gc1263ps
destroy all
alterparam delay=150p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_150ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_150ps_gc1263ps = out_near_max_rise_150ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_150ps_gc1263ps
meas tran out_far_max_rise_150ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_150ps_gc1263ps = out_far_max_rise_150ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_150ps_gc1263ps
meas tran s1b_min_rise_150ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_150ps_gc1263ps = s1b_min_rise_150ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_150ps_gc1263ps
meas tran s1_max_rise_150ps_gc1263ps max v(RS1)
let s1_max_pct_rise_150ps_gc1263ps = s1_max_rise_150ps_gc1263ps / vddc * 100
print s1_max_pct_rise_150ps_gc1263ps
meas tran out_near_max_fall_150ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_150ps_gc1263ps = out_near_max_fall_150ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_150ps_gc1263ps
meas tran out_far_max_fall_150ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_150ps_gc1263ps = out_far_max_fall_150ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_150ps_gc1263ps
meas tran s0b_min_fall_150ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_150ps_gc1263ps = s0b_min_fall_150ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_150ps_gc1263ps
meas tran s0_max_fall_150ps_gc1263ps max v(FS0)
let s0_max_pct_fall_150ps_gc1263ps = s0_max_fall_150ps_gc1263ps / vddc * 100
print s0_max_pct_fall_150ps_gc1263ps
destroy all
alterparam delay=200p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_200ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_200ps_gc1263ps = out_near_max_rise_200ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_200ps_gc1263ps
meas tran out_far_max_rise_200ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_200ps_gc1263ps = out_far_max_rise_200ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_200ps_gc1263ps
meas tran s1b_min_rise_200ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_200ps_gc1263ps = s1b_min_rise_200ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_200ps_gc1263ps
meas tran s1_max_rise_200ps_gc1263ps max v(RS1)
let s1_max_pct_rise_200ps_gc1263ps = s1_max_rise_200ps_gc1263ps / vddc * 100
print s1_max_pct_rise_200ps_gc1263ps
meas tran out_near_max_fall_200ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_200ps_gc1263ps = out_near_max_fall_200ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_200ps_gc1263ps
meas tran out_far_max_fall_200ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_200ps_gc1263ps = out_far_max_fall_200ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_200ps_gc1263ps
meas tran s0b_min_fall_200ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_200ps_gc1263ps = s0b_min_fall_200ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_200ps_gc1263ps
meas tran s0_max_fall_200ps_gc1263ps max v(FS0)
let s0_max_pct_fall_200ps_gc1263ps = s0_max_fall_200ps_gc1263ps / vddc * 100
print s0_max_pct_fall_200ps_gc1263ps
destroy all
alterparam delay=300p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_300ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_300ps_gc1263ps = out_near_max_rise_300ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_300ps_gc1263ps
meas tran out_far_max_rise_300ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_300ps_gc1263ps = out_far_max_rise_300ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_300ps_gc1263ps
meas tran s1b_min_rise_300ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_300ps_gc1263ps = s1b_min_rise_300ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_300ps_gc1263ps
meas tran s1_max_rise_300ps_gc1263ps max v(RS1)
let s1_max_pct_rise_300ps_gc1263ps = s1_max_rise_300ps_gc1263ps / vddc * 100
print s1_max_pct_rise_300ps_gc1263ps
meas tran out_near_max_fall_300ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_300ps_gc1263ps = out_near_max_fall_300ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_300ps_gc1263ps
meas tran out_far_max_fall_300ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_300ps_gc1263ps = out_far_max_fall_300ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_300ps_gc1263ps
meas tran s0b_min_fall_300ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_300ps_gc1263ps = s0b_min_fall_300ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_300ps_gc1263ps
meas tran s0_max_fall_300ps_gc1263ps max v(FS0)
let s0_max_pct_fall_300ps_gc1263ps = s0_max_fall_300ps_gc1263ps / vddc * 100
print s0_max_pct_fall_300ps_gc1263ps
destroy all
alterparam delay=400p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_400ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_400ps_gc1263ps = out_near_max_rise_400ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_400ps_gc1263ps
meas tran out_far_max_rise_400ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_400ps_gc1263ps = out_far_max_rise_400ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_400ps_gc1263ps
meas tran s1b_min_rise_400ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_400ps_gc1263ps = s1b_min_rise_400ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_400ps_gc1263ps
meas tran s1_max_rise_400ps_gc1263ps max v(RS1)
let s1_max_pct_rise_400ps_gc1263ps = s1_max_rise_400ps_gc1263ps / vddc * 100
print s1_max_pct_rise_400ps_gc1263ps
meas tran out_near_max_fall_400ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_400ps_gc1263ps = out_near_max_fall_400ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_400ps_gc1263ps
meas tran out_far_max_fall_400ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_400ps_gc1263ps = out_far_max_fall_400ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_400ps_gc1263ps
meas tran s0b_min_fall_400ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_400ps_gc1263ps = s0b_min_fall_400ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_400ps_gc1263ps
meas tran s0_max_fall_400ps_gc1263ps max v(FS0)
let s0_max_pct_fall_400ps_gc1263ps = s0_max_fall_400ps_gc1263ps / vddc * 100
print s0_max_pct_fall_400ps_gc1263ps
destroy all
alterparam delay=500p
reset
tran 1p 4.5n 0 5p
meas tran out_near_max_rise_500ps_gc1263ps max v(ROUT_1)
let out_near_max_pct_rise_500ps_gc1263ps = out_near_max_rise_500ps_gc1263ps / vddc * 100
print out_near_max_pct_rise_500ps_gc1263ps
meas tran out_far_max_rise_500ps_gc1263ps max v(ROUT_8)
let out_far_max_pct_rise_500ps_gc1263ps = out_far_max_rise_500ps_gc1263ps / vddc * 100
print out_far_max_pct_rise_500ps_gc1263ps
meas tran s1b_min_rise_500ps_gc1263ps min v(RS1B)
let s1b_min_pct_rise_500ps_gc1263ps = s1b_min_rise_500ps_gc1263ps / vddc * 100
print s1b_min_pct_rise_500ps_gc1263ps
meas tran s1_max_rise_500ps_gc1263ps max v(RS1)
let s1_max_pct_rise_500ps_gc1263ps = s1_max_rise_500ps_gc1263ps / vddc * 100
print s1_max_pct_rise_500ps_gc1263ps
meas tran out_near_max_fall_500ps_gc1263ps max v(FOUT_1)
let out_near_max_pct_fall_500ps_gc1263ps = out_near_max_fall_500ps_gc1263ps / vddc * 100
print out_near_max_pct_fall_500ps_gc1263ps
meas tran out_far_max_fall_500ps_gc1263ps max v(FOUT_8)
let out_far_max_pct_fall_500ps_gc1263ps = out_far_max_fall_500ps_gc1263ps / vddc * 100
print out_far_max_pct_fall_500ps_gc1263ps
meas tran s0b_min_fall_500ps_gc1263ps min v(FS0B)
let s0b_min_pct_fall_500ps_gc1263ps = s0b_min_fall_500ps_gc1263ps / vddc * 100
print s0b_min_pct_fall_500ps_gc1263ps
meas tran s0_max_fall_500ps_gc1263ps max v(FS0)
let s0_max_pct_fall_500ps_gc1263ps = s0_max_fall_500ps_gc1263ps / vddc * 100
print s0_max_pct_fall_500ps_gc1263ps
destroy all
.endc

.end
