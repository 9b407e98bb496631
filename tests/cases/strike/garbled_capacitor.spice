* made-up array whose second capacitor has no value, for the strike tests
.subckt exlatch_array_d2 CLK VDD VSS
c1 w0 VSS 20f
c2 w_n0 VSS
.ends exlatch_array_d2
