* The same cells with the inputs of sg13g2_nand2_1 swapped
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nand2_1 Y B A VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
