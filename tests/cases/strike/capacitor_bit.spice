* made-up bit of the strike tests' pin-load check: 2 fF on W and 3 fF on W_N, nothing else
.subckt cap_bit D W W_N Q_N VDD VSS
c1 W VSS 2f
c2 W_N VSS 3f
r1 Q_N VSS 1meg
.ends cap_bit
.subckt cap_read A OE OE_N Z VDD VSS
r1 A Z 1meg
.ends cap_read
