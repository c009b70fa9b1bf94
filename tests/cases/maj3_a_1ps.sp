* wi_maj3_1 A to Y with B high and C low, 1.263 ns input slew, 64.8 fF, 1 ps step
.lib cornerMOSlv.lib mos_tt
.include wi_maj3_1.spice
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
vb B 0 1.2
vc C 0 0
* a 20-80 % time of 1.263 ns is a 2.105 ns ramp from rail to rail
va A 0 pwl(0 0 0.5n 0 2.605n 1.2 8n 1.2 10.105n 0)
cl Y 0 64.8f
xcell A B C Y VDD VSS wi_maj3_1
.control
tran 1p 16n 0 1p
meas tran tplh trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran tphl trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran trise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran tfall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.endc
.end
