* Test case: the depth-4 bit schematic with its first chain inverter removed, so Y drives C2
* and YD is the complement of Y after three stages.
.subckt exl_gglatch_d4_1 D W W_N Q_N VDD VSS
XMNW X W D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMPW X W_N D VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMNF Q_N X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPF Q_N X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMND2 C2 Q_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPD2 C2 Q_N VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMND3 C3 C2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPD3 C3 C2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMND4 YD C3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPD4 YD C3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPC1 PU1 Q_N VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPC2 PU2 W PU1 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMPC3 X YD PU2 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XMNC3 X YD PD2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMNC2 PD2 W_N PD1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMNC1 PD1 Q_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends exl_gglatch_d4_1
