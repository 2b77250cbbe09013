Select arc of alder_slice2f0_1 with S1B falling together with S1 and 115 ps after it

* OP0 = 0, OP1 = 1 and GC = 0: S0 falls and S1 rises, so OUT rises through TG1. The
* slice's Liberty arc from S1 moves S1B with S1; in the word the decoder's S1B falls
* 115 ps after S1 at typ_1p20V_25C (word bench, issue 8), and TG1's PMOS opens only then.
* Edges of 161 ps full swing (0.0966 ns from 20 to 80 %) and OUT's load of 0.0234 pF
* are those of the word bench.

.param tedge=161p tstep=1n tlate=115p cload=23.4f

vdd VDD 0 {vdd}
vss VSS 0 0

* decoder outputs, S1B with S1
vs0  S0  0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vs0b S0B 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
vs1  S1  0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
vs1b_together S1B_together 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vs1b_late     S1B_late     0 pwl(0 {vdd} {tstep+tlate} {vdd} {tstep+tlate+tedge} 0)

* OUT rises: OP0 = 0, OP1 = 1, GC = 0
xtogether 0 VDD S0 S0B S1 S1B_together 0 OUT_together VDD VSS alder_slice2f0_1
ctogether OUT_together 0 {cload}
xlate     0 VDD S0 S0B S1 S1B_late     0 OUT_late     VDD VSS alder_slice2f0_1
clate     OUT_late     0 {cload}

.tran 1p 4n

.meas tran tpd_s1_out_rise_together trig v(S1) val='vdd/2' rise=1 targ v(OUT_together) val='vdd/2' rise=1
.meas tran tpd_s1_out_rise_late     trig v(S1) val='vdd/2' rise=1 targ v(OUT_late)     val='vdd/2' rise=1
.meas tran late_s1b_adds_ps param='(tpd_s1_out_rise_late - tpd_s1_out_rise_together) * 1e12'

.end
