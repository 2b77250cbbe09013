* alder_gcdec_1: shared select decoder of the input-isolating multiplexer (I2F-MUX)
* slices.  S0 = NOR(SIN, GC), S1 = NOR(SINB, GC), S0B and S1B their complements,
* GCB = !GC.  GC = 1 drives S0 = S1 = 0 and S0B = S1B = 1, turning off both
* transmission gates of every slice on the word.  Written by hand; 16 devices, each
* NOR2 drawn as two parallel halves (MS0xx1/MS0xx2, MS1xx1/MS1xx2), so that each
* half's series pull-up pair keeps its own inner node (X0A, X0B, X1A, X1B) and the
* NOR2 is one unbroken diffusion with GC outside and SIN or SINB inside.
*
* Sizing (nm), for a word of 8 alder_slice2f0_1 abutted in a row (each select net
* about 10 fF of transmission-gate gates and 7 fF of Metal2 across the word):
*  NOR2 pull-ups (MS0PA/MS0PB, MS1PA/MS1PB) 1280 each, two halves of 640: S1 rising
*    through the series pair is the slow edge of SIN -> OUT.  Halves of 960 left too
*    short a channel for the decoder's nets (no clean route at spreads 2 to 7); a
*    third half of 640 gained about 40 ps in the schematic sizing runs of issue 8,
*    which are not kept, for two more columns.
*  NOR2 pull-downs (MS0NA/MS0NB, MS1NA/MS1NB) 600 each, two halves of 300.
*  Select inverters (MB0N/MB0P, MB1N/MB1P) 600/1000 in two fingers: they drive the
*    eight PMOS gates of S0B and S1B, which must fall for N1 to pass a full 1.
*  SIN inverter (MDIN/MDIP) 420/640: it drives only NOR1's inputs.
*  GCB inverter (MGN/MGP) 300/420: GCB drives only the force-1 and hold slices' MP1.
*
* The architecture's budget is not met.  In the word bench (benches/word.sp, extracted
* netlists, `signoff run` of 2026-12-20 in issue 8), SIN -> OUT of the far slice takes
* 502 ps rising and 389 ps falling at typ_1p20V_25C, against 240 ps for sg13g2_mux2_1
* S -> X into sg13g2_and2_1 at the same 0.0234 pF.  Of the rising edge, 180 ps is S1
* at the far slice and 115 ps more is S1B, which N1 waits for to pass a full 1.
.SUBCKT alder_gcdec_1 SIN GC S0 S0B S1 S1B GCB VDD VSS
*.PININFO SIN:I GC:I S0:O S0B:O S1:O S1B:O GCB:O VDD:B VSS:B
*.FUNCTION S0 = !(SIN|GC)
*.FUNCTION S0B = SIN|GC
*.FUNCTION S1 = !(!SIN|GC)
*.FUNCTION S1B = !SIN|GC
*.FUNCTION GCB = !GC
MDIN SINB SIN VSS VSS sg13_lv_nmos w=420n l=130n
MDIP SINB SIN VDD VDD sg13_lv_pmos w=640n l=130n
MS0NA1 S0 SIN VSS VSS sg13_lv_nmos w=300n l=130n
MS0NB1 S0 GC VSS VSS sg13_lv_nmos w=300n l=130n
MS0PA1 X0A GC VDD VDD sg13_lv_pmos w=640n l=130n
MS0PB1 S0 SIN X0A VDD sg13_lv_pmos w=640n l=130n
MS0NA2 S0 SIN VSS VSS sg13_lv_nmos w=300n l=130n
MS0NB2 S0 GC VSS VSS sg13_lv_nmos w=300n l=130n
MS0PA2 X0B GC VDD VDD sg13_lv_pmos w=640n l=130n
MS0PB2 S0 SIN X0B VDD sg13_lv_pmos w=640n l=130n
MS1NA1 S1 SINB VSS VSS sg13_lv_nmos w=300n l=130n
MS1NB1 S1 GC VSS VSS sg13_lv_nmos w=300n l=130n
MS1PA1 X1A GC VDD VDD sg13_lv_pmos w=640n l=130n
MS1PB1 S1 SINB X1A VDD sg13_lv_pmos w=640n l=130n
MS1NA2 S1 SINB VSS VSS sg13_lv_nmos w=300n l=130n
MS1NB2 S1 GC VSS VSS sg13_lv_nmos w=300n l=130n
MS1PA2 X1B GC VDD VDD sg13_lv_pmos w=640n l=130n
MS1PB2 S1 SINB X1B VDD sg13_lv_pmos w=640n l=130n
MB0N S0B S0 VSS VSS sg13_lv_nmos w=600n l=130n nf=2
MB0P S0B S0 VDD VDD sg13_lv_pmos w=1000n l=130n nf=2
MB1N S1B S1 VSS VSS sg13_lv_nmos w=600n l=130n nf=2
MB1P S1B S1 VDD VDD sg13_lv_pmos w=1000n l=130n nf=2
MGN GCB GC VSS VSS sg13_lv_nmos w=300n l=130n
MGP GCB GC VDD VDD sg13_lv_pmos w=420n l=130n
.ENDS
