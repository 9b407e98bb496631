* made-up cells of a depth-2 word row for the strike tests: pin capacitance only, in fF
.subckt sg13g2_nor4_1 A B C D Y VDD VSS
c1 Y VSS 1.0f
.ends sg13g2_nor4_1
.subckt exl_wcgate_1 CLK EN GCLK VDD VSS
c1 EN VSS 0.5f
c2 GCLK m 0.25f
c3 m VSS 0.5f
.ends exl_wcgate_1
.subckt exl_wldrv_1 A W W_N VDD VSS
c1 A VSS 0.75f
c2 W VSS 2f
c3 W_N VSS 2f
.ends exl_wldrv_1
.subckt exl_gglatch_d2_1 D W W_N Q_N VDD VSS
c1 W VSS 0.1f
c2 W_N VSS 0.2f
c3 Q_N VSS 0.3f
.ends exl_gglatch_d2_1
.subckt exl_rdrv_1 A OE OE_N Z VDD VSS
c1 A VSS 0.4f
.ends exl_rdrv_1
