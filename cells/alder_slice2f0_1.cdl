* alder_slice2f0_1: force-0 bit slice of the input-isolating multiplexer (I2F-MUX),
* without a decoder.  OUT = !GC&(S0&OP0 | S1&OP1); the shared decoder (alder_gcdec_1) gives
* S0 = NOR(SIN, GC), S1 = NOR(!SIN, GC) and their complements, so GC = 1 turns both
* transmission gates off, isolating N1 from OP0 and OP1, and MN1 pulls N1 to VSS.
* Written by hand; the generator draws exactly these devices.
*
* Sizing (nm):
*  TG0, TG1 (MT0N/MT0P, MT1N/MT1P), W 500 each: together about 3 kOhm from an operand
*    to N1, so N1 (about 3 fF: INV1's gate, four TG diffusions, MN1's drain) settles in
*    about 10 ps, while the gate load that the decoder sees per select stays near 1 fF,
*    eight slices per decoder output.
*  MN1, W 150 (Act.a, the least Activ width): it only holds N1 at VSS once both TGs are
*    off; while GC rises it fights the still-on TG for one decoder delay, so a larger
*    MN1 would only cost current and gate load on GC.
*  INV1 (MI1N/MI1P), 420/640: restores N1's level after the TG and drives only INV2.
*  INV2 (MI2N/MI2P), 700/1080: drive 1, near the output stage of sg13g2_inv_1
*    (740/1120), held to what fits the row's NMOS and PMOS bands in one finger (the NMOS
*    gate keeps pSD.j from the ptap's pSD).
.SUBCKT alder_slice2f0_1 OP0 OP1 S0 S0B S1 S1B GC OUT VDD VSS
*.PININFO OP0:I OP1:I S0:I S0B:I S1:I S1B:I GC:I OUT:O VDD:B VSS:B
*.FUNCTION OUT = !GC&((S0&OP0)|(S1&OP1))
MT0N N1 S0 OP0 VSS sg13_lv_nmos w=500n l=130n
MT0P N1 S0B OP0 VDD sg13_lv_pmos w=500n l=130n
MT1N N1 S1 OP1 VSS sg13_lv_nmos w=500n l=130n
MT1P N1 S1B OP1 VDD sg13_lv_pmos w=500n l=130n
MN1 N1 GC VSS VSS sg13_lv_nmos w=150n l=130n
MI1N N1B N1 VSS VSS sg13_lv_nmos w=420n l=130n
MI1P N1B N1 VDD VDD sg13_lv_pmos w=640n l=130n
MI2N OUT N1B VSS VSS sg13_lv_nmos w=700n l=130n
MI2P OUT N1B VDD VDD sg13_lv_pmos w=1080n l=130n
.ENDS
