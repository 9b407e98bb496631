* Test case: node Q is held high by a 10 Mohm resistor alone and has 10 fF to ground.
* A switch latches Q low once it falls below 0.60 V, so a strike flips it with
* C x (1.2 V - 0.60 V) = 6.0 fC at 1.2 V. D and GATE are there only to match the bench's ports.
.subckt resistor_node D GATE Q VDD VSS
rhold VDD Q 10meg
cnode Q VSS 10f
sflip Q VSS VSS Q latch
.model latch sw vt=-0.61 vh=0.01 ron=100 roff=1e12
.ends resistor_node
