forced level: OUT held at VSS by MN1 (force 0) or at VDD by MP1 (force 1) while OP0 and OP1 toggle

* Each force-0 cell starts selected on OP1 = 0 (SIN = 1); SIN falls at tsin, so OUT rises
* with OP0 = 1. GC rises at tgc, and MN1 must pull N1 down while the transmission gates
* turn off. From ttoggle, once OUT has settled, OP0 and OP1 toggle out of phase for
* ncycles periods. f0_dev_pct is OUT's largest excursion from VSS over that window, in %
* of VDD. The force-1 cells run the same with the operands' levels swapped: OUT falls
* with OP0 = 0, MP1 must pull N1 up, and f1_dev_pct is OUT's largest excursion from VDD.

.param tedge=20p period=2n ncycles=20 cload=5f
.param tsin=0.5n tgc=2n ttoggle=4n tend='ttoggle+ncycles*period'

vdd VDD 0 {vdd}
vss VSS 0 0

* alder_mux2f0_1
vsin_mux2f0_1 SIN_mux2f0_1 0 pwl(0 {vdd} {tsin} {vdd} {tsin+tedge} 0)
vgc_mux2f0_1 GC_mux2f0_1 0 pwl(0 0 {tgc} 0 {tgc+tedge} {vdd})
vop0_mux2f0_1 OP0_mux2f0_1 0 pulse({vdd} 0 {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
vop1_mux2f0_1 OP1_mux2f0_1 0 pulse(0 {vdd} {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
xmux2f0_1 OP0_mux2f0_1 OP1_mux2f0_1 SIN_mux2f0_1 GC_mux2f0_1 OUT_mux2f0_1 VDD VSS alder_mux2f0_1
* a light load hides least of a glitch on OUT
cout_mux2f0_1 OUT_mux2f0_1 0 {cload}

* alder_mux2f0_2
vsin_mux2f0_2 SIN_mux2f0_2 0 pwl(0 {vdd} {tsin} {vdd} {tsin+tedge} 0)
vgc_mux2f0_2 GC_mux2f0_2 0 pwl(0 0 {tgc} 0 {tgc+tedge} {vdd})
vop0_mux2f0_2 OP0_mux2f0_2 0 pulse({vdd} 0 {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
vop1_mux2f0_2 OP1_mux2f0_2 0 pulse(0 {vdd} {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
xmux2f0_2 OP0_mux2f0_2 OP1_mux2f0_2 SIN_mux2f0_2 GC_mux2f0_2 OUT_mux2f0_2 VDD VSS alder_mux2f0_2
cout_mux2f0_2 OUT_mux2f0_2 0 {cload}

* alder_slice2f0_1 behind alder_gcdec_1, GC to both
vsin_slice2f0_1 SIN_slice2f0_1 0 pwl(0 {vdd} {tsin} {vdd} {tsin+tedge} 0)
vgc_slice2f0_1 GC_slice2f0_1 0 pwl(0 0 {tgc} 0 {tgc+tedge} {vdd})
vop0_slice2f0_1 OP0_slice2f0_1 0 pulse({vdd} 0 {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
vop1_slice2f0_1 OP1_slice2f0_1 0 pulse(0 {vdd} {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
xgcdec_1 SIN_slice2f0_1 GC_slice2f0_1 S0_slice2f0_1 S0B_slice2f0_1 S1_slice2f0_1 S1B_slice2f0_1 GCB_slice2f0_1 VDD VSS alder_gcdec_1
xslice2f0_1 OP0_slice2f0_1 OP1_slice2f0_1 S0_slice2f0_1 S0B_slice2f0_1 S1_slice2f0_1 S1B_slice2f0_1 GC_slice2f0_1 OUT_slice2f0_1 VDD VSS alder_slice2f0_1
cout_slice2f0_1 OUT_slice2f0_1 0 {cload}

* alder_mux2f1_1
vsin_mux2f1_1 SIN_mux2f1_1 0 pwl(0 {vdd} {tsin} {vdd} {tsin+tedge} 0)
vgc_mux2f1_1 GC_mux2f1_1 0 pwl(0 0 {tgc} 0 {tgc+tedge} {vdd})
vop0_mux2f1_1 OP0_mux2f1_1 0 pulse(0 {vdd} {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
vop1_mux2f1_1 OP1_mux2f1_1 0 pulse({vdd} 0 {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
xmux2f1_1 OP0_mux2f1_1 OP1_mux2f1_1 SIN_mux2f1_1 GC_mux2f1_1 OUT_mux2f1_1 VDD VSS alder_mux2f1_1
cout_mux2f1_1 OUT_mux2f1_1 0 {cload}

* alder_slice2f1_1 behind alder_gcdec_1, GCB from the decoder
vsin_slice2f1_1 SIN_slice2f1_1 0 pwl(0 {vdd} {tsin} {vdd} {tsin+tedge} 0)
vgc_slice2f1_1 GC_slice2f1_1 0 pwl(0 0 {tgc} 0 {tgc+tedge} {vdd})
vop0_slice2f1_1 OP0_slice2f1_1 0 pulse(0 {vdd} {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
vop1_slice2f1_1 OP1_slice2f1_1 0 pulse({vdd} 0 {ttoggle} {tedge} {tedge} {period/2-tedge} {period} {ncycles})
xgcdec_1_slice2f1_1 SIN_slice2f1_1 GC_slice2f1_1 S0_slice2f1_1 S0B_slice2f1_1 S1_slice2f1_1 S1B_slice2f1_1 GCB_slice2f1_1 VDD VSS alder_gcdec_1
xslice2f1_1 OP0_slice2f1_1 OP1_slice2f1_1 S0_slice2f1_1 S0B_slice2f1_1 S1_slice2f1_1 S1B_slice2f1_1 GCB_slice2f1_1 OUT_slice2f1_1 VDD VSS alder_slice2f1_1
cout_slice2f1_1 OUT_slice2f1_1 0 {cload}

.tran 1p {tend}

* guards: GC rose, OUT rose past 0.9 VDD before it, and each operand made its ncycles
* rises. The figure takes their times at zero weight, so that a failed guard fails it.
.meas tran gc_rise_mux2f0_1 when v(GC_mux2f0_1)='vdd/2' rise=1
.meas tran out_set_mux2f0_1 when v(OUT_mux2f0_1)='0.9*vdd' rise=1 from={tsin} to={tgc}
.meas tran op0_rises_mux2f0_1 when v(OP0_mux2f0_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran op1_rises_mux2f0_1 when v(OP1_mux2f0_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran out_max_mux2f0_1 max v(OUT_mux2f0_1) from={ttoggle} to={tend}
.meas tran out_min_mux2f0_1 min v(OUT_mux2f0_1) from={ttoggle} to={tend}
.meas tran f0_dev_pct_mux2f0_1 param='max(out_max_mux2f0_1, -out_min_mux2f0_1)/vdd*100 +
+ 0*(gc_rise_mux2f0_1 + out_set_mux2f0_1 + op0_rises_mux2f0_1 + op1_rises_mux2f0_1)'

.meas tran gc_rise_mux2f0_2 when v(GC_mux2f0_2)='vdd/2' rise=1
.meas tran out_set_mux2f0_2 when v(OUT_mux2f0_2)='0.9*vdd' rise=1 from={tsin} to={tgc}
.meas tran op0_rises_mux2f0_2 when v(OP0_mux2f0_2)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran op1_rises_mux2f0_2 when v(OP1_mux2f0_2)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran out_max_mux2f0_2 max v(OUT_mux2f0_2) from={ttoggle} to={tend}
.meas tran out_min_mux2f0_2 min v(OUT_mux2f0_2) from={ttoggle} to={tend}
.meas tran f0_dev_pct_mux2f0_2 param='max(out_max_mux2f0_2, -out_min_mux2f0_2)/vdd*100 +
+ 0*(gc_rise_mux2f0_2 + out_set_mux2f0_2 + op0_rises_mux2f0_2 + op1_rises_mux2f0_2)'

.meas tran gc_rise_slice2f0_1 when v(GC_slice2f0_1)='vdd/2' rise=1
.meas tran out_set_slice2f0_1 when v(OUT_slice2f0_1)='0.9*vdd' rise=1 from={tsin} to={tgc}
.meas tran op0_rises_slice2f0_1 when v(OP0_slice2f0_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran op1_rises_slice2f0_1 when v(OP1_slice2f0_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran out_max_slice2f0_1 max v(OUT_slice2f0_1) from={ttoggle} to={tend}
.meas tran out_min_slice2f0_1 min v(OUT_slice2f0_1) from={ttoggle} to={tend}
.meas tran f0_dev_pct_slice2f0_1 param='max(out_max_slice2f0_1, -out_min_slice2f0_1)/vdd*100 +
+ 0*(gc_rise_slice2f0_1 + out_set_slice2f0_1 + op0_rises_slice2f0_1 + op1_rises_slice2f0_1)'

* force 1: OUT fell past 0.1 VDD before GC, and is judged from VDD
.meas tran gc_rise_mux2f1_1 when v(GC_mux2f1_1)='vdd/2' rise=1
.meas tran out_set_mux2f1_1 when v(OUT_mux2f1_1)='0.1*vdd' fall=1 from={tsin} to={tgc}
.meas tran op0_rises_mux2f1_1 when v(OP0_mux2f1_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran op1_rises_mux2f1_1 when v(OP1_mux2f1_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran out_max_mux2f1_1 max v(OUT_mux2f1_1) from={ttoggle} to={tend}
.meas tran out_min_mux2f1_1 min v(OUT_mux2f1_1) from={ttoggle} to={tend}
.meas tran f1_dev_pct_mux2f1_1 param='max(vdd - out_min_mux2f1_1, out_max_mux2f1_1 - vdd)/vdd*100 +
+ 0*(gc_rise_mux2f1_1 + out_set_mux2f1_1 + op0_rises_mux2f1_1 + op1_rises_mux2f1_1)'

.meas tran gc_rise_slice2f1_1 when v(GC_slice2f1_1)='vdd/2' rise=1
.meas tran out_set_slice2f1_1 when v(OUT_slice2f1_1)='0.1*vdd' fall=1 from={tsin} to={tgc}
.meas tran op0_rises_slice2f1_1 when v(OP0_slice2f1_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran op1_rises_slice2f1_1 when v(OP1_slice2f1_1)='vdd/2' rise={ncycles} from={ttoggle} to={tend}
.meas tran out_max_slice2f1_1 max v(OUT_slice2f1_1) from={ttoggle} to={tend}
.meas tran out_min_slice2f1_1 min v(OUT_slice2f1_1) from={ttoggle} to={tend}
.meas tran f1_dev_pct_slice2f1_1 param='max(vdd - out_min_slice2f1_1, out_max_slice2f1_1 - vdd)/vdd*100 +
+ 0*(gc_rise_slice2f1_1 + out_set_slice2f1_1 + op0_rises_slice2f1_1 + op1_rises_slice2f1_1)'

* the figure that sign-off judges, once per cell
.meas tran f0_dev_pct param='f0_dev_pct_mux2f0_1'
.meas tran f0_dev_pct param='f0_dev_pct_mux2f0_2'
.meas tran f0_dev_pct param='f0_dev_pct_slice2f0_1'
.meas tran f1_dev_pct param='f1_dev_pct_mux2f1_1'
.meas tran f1_dev_pct param='f1_dev_pct_slice2f1_1'

.end
