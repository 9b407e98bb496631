* exlatch_array_d4, ports and storage nodes of the extracted array
.subckt exlatch_array_d4 CLK WE WA[0] WA[1] WA[2] RA[0] RA[1] RA[2] D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS
X0 xword0_bit0_x w_n0 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X1 xword0_bit1_x w_n0 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X2 xword0_bit2_x w_n0 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X3 xword0_bit3_x w_n0 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X4 xword0_bit4_x w_n0 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X5 xword0_bit5_x w_n0 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X6 xword0_bit6_x w_n0 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X7 xword0_bit7_x w_n0 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X8 xword1_bit0_x w_n1 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X9 xword1_bit1_x w_n1 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X10 xword1_bit2_x w_n1 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X11 xword1_bit3_x w_n1 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X12 xword1_bit4_x w_n1 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X13 xword1_bit5_x w_n1 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X14 xword1_bit6_x w_n1 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X15 xword1_bit7_x w_n1 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X16 xword2_bit0_x w_n2 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X17 xword2_bit1_x w_n2 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X18 xword2_bit2_x w_n2 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X19 xword2_bit3_x w_n2 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X20 xword2_bit4_x w_n2 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X21 xword2_bit5_x w_n2 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X22 xword2_bit6_x w_n2 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X23 xword2_bit7_x w_n2 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X24 xword3_bit0_x w_n3 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X25 xword3_bit1_x w_n3 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X26 xword3_bit2_x w_n3 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X27 xword3_bit3_x w_n3 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X28 xword3_bit4_x w_n3 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X29 xword3_bit5_x w_n3 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X30 xword3_bit6_x w_n3 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X31 xword3_bit7_x w_n3 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X32 xword4_bit0_x w_n4 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X33 xword4_bit1_x w_n4 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X34 xword4_bit2_x w_n4 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X35 xword4_bit3_x w_n4 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X36 xword4_bit4_x w_n4 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X37 xword4_bit5_x w_n4 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X38 xword4_bit6_x w_n4 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X39 xword4_bit7_x w_n4 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X40 xword5_bit0_x w_n5 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X41 xword5_bit1_x w_n5 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X42 xword5_bit2_x w_n5 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X43 xword5_bit3_x w_n5 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X44 xword5_bit4_x w_n5 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X45 xword5_bit5_x w_n5 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X46 xword5_bit6_x w_n5 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X47 xword5_bit7_x w_n5 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X48 xword6_bit0_x w_n6 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X49 xword6_bit1_x w_n6 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X50 xword6_bit2_x w_n6 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X51 xword6_bit3_x w_n6 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X52 xword6_bit4_x w_n6 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X53 xword6_bit5_x w_n6 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X54 xword6_bit6_x w_n6 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X55 xword6_bit7_x w_n6 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
X56 xword7_bit0_x w_n7 data0 VDD sg13_lv_pmos w=0.6u l=0.13u
X57 xword7_bit1_x w_n7 data1 VDD sg13_lv_pmos w=0.6u l=0.13u
X58 xword7_bit2_x w_n7 data2 VDD sg13_lv_pmos w=0.6u l=0.13u
X59 xword7_bit3_x w_n7 data3 VDD sg13_lv_pmos w=0.6u l=0.13u
X60 xword7_bit4_x w_n7 data4 VDD sg13_lv_pmos w=0.6u l=0.13u
X61 xword7_bit5_x w_n7 data5 VDD sg13_lv_pmos w=0.6u l=0.13u
X62 xword7_bit6_x w_n7 data6 VDD sg13_lv_pmos w=0.6u l=0.13u
X63 xword7_bit7_x w_n7 data7 VDD sg13_lv_pmos w=0.6u l=0.13u
.ends exlatch_array_d4
