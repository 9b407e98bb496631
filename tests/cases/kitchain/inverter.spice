* made-up sg13g2_inv_1 with its ports out of the kit's order
.subckt sg13g2_inv_1 A VSS Y VDD
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p pd=2.16u as=0.2516p ps=2.16u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p pd=2.92u as=0.3808p ps=2.92u
Cw0 Y VSS 0.4f
.ends sg13g2_inv_1
