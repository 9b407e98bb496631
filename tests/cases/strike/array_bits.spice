* made-up array of two words of two bits for the strike tests: the storage nodes alone
.subckt exlatch_array_d2 CLK WE WA[0] WA[1] WA[2] RA[0] RA[1] RA[2] D[0] D[1] Q[0] Q[1] VDD VSS struck
c1 xword4_bit0_x VSS 1f
c2 xword4_bit1_x VSS 1f
c3 xword5_bit0_x VSS 1f
c4 xword5_bit1_x VSS 1f
c5 xword5_gate_m struck 1f
.ends exlatch_array_d2
