* a device that is no transistor
.subckt bad A Y VDD VSS
r1 Y A 1k
.ends
