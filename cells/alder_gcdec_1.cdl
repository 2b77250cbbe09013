* alder_gcdec_1: shared select decoder of the input-isolating multiplexer (I2F-MUX)
* slices.  S0 = NOR(SIN, GC), S1 = NOR(SINB, GC), S0B = NAND(SINB, GCBI),
* S1B = NAND(SIN, GCBI), GCBI = !GC, SINB = !SIN: every select output is at most two
* gate stages from SIN and from GC, so that S1B no longer trails S1 by an inverter.
* GC = 1 drives S0 = S1 = 0 and S0B = S1B = 1, turning off both transmission gates of
* every slice on the word.  The GCB pin, for the force-1 slices' MP1, has an inverter
* of its own on GC (MGBN/MGBP); GCBI, from MGN/MGP, stays inside the cell, so a load
* on GCB does not slow S0B and S1B, which the slices' Liberty cannot see.  Written by
* hand; 22 devices.  In each gate A is the device on SIN or SINB and B the one on GC
* or GCBI: in the NOR2s GC's PMOS sits at VDD and the data PMOS at the output; in the
* NAND2s GCBI's NMOS sits at the output, since GCBI comes a stage after GC and is the
* late input on the GC path.
*
* Sizing (nm), for a word of 8 alder_slice2f0_1 (each select net about 10 fF of
* transmission-gate gates and 7 fF of Metal2), one finger each:
*  NOR2 (MS0NA/NB, MS1NA/NB 500; MS0PA/PB, MS1PA/PB 1160): S1 rising through the series
*    PMOS is the slow edge of SIN -> OUT; 1160 is near the widest PMOS finger that fits
*    the row (1175).
*  NAND2 (MS0BNA/NB, MS1BNA/NB 800; MS0BPA/PB, MS1BPA/PB 800): S1B falling through the
*    series NMOS after GCBI is the slow edge of GC -> OUT rising.
*  SIN and GC inverters (MDIN/MDIP, MGN/MGP) 420/640; the GCB driver (MGBN/MGBP)
*    420/640, as MGN/MGP was when it drove the GCB pin too.
*
* Sizing sweep (`python3 benches/decoder_sizing.py` of 2026-12-20, a to d in one run, g
* and h in a second; bench decoder_sizing on the extracted layouts, typ_1p20V_25C, ideal
* ramps on SIN and GC, operands held by sg13g2_nor4_1 and sg13g2_nand4_1), far slice, ps.
* It ran on decoders without MGBN/MGBP, whose GC inverter drove the NAND2s and the GCB
* pin, GCB open:
*
*      SIN inv  GC inv   NOR2 n/p      NAND2 n/p    sites 8 slices: SIN     GC          4 slices: SIN  GC
*                        x halves      x halves           rise / fall  fall / rise  rise / fall  fall / rise
*   a  420/640  420/640  420/1000 x 1  600/640 x 1  23   382 / 375   233 / 418   327 / 304   226 / 359
*   b  420/640  420/640  500/1160 x 1  800/800 x 1  23   348 / 355   232 / 390   306 / 294   225 / 342
*   c  420/640  420/640  420/1000 x 2  600/640 x 1  25   375 / 307   234 / 401   323 / 269   228 / 350
*   d  420/640  420/640  420/1000 x 1  600/640 x 2  27   333 / 373   237 / 398   300 / 305   231 / 359
*   e  420/640  420/640  500/1160 x 1  800/800 x 2  no clean layout at spreads 2 to 7
*   f  420/640  420/640  420/1000 x 2  600/640 x 2  no clean layout at spreads 2 to 7
*   g  420/640  420/640  600/1160 x 1  880/880 x 1  24   342 / 358   232 / 389   304 / 297   226 / 344
*   h  420/640  500/760  500/1160 x 1  800/800 x 1  23   348 / 356   229 / 383   306 / 295   222 / 337
*
* Four earlier sizings in place of e to h, with both inverters at 600/900 or 700/1080
* and the NOR2s and NAND2s of a or b, single or in two halves, gave no clean layout at
* spreads 2 to 7 either.
*
* The kit word in the same bench, sg13g2_mux2_1 S -> X into sg13g2_and2_1 A for SIN
* and sg13g2_inv_1 into 8 sg13g2_and2_1 B for GC, takes 239 / 239 and 252 / 294.  The
* sweep picks b, the least of the slowest ratio to the kit word within 34 sites (1.485,
* SIN -> OUT falling; h 1.489, g 1.495).  The budget is not met: SIN -> OUT stays 46
* to 49 % slower than the kit word at 8 slices and 23 to 28 % at 4, GC -> OUT rising
* 33 % and 16 %; only GC -> OUT falling, through MN1, is faster.  With the GCB driver
* the decoder takes 24 sites; 8 slices and the decoder take 203.2 um2 of the word's
* 223.2, and a decoder for 4 slices would have to fit 17 sites, which none of the
* sweep's does.
.SUBCKT alder_gcdec_1 SIN GC S0 S0B S1 S1B GCB VDD VSS
*.PININFO SIN:I GC:I S0:O S0B:O S1:O S1B:O GCB:O VDD:B VSS:B
*.FUNCTION S0 = !(SIN|GC)
*.FUNCTION S0B = SIN|GC
*.FUNCTION S1 = !(!SIN|GC)
*.FUNCTION S1B = !SIN|GC
*.FUNCTION GCB = !GC
MDIN SINB SIN VSS VSS sg13_lv_nmos w=420n l=130n
MDIP SINB SIN VDD VDD sg13_lv_pmos w=640n l=130n
MGN GCBI GC VSS VSS sg13_lv_nmos w=420n l=130n
MGP GCBI GC VDD VDD sg13_lv_pmos w=640n l=130n
MGBN GCB GC VSS VSS sg13_lv_nmos w=420n l=130n
MGBP GCB GC VDD VDD sg13_lv_pmos w=640n l=130n
MS0NA S0 SIN VSS VSS sg13_lv_nmos w=500n l=130n
MS0NB S0 GC VSS VSS sg13_lv_nmos w=500n l=130n
MS0PA S0 SIN X0 VDD sg13_lv_pmos w=1160n l=130n
MS0PB X0 GC VDD VDD sg13_lv_pmos w=1160n l=130n
MS1NA S1 SINB VSS VSS sg13_lv_nmos w=500n l=130n
MS1NB S1 GC VSS VSS sg13_lv_nmos w=500n l=130n
MS1PA S1 SINB X1 VDD sg13_lv_pmos w=1160n l=130n
MS1PB X1 GC VDD VDD sg13_lv_pmos w=1160n l=130n
MS0BNA Y0 SINB VSS VSS sg13_lv_nmos w=800n l=130n
MS0BNB S0B GCBI Y0 VSS sg13_lv_nmos w=800n l=130n
MS0BPA S0B SINB VDD VDD sg13_lv_pmos w=800n l=130n
MS0BPB S0B GCBI VDD VDD sg13_lv_pmos w=800n l=130n
MS1BNA Y1 SIN VSS VSS sg13_lv_nmos w=800n l=130n
MS1BNB S1B GCBI Y1 VSS sg13_lv_nmos w=800n l=130n
MS1BPA S1B SIN VDD VDD sg13_lv_pmos w=800n l=130n
MS1BPB S1B GCBI VDD VDD sg13_lv_pmos w=800n l=130n
.ENDS
