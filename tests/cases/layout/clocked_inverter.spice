* two-finger clocked inverter for the pin landing tests
* the last field of each device is its placement role
* inputs A OE OE_N
* outputs Z
.subckt clocked_inverter A OE OE_N Z VDD VSS
MPE1 PZ OE_N VDD VDD sg13_lv_pmos W=1.12u L=0.13u stack
MPA1 Z A PZ VDD sg13_lv_pmos W=1.12u L=0.13u stack
MNA1 Z A NZ VSS sg13_lv_nmos W=0.74u L=0.13u stack
MNE1 NZ OE VSS VSS sg13_lv_nmos W=0.74u L=0.13u stack
MPE2 PZ OE_N VDD VDD sg13_lv_pmos W=1.12u L=0.13u stack
MPA2 Z A PZ VDD sg13_lv_pmos W=1.12u L=0.13u stack
MNA2 Z A NZ VSS sg13_lv_nmos W=0.74u L=0.13u stack
MNE2 NZ OE VSS VSS sg13_lv_nmos W=0.74u L=0.13u stack
.ends clocked_inverter
