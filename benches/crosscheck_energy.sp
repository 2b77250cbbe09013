internal energy of alder_slice2f0_1, OP0 to OUT, for the characteriser's cross-check

* selected on OP0: S0 = 1, S0B = 0, S1 = 0, S1B = 1, GC = 0, OP1 = 0. OP0 rises at trise
* and falls at tfall, straight ramps of 0.161 ns full swing (0.0966 ns from 20 to 80 %).
* The cell has its own VDD source, so the select and operand sources are not counted.

.param tramp=0.161n trise=0.5n tfall=3.5n tstop=6.5n window=2n tquiet=0.5n cload=0.0234p

vdd VDD 0 {vdd}
vss VSS 0 0
vhi HI 0 {vdd}

vop0 OP0 0 pwl(0 0 {trise} 0 {trise+tramp} {vdd} {tfall} {vdd} {tfall+tramp} 0)
xdut OP0 0 HI 0 0 HI 0 OUT VDD VSS alder_slice2f0_1
cload OUT 0 {cload}

.tran 1p {tstop}

* supply charge over each edge, and the leakage current at rest after it
.meas tran q_rise integ i(vdd) from={trise} to={trise+window}
.meas tran q_fall integ i(vdd) from={tfall} to={tfall+window}
.meas tran i_leak_high avg i(vdd) from={tfall-tquiet} to={tfall}
.meas tran i_leak_low avg i(vdd) from={tstop-tquiet} to={tstop}

* OUT reached its rail inside each window
.meas tran v_out_rise find v(OUT) at={trise+window}
.meas tran v_out_fall find v(OUT) at={tfall+window}
.meas tran out_after_rise_pct param='v_out_rise/vdd*100'
.meas tran out_after_fall_pct param='v_out_fall/vdd*100'

* supply energy less leakage over the window, and less C VDD^2 for OUT rising, in fJ
.meas tran energy_op0_out_rise_fj param='(-vdd*(q_rise - i_leak_high*window) - cload*vdd*vdd)*1e15'
.meas tran energy_op0_out_fall_fj param='-vdd*(q_fall - i_leak_low*window)*1e15'
.meas tran leakage_high_pw param='-vdd*i_leak_high*1e12'
.meas tran leakage_low_pw param='-vdd*i_leak_low*1e12'

.end
