* alder_slice2f1_1: force-1 bit slice of the input-isolating multiplexer (I2F-MUX),
* without a decoder.  OUT = !GCB | S0&OP0 | S1&OP1; the shared decoder (alder_gcdec_1)
* gives S0 = NOR(SIN, GC), S1 = NOR(!SIN, GC), their complements and GCB = !GC, so GC = 1
* turns both transmission gates off, isolating N1 from OP0 and OP1, and MP1 pulls N1 to
* VDD.  The force-0 slice with MN1 replaced by MP1.  Written by hand; the generator draws
* exactly these devices.
*
* Sizing (nm): as alder_slice2f0_1, whose CDL gives the reasons, but for
*  MP1, W 150 (Act.a, the least Activ width): it only holds N1 at VDD once both TGs are
*    off; GCB falls one inverter after GC, about with S1 and a stage before S1B rises, so
*    MP1 fights TG1's PMOS for one decoder stage, and that PMOS passes a 0 only down to
*    its threshold.
.SUBCKT alder_slice2f1_1 OP0 OP1 S0 S0B S1 S1B GCB OUT VDD VSS
*.PININFO OP0:I OP1:I S0:I S0B:I S1:I S1B:I GCB:I OUT:O VDD:B VSS:B
*.FUNCTION OUT = !GCB|(S0&OP0)|(S1&OP1)
MT0N N1 S0 OP0 VSS sg13_lv_nmos w=500n l=130n
MT0P N1 S0B OP0 VDD sg13_lv_pmos w=500n l=130n
MT1N N1 S1 OP1 VSS sg13_lv_nmos w=500n l=130n
MT1P N1 S1B OP1 VDD sg13_lv_pmos w=500n l=130n
MP1 N1 GCB VDD VDD sg13_lv_pmos w=150n l=130n
MI1N N1B N1 VSS VSS sg13_lv_nmos w=420n l=130n
MI1P N1B N1 VDD VDD sg13_lv_pmos w=640n l=130n
MI2N OUT N1B VSS VSS sg13_lv_nmos w=700n l=130n
MI2P OUT N1B VDD VDD sg13_lv_pmos w=1080n l=130n
.ENDS
