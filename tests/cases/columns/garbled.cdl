.SUBCKT inv2 A Y VDD VSS
MP1 m A VDD
.ENDS
