* ixora-latch test netlist: subcircuit headers on several lines
* ----------------------------------------------------------------------
* continued.sp    Ports continued on + lines, and parameters
* ----------------------------------------------------------------------

.subckt nokit_latch Q D
+ GATE
+ VDD VSS
XP1 Q D VDD VDD nokit_pmos w=1u l=130n
.ends

.subckt nokit_inv Y A VDD VSS w=1u
XN1 Y A VSS VSS nokit_nmos w={w} l=130n
.ends

.subckt nokit_buf X A
+ VDD VSS params: w=2u
XN1 X A VSS VSS nokit_nmos w={w} l=130n
.ends
