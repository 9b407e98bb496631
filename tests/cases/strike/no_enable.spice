* made-up array whose word has write lines but no enable net, for the strike tests
.subckt exlatch_array_d2 CLK VDD VSS
c1 w0 VSS 20f
c2 w_n0 VSS 18f
c3 gclk0 VSS 2.5f
.ends exlatch_array_d2
