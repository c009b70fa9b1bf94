* stand-in for sg13g2_dfrbp_1: 5 fF from CLK to VSS
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cclk CLK VSS 5f
.ends sg13g2_dfrbp_1
