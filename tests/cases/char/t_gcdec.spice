* t_gcdec: a decoder with NAND complements, S0B = NAND(SINB, GCB), S1B = NAND(SIN, GCB), for the setup and hold tests
.subckt t_gcdec SIN GC S0 S0B S1 S1B GCB VDD VSS
* SIN and GC inverters
XDIN SINB SIN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDIP SINB SIN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XGN GCB GC VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XGP GCB GC VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* S0 = NOR(SIN, GC)
XS0NA S0 SIN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS0NB S0 GC VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS0PA X0 GC VDD VDD sg13_lv_pmos w=1.28u l=0.13u
XS0PB S0 SIN X0 VDD sg13_lv_pmos w=1.28u l=0.13u
* S1 = NOR(SINB, GC)
XS1NA S1 SINB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS1NB S1 GC VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS1PA X1 GC VDD VDD sg13_lv_pmos w=1.28u l=0.13u
XS1PB S1 SINB X1 VDD sg13_lv_pmos w=1.28u l=0.13u
* S0B = NAND(SINB, GCB)
XB0NA S0B SINB Y0 VSS sg13_lv_nmos w=1.2u l=0.13u
XB0NB Y0 GCB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB0PA S0B SINB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XB0PB S0B GCB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
* S1B = NAND(SIN, GCB)
XB1NA S1B SIN Y1 VSS sg13_lv_nmos w=1.2u l=0.13u
XB1NB Y1 GCB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1PA S1B SIN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XB1PB S1B GCB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends
