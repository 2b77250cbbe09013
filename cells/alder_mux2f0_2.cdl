* alder_mux2f0_2: force-0 input-isolating multiplexer (I2F-MUX) with its own decoder,
* drive 2.  OUT = !GC & (SIN ? OP1 : OP0).  The circuit is that of alder_mux2f0_1 with
* INV2 doubled and INV1 widened to drive it.  Written by hand; 23 devices.
*
* Sizing (nm):
*  Decoder and transmission gates: as alder_mux2f0_1 (see that file); the decoder
*    still drives one slice.
*  INV2 (MI2N/MI2P) 1400/2160, twice alder_mux2f0_1's, in four fingers of 350/540:
*    fingers no wider than the decoder's devices leave the channel between the bands
*    for the decoder's nets, as in alder_mux2f0_1.
*  INV1 (MI1N/MI1P) 600/960 in two fingers: INV2's gate is twice as large, so INV1
*    grows by about half to keep N1B's edge near alder_mux2f0_1's.
.SUBCKT alder_mux2f0_2 OP0 OP1 SIN GC OUT VDD VSS
*.PININFO OP0:I OP1:I SIN:I GC:I OUT:O VDD:B VSS:B
*.FUNCTION OUT = !GC&((!SIN&OP0)|(SIN&OP1))
MDIN SINB SIN VSS VSS sg13_lv_nmos w=300n l=130n
MDIP SINB SIN VDD VDD sg13_lv_pmos w=420n l=130n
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
MN1 N1 GC VSS VSS sg13_lv_nmos w=150n l=130n
MI1N N1B N1 VSS VSS sg13_lv_nmos w=600n l=130n nf=2
MI1P N1B N1 VDD VDD sg13_lv_pmos w=960n l=130n nf=2
MI2N OUT N1B VSS VSS sg13_lv_nmos w=1400n l=130n nf=4
MI2P OUT N1B VDD VDD sg13_lv_pmos w=2160n l=130n nf=4
.ENDS
