* alder_mux2f1_1: force-1 input-isolating multiplexer (I2F-MUX) with its own decoder.
* OUT = GC | (SIN ? OP1 : OP0).  The decoder is that of alder_mux2f0_1 with the GC
* inverter of alder_gcdec_1 for GCB: S0 = NOR(SIN, GC), S1 = NOR(SINB, GC), S0B and S1B
* their complements, GCB = !GC; the slice is that of alder_slice2f1_1 (transmission gates
* TG0/TG1 onto N1, MP1 holding N1 at VDD while GC = 1, INV1 and INV2 to OUT).  S0B and S1B
* are inverted from S0 and S1, as in alder_mux2f0_1, whose README entry gives the reason.
* Written by hand; 25 devices, 27 with INV2 in two halves.
*
* Sizing (nm):
*  Decoder: it drives one slice, so every decoder device is small.  SIN inverter
*    (MDIN/MDIP) 300/420; NOR2 pull-downs (MS0NA/MS0NB, MS1NA/MS1NB) 300 each; the
*    series PMOS pairs (MS0PA/MS0PB, MS1PA/MS1PB) 640 each, about twice the pull-down
*    per device, as two in series; select inverters (MB0N/MB0P, MB1N/MB1P) 300/420.
*    300 nm is the least W that takes a Cont without a dog-bone (Cnt.a + 2 Cnt.c).
*    GC inverter (MGN/MGP) 300/420, as the SIN inverter: it drives MP1's gate alone.
*  Slice: as alder_slice2f1_1, for the same reasons (see that file), except that INV2
*    is drawn as two parallel halves (MI2NA/MI2NB 350 each, MI2PA/MI2PB 540 each):
*    with no device over 640 the bands stay short and the channel between them takes
*    the decoder's extra nets.
.SUBCKT alder_mux2f1_1 OP0 OP1 SIN GC OUT VDD VSS
*.PININFO OP0:I OP1:I SIN:I GC:I OUT:O VDD:B VSS:B
*.FUNCTION OUT = GC|(!SIN&OP0)|(SIN&OP1)
MDIN SINB SIN VSS VSS sg13_lv_nmos w=300n l=130n
MDIP SINB SIN VDD VDD sg13_lv_pmos w=420n l=130n
MGN GCB GC VSS VSS sg13_lv_nmos w=300n l=130n
MGP GCB GC VDD VDD sg13_lv_pmos w=420n l=130n
MS0NA S0 SIN VSS VSS sg13_lv_nmos w=300n l=130n
MS0NB S0 GC VSS VSS sg13_lv_nmos w=300n l=130n
MS0PA X0 GC VDD VDD sg13_lv_pmos w=640n l=130n
MS0PB S0 SIN X0 VDD sg13_lv_pmos w=640n l=130n
MS1NA S1 SINB VSS VSS sg13_lv_nmos w=300n l=130n
MS1NB S1 GC VSS VSS sg13_lv_nmos w=300n l=130n
MS1PA X1 GC VDD VDD sg13_lv_pmos w=640n l=130n
MS1PB S1 SINB X1 VDD sg13_lv_pmos w=640n l=130n
MB0N S0B S0 VSS VSS sg13_lv_nmos w=300n l=130n
MB0P S0B S0 VDD VDD sg13_lv_pmos w=420n l=130n
MB1N S1B S1 VSS VSS sg13_lv_nmos w=300n l=130n
MB1P S1B S1 VDD VDD sg13_lv_pmos w=420n l=130n
MT0N N1 S0 OP0 VSS sg13_lv_nmos w=500n l=130n
MT0P N1 S0B OP0 VDD sg13_lv_pmos w=500n l=130n
MT1N N1 S1 OP1 VSS sg13_lv_nmos w=500n l=130n
MT1P N1 S1B OP1 VDD sg13_lv_pmos w=500n l=130n
MP1 N1 GCB VDD VDD sg13_lv_pmos w=150n l=130n
MI1N N1B N1 VSS VSS sg13_lv_nmos w=420n l=130n
MI1P N1B N1 VDD VDD sg13_lv_pmos w=640n l=130n
MI2NA OUT N1B VSS VSS sg13_lv_nmos w=350n l=130n
MI2NB OUT N1B VSS VSS sg13_lv_nmos w=350n l=130n
MI2PA OUT N1B VDD VDD sg13_lv_pmos w=540n l=130n
MI2PB OUT N1B VDD VDD sg13_lv_pmos w=540n l=130n
.ENDS
