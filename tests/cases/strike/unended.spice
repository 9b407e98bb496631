* made-up array cut off inside its block, for the strike tests
.subckt exlatch_array_d2 CLK VDD VSS
c1 w0 VSS 20f
