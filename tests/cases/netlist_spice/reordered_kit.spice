.subckt sg13g2_inv_1 VSS A VDD Y
.ends
.subckt sg13g2_nand2_1 B VSS
+ A Y VDD
.ends
