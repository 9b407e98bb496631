* exlatch_array_d2, ports and two storage nodes of the extracted array
.subckt exlatch_array_d2 CLK WE WA[0] WA[1] WA[2] RA[0] RA[1] RA[2] D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS
X0 xword0_bit0_x w_n0 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X1 xword1_bit0_x w_n1 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
.ends exlatch_array_d2
