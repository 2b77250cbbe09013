* an inverter, drive 1, sized as the kit's output stages
.subckt t_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
CY Y VSS 0.5f
.ends t_inv
