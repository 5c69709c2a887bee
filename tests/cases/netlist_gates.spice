* Three cells in the kit's style, ports out of Verilog order
.subckt inv_x Y A VDD VSS
MN0 Y A VSS VSS nmos w=1u l=0.13u
MP0 Y A VDD VDD pmos w=1u l=0.13u
.ends
.subckt dff_x Q CLK D
+ RESET_B VDD VSS
.ends
.subckt tie_x HI VDD VSS
.ends
