* A stand-in cell for the energy accounting, not a cell of the library: ideal switches join Y to VDD while A is
* high and to VSS while A is low, each through 2 kohm, and Y carries 10 fF of its own. Charging Y draws
* (10 fF + load) x VDD x swing from the supply, so the internal energy of a rising output is 10 fF x VDD^2 and
* that of a falling output is zero. Both switches are open while A is between 0.5 V and 0.7 V, so that no current
* crosses from VDD to VSS. A carries 1 fF so that its pin has a capacitance.
.subckt rc_buf A Y VDD VSS
s1 VDD nh A VSS on_high
r1 nh Y 2k
s2 nl VSS VSS A on_low
r2 Y nl 2k
ci Y VSS 10f
ca A VSS 1f
.model on_high sw vt=0.7 vh=0.01 ron=1 roff=1e12
.model on_low sw vt=-0.5 vh=0.01 ron=1 roff=1e12
.ends
