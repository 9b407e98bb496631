* extracted netlist of the small area case, with the port of its one pin
.subckt area_small A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
C0 Y VSS 0.5f
.ends area_small
