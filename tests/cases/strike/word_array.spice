* made-up routed array of two words for the strike tests: total capacitance of each net, in fF
.subckt exlatch_array_d2 CLK VDD VSS
c1 w0 VSS 20f
c2 w_n0 VSS 18f
c3 w0 w_n0 1f
c4 en0 VSS 3f
c5 gclk0 VSS 2.5f
c6 stored_n0_0 VSS 1.0f
c7 stored_n0_1 VSS 1.2f
c8 w1 VSS 15f
c9 w_n1 VSS 16f
c10 en1 VSS 2f
c11 gclk1 VSS 2f
c12 stored_n1_0 VSS 0.9f
c13 stored_n1_1 VSS 0.8f
.ends exlatch_array_d2
