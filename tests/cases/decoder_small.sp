.subckt small A1 A2 EN Y Z0 Z1 VDD VSS
X_1_ n_0_ A1 A2 VDD VSS sg13g2_nand2_1
X_2_ Z0 n_0_ VDD VSS sg13g2_inv_1
X_3_ Y EN n_0_ VDD VSS sg13g2_and2_1
X_4_ Z1 Y VDD VSS sg13g2_buf_1
.ends small
